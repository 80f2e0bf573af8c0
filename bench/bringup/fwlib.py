"""The bring-up firmware's C interface (fw/include/giquart_fw.h) through ctypes: its structures, its
functions, and the report as a plain dict.

The structures here mirror the header field by field; tests/test_bringup_figures.py compiles a C program
against the header and checks every size and offset against them.
"""
import ctypes
from pathlib import Path

CONFIG_FIELDS = ("start_code", "lock_timeout", "stuck_timeout", "poll_words", "lock_wait_words",
                 "settle_words", "sweep_words", "mode", "mode_polls")

# gq_status, as the header numbers it (the library's own gq_status_name is the one the bench prints)
STATUS_NAMES = ("GQ_OK", "GQ_ERR_ARGUMENT", "GQ_ERR_BAD_ID", "GQ_ERR_BAD_STATUS", "GQ_ERR_STUCK_LANE",
                "GQ_ERR_LOCK_TIMEOUT", "GQ_ERR_NO_LOCK", "GQ_ERR_LOCK_LOST", "GQ_ERR_NEVER_CLEAN",
                "GQ_ERR_EDGE_LOW", "GQ_ERR_EDGE_HIGH", "GQ_ERR_CENTRE_NOT_CLEAN", "GQ_ERR_OFFSET_RANGE",
                "GQ_ERR_MODE_NOT_IN_EFFECT", "GQ_ERR_CONFIG")
GQ_OK = 0
# the registers after a GQ_OK (the header's exit state): CTRL = GQ_CTRL_MISSION (LOOP_EN, STATS_OFF, CHK_OFF),
# IRQ_STATUS 0, STATUS's IRQ (bit 7) low
GQ_CTRL_MISSION = 0x0D
GQ_ST_IRQ = 1 << 7
GQ_MAX_OFFSETS = 64
GQ_CODES_PER_UI = 16                        # QR's; CODES_PER_UI has each mode's
# the data-rate modes: gq_config.mode and the MODE register's value of each (model/modes.py's FIELD)
MODE_FIELD = {"qr": 0, "hr": 1, "fr": 2}
CODES_PER_UI = {"qr": 16, "hr": 32, "fr": 64}
GQ_MARGIN_NOT_MEASURED, GQ_MARGIN_LOW_AT_LEAST, GQ_MARGIN_HIGH_AT_LEAST = 1 << 0, 1 << 1, 1 << 2

READ_FN = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE_FN = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT_FN = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)
RESET_FN = ctypes.CFUNCTYPE(None, ctypes.c_void_p)

u32, i32 = ctypes.c_uint32, ctypes.c_int32


class Bus(ctypes.Structure):
    _fields_ = [("read", READ_FN), ("write", WRITE_FN), ("wait", WAIT_FN), ("reset", RESET_FN),
                ("ctx", ctypes.c_void_p)]


class Config(ctypes.Structure):
    _fields_ = [(name, u32) for name in CONFIG_FIELDS]


class Point(ctypes.Structure):
    _fields_ = [("offset", i32), ("errors", u32), ("bits", u32), ("sync_losses", u32), ("clean", u32),
                ("words_at_start", u32), ("engaged", u32), ("released", u32), ("freq", i32), ("counts", u32)]


class Report(ctypes.Structure):
    _fields_ = [("status", ctypes.c_int), ("id", u32), ("last_status", u32), ("lock_words", u32),
                ("lock_time_reg", u32), ("offset_min", i32), ("offset_max", i32), ("n_points", u32),
                ("points", Point * GQ_MAX_OFFSETS), ("clean_low", i32), ("clean_high", i32),
                ("edge_low", i32), ("edge_high", i32), ("centre", i32), ("margin_low_codes", i32),
                ("margin_high_codes", i32), ("margin_low_ui", ctypes.c_double),
                ("margin_high_ui", ctypes.c_double), ("centre_errors", u32), ("centre_bits", u32),
                ("words_total", u32), ("mode", u32), ("mode_reg", u32), ("mode_words", u32),
                ("margin_flags", u32), ("margin_basis_bits", u32), ("centre_engaged", u32),
                ("centre_released", u32), ("centre_freq", i32), ("zero_checks", u32), ("zero_check", Point)]


REPORT_POINTS = ("zero_check",)      # the report's single points (gq_point), given as dicts like `points`
REPORT_SCALARS = [name for name, _ in Report._fields_ if name != "points" and name not in REPORT_POINTS]
POINT_FIELDS = [name for name, _ in Point._fields_]


def load(path):
    """The library at path, its functions typed. Raises OSError when it does not load or lacks one."""
    path = Path(path)
    if not path.is_file():
        raise OSError(f"no firmware library {path}")
    lib = ctypes.CDLL(str(path.absolute()))
    lib.gq_default_config.argtypes = [ctypes.POINTER(Config)]
    lib.gq_default_config.restype = None
    lib.gq_bringup.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Config), ctypes.POINTER(Report)]
    lib.gq_bringup.restype = ctypes.c_int
    lib.gq_status_name.argtypes = [ctypes.c_int]
    lib.gq_status_name.restype = ctypes.c_char_p
    lib.gq_report_text.argtypes = [ctypes.POINTER(Report), ctypes.c_char_p, ctypes.c_size_t]
    lib.gq_report_text.restype = ctypes.c_size_t
    return lib


def default_config(lib):
    cfg = Config()
    lib.gq_default_config(ctypes.byref(cfg))
    return {name: int(getattr(cfg, name)) for name in CONFIG_FIELDS}


def make_config(values):
    cfg = Config()
    for name in CONFIG_FIELDS:
        setattr(cfg, name, int(values[name]))
    return cfg


def status_name(lib, status):
    name = lib.gq_status_name(int(status))
    return name.decode() if name is not None else "unknown"


def report_text(lib, report):
    size = 16384
    while True:
        buf = ctypes.create_string_buffer(size)
        n = lib.gq_report_text(ctypes.byref(report), buf, size)
        if n < size:
            return buf.value.decode()
        size = n + 1


def point_dict(point):
    """One gq_point as a dict: offset, errors, bits, sync_losses, clean, words_at_start, engaged (LOOP_CFG's
    ENGAGED after its count: the loop's tracking mode, the second-order loop, acted), released (LOOP_CFG's
    RELEASED then: the mode on in TRACK but released, stepping as the specification's loop), freq (LOOP_CFG's
    FREQ then: the frequency path's rate F in 1/1024 code a word, 0 out of TRACK) and counts."""
    return {f: getattr(point, f) for f in POINT_FIELDS}


def report_dict(report):
    """The report's fields as a dict; `points` holds the first n_points sweep points (dicts), zero_check the
    last count at offset 0 after the return from the high side (a dict; zero_checks says how many)."""
    out = {name: getattr(report, name) for name in REPORT_SCALARS}
    n = min(int(report.n_points), GQ_MAX_OFFSETS)
    out["points"] = [point_dict(report.points[i]) for i in range(n)]
    for name in REPORT_POINTS:
        out[name] = point_dict(getattr(report, name))
    return out
