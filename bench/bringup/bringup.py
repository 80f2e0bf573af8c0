"""The bring-up firmware on the logic and the lane model: reset to centred tracking, at each frequency offset.

    .venv/bin/python bench/bringup/bringup.py PARAMS_JSON --out DIR [--ppm 1000 --ppm -1000] [--seed 1]
        [--mode qr|hr|fr | --modes qr,hr,fr] [--sweep-words N] [--settle-words N] [--poll-words N]
        [--lock-wait-words N] [--lock-timeout N] [--stuck-timeout N] [--start-code N] [--mode-polls N]
        [--jobs 2] [--max-words 100000] [--fw-lib LIB] [--case rerun_after_stuck]

Builds the firmware (`make -s fw FW_OUT=DIR/fw`: DIR/fw/libgiquart_fw.so, from fw/) and the logic (rtl/*.sv,
Icarus, cocotb_tools.runner), and for each ppm (default +1000 and -1000) runs one cocotb test
(bench/bringup/bringup_run.py): the lane model of PARAMS_JSON (model.lane.LaneModel at that ppm, PRBS7, noise
on, seed --seed) closed around giquart_logic by bench/logic/harness.py's Bench, and the firmware's gq_bringup
on the register bus through ctypes, with gq_default_config but for the settings given as flags. The ppm runs
go side by side, --jobs at a time (default 2). --fw-lib takes a built library instead of building fw/. A
firmware that has not returned after --max-words words (default 100,000, 0.8 ms) fails the run.

--case rerun_after_stuck (not the bench's own run; it prints a comment saying so): in each run the firmware is
called first on a lane with no transitions (model.lane's 'constant' pattern), which must end with
GQ_ERR_STUCK_LANE (else the run fails), then, with the lane back on PRBS7, again without a reset callback on
the logic left in ERROR; the figures are the second call's (lock_time_us from its call), with
fw_first_status_TAG the first call's status (4) and the first call's record in bringup.json's runs[].first.

Data-rate modes (model/modes.py): --mode (default qr) or --modes (a comma list, each once) runs each mode at
each ppm, all the runs side by side --jobs at a time (each a simulator process of its own, its results not
depending on the others or on --jobs). In a mode the lane model runs at the mode's UI
(model.params.for_mode of PARAMS_JSON), the firmware's gq_config.mode is the mode's (it writes MODE and waits
for it to take effect; QR after its reset touches no MODE), and the margins are in the mode's UI (16, 32, 64
codes). QR's figures, run folders and reports keep their names; a lower mode's carry the suffix _hr or _fr
(lock_time_us_hr, fw_margin_ui_p1000_hr, run folder p1000_hr, report_p1000_hr.txt). In HR a side that the
firmware found clean to the end of the offset range is printed as its figure and a flag
fw_margin_{low,high}_at_least_TAG_hr = 1 ("at least": no edge found), and fw_margin_ui_at_least_hr says
whether the worst margin is such a bound; in FR the sweep is skipped (OFFSET moves no sampler):
fw_margin_measured_fr = 0 and no margin figure is printed.

Figures, printed as `name = number` (TAG is p1000 for +1000 ppm, m1000 for -1000 ppm):
    lock_time_us            the worse (longer) of the ppm runs: simulated time from the release of rst_n
                            (the firmware's reset callback) to gq_bringup's return with GQ_OK, in us
    lock_time_TAG_us        the same at each ppm
    fw_margin_low_codes_TAG, fw_margin_high_codes_TAG   the report's margins (centre to the clean run's
                            last clean offset each side), in codes
    fw_margin_ui_TAG        the smaller side in UI (16 codes a UI). Each fw_margin_ui line is followed by its
                            label, a comment: `# fw_margin_ui: margin_basis 0 errors in 1024 bits a point (an
                            error rate below 2.93e-03 at 95 % confidence, not 1e-12)`: an offset counts as
                            inside the margin when it gave no error in one point's bits
                            (sweep_bits_per_offset), which bounds the error rate there below
                            -ln(0.05) / bits at 95 % confidence (the rule of three), not to the
                            specification's 1e-12
    fw_margin_low_codes, fw_margin_high_codes, fw_margin_ui     the worst (smallest) over the ppm runs
    fw_centre_offset_TAG    the offset the firmware left written (the model bench's estimates take the
                            model's margins there)
    fw_holdoff_TAG          LOOP_CFG.HOLDOFF read after the firmware's return: 1, the loop's tracking mode
                            set after lock (GQ_OK with it 0 fails the run)
    fw_holdoff_engaged_TAG  LOOP_CFG.ENGAGED then: whether the mode acts (HOLDOFF, the sequencer in TRACK,
                            and the mode not released: on a sustained error in one direction it lets go
                            and steps as the specification's loop for a while, LOOP_CFG.RELEASED)
    fw_status_TAG           the firmware's status (0 = GQ_OK)
    fw_lock_words_TAG       the firmware's words from SEQ_START to LOCKED; fw_words_total_TAG its words in all
    fw_sweep_offsets_TAG    offsets swept; fw_clean_offsets_TAG of them clean
    fw_sweep_bits_min_TAG   the fewest bits that the checker compared at a clean offset
    sweep_words, sweep_bits_per_offset    words counted at each offset and their bits (16 a word)
    sim_words_TAG           words simulated in the run (from the Bench's reset to the firmware's return)
Output in DIR: bringup.json (the settings: `config` those of every mode, `configs` each mode's gq_config;
each run's mode, figures, report with the sweep points (each with `engaged`, `released` and `freq`: LOOP_CFG's
ENGAGED, RELEASED and FREQ read after its count, whether the loop's tracking mode acted there or was released,
and its frequency path's rate F) and `zero_check` (the last count at
offset 0 after the return from the high side, `zero_checks` of them), the lane's reference edge code, its
trace: ROT0's code and the sequencer's state at every word, every OFFSET write with its time, the resets;
`margin_basis`, each measured mode's label of its margins),
report_TAG.txt (the firmware's gq_report_text), fw/ (the library and fw_build.log), build.log, TAG/ (the
cocotb run: sim.log, raw.json).

Exit 1, with the reason on stderr, when the params file is missing or garbled, when a flag is out of range,
when the firmware or the logic does not build, or when a simulation fails; a GQ_OK whose registers read after
the return are not the firmware's exit state (CTRL 0x0D, the mission mode: LOOP_EN, STATS_OFF, CHK_OFF;
IRQ_STATUS 0; STATUS's IRQ, bit 7, low) fails the run, and so does a clean point with fewer bits than the
basis (the firmware's rule: a clean point compared all sweep_words words of the mode's bits). Exit 2 when the runs went through
but the firmware returned an error at some ppm (the status by name, from gq_status_name, on stderr): then
only that mode's fw_status_TAG lines are printed, no lock time and no margin of it (the other modes' figures
are printed in full).
"""
import argparse
import json
import math
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "bringup"
for p in (ROOT, HERE, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import fwlib  # noqa: E402

MODES = tuple(fwlib.MODE_FIELD)
# --case: the bench's own run (''), or the firmware re-run without a reset after a stuck lane (bringup_run.py)
CASES = ("", "rerun_after_stuck")

FORMAT = "giquart-bringup 1"
FIRMWARE_ERROR = 2   # the exit status when the firmware returned an error (the runs themselves went through)
PPMS = (1000.0, -1000.0)
BITS_PER_WORD = {"qr": 16, "hr": 8, "fr": 4}   # checked bits a word by mode (BIT_COUNT's count)
# LOOP_CFG's bits (the logic's README, Register map): HOLDOFF, ENGAGED, RELEASED (never set with ENGAGED)
LOOP_CFG_HOLDOFF, LOOP_CFG_ENGAGED, LOOP_CFG_RELEASED = 1 << 0, 1 << 8, 1 << 9


class BringupError(RuntimeError):
    """A run that gives no figure: a failed build or simulation, a garbled record, a firmware error."""


def ppm_tag(ppm):
    """p1000 for +1000 ppm, m1000 for -1000, p0 for 0; a fraction as p12_5."""
    if isinstance(ppm, bool) or not isinstance(ppm, (int, float)) or not math.isfinite(ppm):
        raise ValueError(f"a ppm is a finite number, not {ppm!r}")
    text = f"{abs(ppm):.6f}".rstrip("0").rstrip(".").replace(".", "_")
    return ("m" if ppm < 0 else "p") + text


def check_mode(mode):
    if not isinstance(mode, str) or mode not in MODES:
        raise BringupError(f"a mode is one of {', '.join(MODES)}, not {mode!r}")
    return mode


def suffix(mode):
    """The figures' suffix of a mode: '' for QR (its names as before the modes), '_hr', '_fr'."""
    return "" if check_mode(mode) == "qr" else f"_{mode}"


def run_tag(mode, ppm):
    """A run's folder and report tag: p1000 in QR, p1000_hr in HR."""
    return ppm_tag(ppm) + suffix(mode)


def parse_modes(text):
    """'qr,hr,fr' -> ['qr', 'hr', 'fr']; a mode unknown, given twice or none raises BringupError."""
    if not isinstance(text, str):
        raise BringupError(f"--modes is a comma list of {', '.join(MODES)}, not {text!r}")
    modes = [m.strip() for m in text.split(",")]
    if not modes or any(not m for m in modes):
        raise BringupError(f"--modes is a comma list of {', '.join(MODES)}, not {text!r}")
    for m in modes:
        check_mode(m)
    if len(set(modes)) != len(modes):
        raise BringupError(f"a mode is given twice in --modes {text!r}")
    return modes


def run_figures(raw, mode="qr"):
    """One ppm run's figures from bringup_run's record, in a mode. Raises BringupError where the record does
    not give them (a simulation error, a missing field, misses of the harness, another mode's run); a
    firmware error status is not raised here: the figures then hold the status and no margins. HR: a side
    that the report flags 'at least' keeps its codes and its flag; FR: the report must flag the margins not
    measured, and the figures hold none."""
    check_mode(mode)
    if not isinstance(raw, dict):
        raise BringupError("the simulation's record is not a JSON object")
    if raw.get("error"):
        raise BringupError(f"the simulation failed: {raw['error']}")
    need = ("status", "status_name", "report", "t_release_ns", "t_return_ns", "words", "offset_writes",
            "prediction_misses", "misses_in_reset", "sim_words", "config", "clock_check_ns", "loop_cfg",
            "exit_regs")
    missing = [k for k in need if k not in raw]
    if missing:
        raise BringupError(f"the simulation's record lacks {', '.join(missing)} (it did not finish)")
    outside = raw["prediction_misses"] - raw["misses_in_reset"]
    if outside:
        raise BringupError(f"{outside} edges outside a reset where the logic's controls were not those given "
                           "to the model")
    a, b = raw["clock_check_ns"]
    if abs(a - b) > 1e-6:
        raise BringupError(f"the word times do not follow the clock ({a} ns against {b} ns)")
    rep = raw["report"]
    status = raw["status"]
    if rep.get("status") != status:
        raise BringupError(f"gq_bringup returned {status}, its report says {rep.get('status')}")
    if raw.get("mode", "qr") != mode:
        raise BringupError(f"the simulation ran mode {raw.get('mode')!r}, not {mode}")
    want = fwlib.MODE_FIELD[mode]
    if raw["config"].get("mode", 0) != want or rep.get("mode", 0) != want:
        raise BringupError(f"the firmware was asked for mode {raw['config'].get('mode')!r} and reports "
                           f"{rep.get('mode')!r}, not {mode}'s {want}")
    fig = {"status": status, "status_name": raw["status_name"], "sim_words": raw["sim_words"],
           "sweep_words": raw["config"]["sweep_words"], "mode": mode}
    case = raw.get("case", "")
    if case not in CASES:
        raise BringupError(f"the simulation ran case {case!r}, not one of {CASES}")
    if case == "rerun_after_stuck":
        # the re-run after a stuck lane: the first call must have ended on the stuck lane
        first = raw.get("first")
        if not isinstance(first, dict) or first.get("status") != fwlib.STATUS_NAMES.index("GQ_ERR_STUCK_LANE"):
            raise BringupError(f"the re-run's first call did not end with GQ_ERR_STUCK_LANE: {first!r:.200}")
        fig["first_status"] = first["status"]
    if status != fwlib.GQ_OK:
        return fig
    cfg = raw["loop_cfg"]
    if isinstance(cfg, bool) or not isinstance(cfg, int) or not 0 <= cfg < 2 ** 32:
        raise BringupError(f"LOOP_CFG read {cfg!r}, not a 32-bit word")
    if not cfg & LOOP_CFG_HOLDOFF:
        raise BringupError(f"the firmware returned GQ_OK with LOOP_CFG.HOLDOFF off (LOOP_CFG {cfg:#x}): the "
                           "loop's tracking mode was not set after lock")
    if cfg & LOOP_CFG_ENGAGED and cfg & LOOP_CFG_RELEASED:
        raise BringupError(f"LOOP_CFG {cfg:#x} reads the tracking mode both engaged and released: not a word "
                           "the register map gives")
    # the exit state of GQ_OK (the firmware's header): the mission mode, IRQ_STATUS cleared, irq low
    regs = raw["exit_regs"]
    if not isinstance(regs, dict) or any(isinstance(regs.get(k), bool) or not isinstance(regs.get(k), int)
                                         for k in ("ctrl", "irq_status", "status")):
        raise BringupError(f"the registers read after the return are not three words: {regs!r:.200}")
    if regs["ctrl"] != fwlib.GQ_CTRL_MISSION:
        raise BringupError(f"the firmware returned GQ_OK with CTRL {regs['ctrl']:#x}, not the mission mode "
                           f"{fwlib.GQ_CTRL_MISSION:#x} (LOOP_EN, STATS_OFF, CHK_OFF)")
    if regs["irq_status"] != 0 or regs["status"] & fwlib.GQ_ST_IRQ:
        raise BringupError(f"the firmware returned GQ_OK with IRQ_STATUS {regs['irq_status']:#x} and STATUS "
                           f"{regs['status']:#x}: its own events not cleared, or irq high")
    fig.update(exit_ctrl=regs["ctrl"], exit_irq_status=regs["irq_status"])
    lock_ns = raw["t_return_ns"] - raw["t_release_ns"]
    if not lock_ns > 0:
        raise BringupError(f"the firmware returned {lock_ns} ns after the release of rst_n")
    flags = rep.get("margin_flags", 0)
    if isinstance(flags, bool) or not isinstance(flags, int) or flags & ~0x7:
        raise BringupError(f"the report's margin_flags {flags!r} are not the header's")
    writes = raw["offset_writes"]
    points = rep["points"]
    if len(points) != rep["n_points"]:
        raise BringupError(f"the report holds {len(points)} sweep points of n_points {rep['n_points']}")
    fig.update(lock_time_us=lock_ns / 1000.0, centre_offset=rep["centre"], lock_words=rep["lock_words"],
               words_total=rep["words_total"], mode_words=rep.get("mode_words", 0), offset_writes=len(writes),
               holdoff=1, engaged=1 if cfg & LOOP_CFG_ENGAGED else 0,
               released=1 if cfg & LOOP_CFG_RELEASED else 0,
               final_offset_write=(writes[-1]["value"] if writes else None), centre_bits=rep.get("centre_bits"))
    if mode == "fr":
        if isinstance(rep.get("centre_bits"), bool) or not isinstance(rep.get("centre_bits"), int) or \
                rep["centre_bits"] <= 0:
            raise BringupError(f"an FR bring-up's check at offset 0 counted {rep.get('centre_bits')!r} bits")
        # OFFSET moves no sampler in FR: no sweep, the margins not measured (not a zero)
        if flags != fwlib.GQ_MARGIN_NOT_MEASURED or points:
            raise BringupError(f"an FR bring-up reports margin_flags {flags:#x} and {len(points)} sweep points, "
                               "not the margins not measured and no sweep")
        fig.update(margin_measured=0, sweep_offsets=0, clean_offsets=0)
        return fig
    if flags & fwlib.GQ_MARGIN_NOT_MEASURED:
        raise BringupError(f"a {mode.upper()} bring-up reports its margins not measured")
    # the margins' basis: 0 errors in the bits of one point, sweep_words words of the mode's bits
    basis = rep.get("margin_basis_bits")
    want_bits = raw["config"]["sweep_words"] * BITS_PER_WORD[mode]
    if isinstance(basis, bool) or not isinstance(basis, int) or basis != want_bits:
        raise BringupError(f"the report's margin_basis_bits is {basis!r}, not the {want_bits} bits of a point "
                           f"({raw['config']['sweep_words']} words of {BITS_PER_WORD[mode]} in {mode.upper()})")
    if mode == "qr" and flags:
        raise BringupError(f"a QR bring-up reports margin_flags {flags:#x}: QR's edges are always found")
    if not points:
        raise BringupError(f"the report holds no sweep point (n_points {rep['n_points']})")
    # a clean point compared the whole basis (the firmware's rule): fewer bits is not this firmware's record
    short = [p["offset"] for p in points if p["clean"] and p["bits"] < basis]
    if short:
        raise BringupError(f"the report's clean points {short} compared fewer bits than the basis {basis}")
    lo, hi = rep["margin_low_codes"], rep["margin_high_codes"]
    per_ui = fwlib.CODES_PER_UI[mode]
    for side, codes, ui in (("low", lo, rep["margin_low_ui"]), ("high", hi, rep["margin_high_ui"])):
        if codes < 0:
            raise BringupError(f"the report's {side} margin is {codes} codes")
        if abs(ui - codes / per_ui) > 1e-9:
            raise BringupError(f"the report's {side} margin is {codes} codes but {ui} UI ({per_ui} codes a UI "
                               f"in {mode.upper()})")
    lo_open = bool(flags & fwlib.GQ_MARGIN_LOW_AT_LEAST)
    hi_open = bool(flags & fwlib.GQ_MARGIN_HIGH_AT_LEAST)
    clean = [p for p in points if p["clean"]]
    # the smaller side; a bound ('at least') only when every smallest side is one
    small = min(lo, hi)
    small_open = all(o for c, o in ((lo, lo_open), (hi, hi_open)) if c == small)
    fig.update(
        margin_measured=1,
        margin_low_codes=lo, margin_high_codes=hi, margin_low_at_least=int(lo_open),
        margin_high_at_least=int(hi_open), margin_ui=small / per_ui, margin_ui_at_least=int(small_open),
        margin_basis_bits=basis, sweep_offsets=len(points), clean_offsets=len(clean),
        sweep_bits_min=min(p["bits"] for p in clean) if clean else 0)
    return fig


def margin_basis(bits):
    """What a firmware margin is, as text: 0 errors in `bits` bits at each offset of the sweep, which bounds the
    error rate there below -ln(0.05) / bits at 95 % confidence (the rule of three: 2.93e-3 for 1,024 bits), far
    from the specification's 1e-12; the firmware's report text words it the same. The text holds no ' = ', so
    that the printout's 'name = number' readers pass over it."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits <= 0:
        raise BringupError(f"a margin's basis is a positive number of bits, not {bits!r}")
    return (f"0 errors in {bits} bits a point (an error rate below {-math.log(0.05) / bits:.2e} at 95 % "
            "confidence, not 1e-12)")


def margin_label(name, figures):
    """The comment line printed under a margin figure in UI (fw_margin_ui, fw_margin_ui_TAG and their lower
    modes' names), from the mode's sweep_bits_per_offset among figures; None for any other figure."""
    if not name.startswith("fw_margin_ui") or name.startswith("fw_margin_ui_at_least"):
        return None
    x = "_hr" if name.endswith("_hr") else ("_fr" if name.endswith("_fr") else "")
    bits = figures.get(f"sweep_bits_per_offset{x}")
    if bits is None:
        raise BringupError(f"no sweep_bits_per_offset{x} for the label of {name}")
    return f"# {name}: margin_basis {margin_basis(bits)}"


def worst(values):
    """(the smallest value, whether it is only a bound) of [(value, at_least)]: a bound only when every run
    with the smallest value gave a bound (an exact one there makes the worst exact)."""
    v = min(x for x, _ in values)
    return v, all(o for x, o in values if x == v)


def summary(runs, mode="qr"):
    """The printed figures (an ordered list of (name, value)) from [(ppm, figures)] of one mode's runs that
    all returned GQ_OK: each ppm's, and the worst (longest lock time, smallest margins). QR's names are those
    from before the modes; a lower mode's carry its suffix (lock_time_us_hr). HR adds the 'at least' flags;
    FR has no margin figure, fw_margin_measured_fr = 0."""
    check_mode(mode)
    x = suffix(mode)
    if not runs:
        raise BringupError("no ppm run")
    bad = [(ppm, f["status_name"]) for ppm, f in runs if f["status"] != fwlib.GQ_OK]
    if bad:
        raise BringupError(firmware_failure(bad, mode))
    other = [f.get("mode", "qr") for _, f in runs if f.get("mode", "qr") != mode]
    if other:
        raise BringupError(f"a {other[0]} run among the {mode} runs")
    out = [(f"lock_time_us{x}", max(f["lock_time_us"] for _, f in runs))]
    for ppm, f in runs:
        out.append((f"lock_time_{ppm_tag(ppm)}_us{x}", f["lock_time_us"]))
    measured = mode != "fr"
    if measured:
        for name in ("margin_low_codes", "margin_high_codes", "margin_ui"):
            flag = "margin_ui_at_least" if name == "margin_ui" else name.replace("_codes", "_at_least")
            v, bound = worst([(f[name], bool(f[flag])) for _, f in runs])
            out.append((f"fw_{name}{x}", v))
            if mode == "hr":
                out.append((f"fw_{flag}{x}", int(bound)))
    else:
        out.append((f"fw_margin_measured{x}", 0))
    for ppm, f in runs:
        t = ppm_tag(ppm)
        if measured:
            out += [(f"fw_margin_low_codes_{t}{x}", f["margin_low_codes"]),
                    (f"fw_margin_high_codes_{t}{x}", f["margin_high_codes"]),
                    (f"fw_margin_ui_{t}{x}", f["margin_ui"])]
            if mode == "hr":
                out += [(f"fw_margin_low_at_least_{t}{x}", f["margin_low_at_least"]),
                        (f"fw_margin_high_at_least_{t}{x}", f["margin_high_at_least"])]
        if "first_status" in f:
            out += [(f"fw_first_status_{t}{x}", f["first_status"])]
        out += [(f"fw_centre_offset_{t}{x}", f["centre_offset"]),
                (f"fw_holdoff_{t}{x}", f["holdoff"]),
                (f"fw_holdoff_engaged_{t}{x}", f["engaged"]),
                (f"fw_status_{t}{x}", f["status"]),
                (f"fw_lock_words_{t}{x}", f["lock_words"]),
                (f"fw_words_total_{t}{x}", f["words_total"])]
        if mode != "qr":
            out += [(f"fw_mode_words_{t}{x}", f["mode_words"])]
        if measured:
            out += [(f"fw_sweep_offsets_{t}{x}", f["sweep_offsets"]),
                    (f"fw_clean_offsets_{t}{x}", f["clean_offsets"]),
                    (f"fw_sweep_bits_min_{t}{x}", f["sweep_bits_min"])]
        else:
            out += [(f"fw_centre_bits_{t}{x}", f["centre_bits"])]
        out += [(f"sim_words_{t}{x}", f["sim_words"])]
    words = {f["sweep_words"] for _, f in runs}
    if len(words) != 1:
        raise BringupError(f"the runs counted different sweep words: {sorted(words)}")
    (w,) = words
    out += [(f"sweep_words{x}", w)]
    if measured:
        basis = {f["margin_basis_bits"] for _, f in runs}
        if basis != {w * BITS_PER_WORD[mode]}:
            raise BringupError(f"the runs' margin bases {sorted(basis)} are not {w} words of "
                               f"{BITS_PER_WORD[mode]} bits")
        out += [(f"sweep_bits_per_offset{x}", w * BITS_PER_WORD[mode])]
    return out


def firmware_failure(bad, mode="qr"):
    where = "" if mode == "qr" else f" in {mode.upper()}"
    return "the firmware returned an error: " + ", ".join(f"{name} at {ppm:+g} ppm{where}" for ppm, name in bad)


def format_value(v):
    if isinstance(v, bool):
        return str(int(v))
    if isinstance(v, int):
        return str(v)
    return f"{v:.6g}"


# --- building and running

def build_firmware(out):
    fw_out = out / "fw"
    fw_out.mkdir(parents=True, exist_ok=True)
    log = fw_out / "fw_build.log"
    res = subprocess.run(["make", "-s", "fw", f"FW_OUT={fw_out}"], cwd=ROOT, capture_output=True, text=True)
    log.write_text(res.stdout + res.stderr)
    lib = fw_out / "libgiquart_fw.so"
    if res.returncode != 0:
        raise BringupError(f"the firmware does not build (make -s fw exit {res.returncode}; see {log})")
    if not lib.is_file():
        raise BringupError(f"make -s fw built no {lib} (see {log})")
    return lib


def build_logic(out, always=True):
    """A runner holding the logic's build (rtl/*.sv, Icarus) in out/sim_build; always=False only gives a
    runner the build's settings where the build is already there and up to date."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BringupError("no rtl/*.sv")
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=always,
                 log_file=out / ("build.log" if always else "build_again.log"))
    return runner


def simulate(runner, params_path, out, ppm, seed, lib, config, max_words, mode="qr", case=""):
    """One mode's and ppm's cocotb test on runner (build_logic's), in its own simulator process and run
    folder; its record (dict). Raises BringupError on a failed run."""
    from cocotb_tools.runner import get_results

    run_dir = out / run_tag(mode, ppm)
    where = f"{ppm:+g} ppm" + ("" if mode == "qr" else f" in {mode.upper()}")
    run_dir.mkdir(parents=True, exist_ok=True)
    raw_path = run_dir / "raw.json"
    raw_path.unlink(missing_ok=True)
    env = {"BRINGUP_PARAMS": str(params_path), "BRINGUP_RAW": str(raw_path), "BRINGUP_SEED": str(seed),
           "BRINGUP_PPM": repr(float(ppm)), "BRINGUP_LIB": str(lib), "BRINGUP_CONFIG": json.dumps(config),
           "BRINGUP_MAX_WORDS": str(max_words), "BRINGUP_MODE": mode, "BRINGUP_CASE": case}
    crash = None
    tests = failed = None
    try:
        xml = runner.test(hdl_toplevel="giquart_logic", test_module="bringup_run", build_dir=out / "sim_build",
                          test_dir=run_dir, seed=1, extra_env=env, results_xml=str(run_dir / "results.xml"),
                          log_file=run_dir / "sim.log")
        tests, failed = get_results(xml)
    except SystemExit as e:                    # the runner exits on a failed test or simulator
        crash = f"exit {e.code}"
    except Exception as e:
        crash = f"{type(e).__name__}: {e}"
    raw = None
    if raw_path.exists():
        try:
            raw = json.loads(raw_path.read_text())
        except json.JSONDecodeError as e:
            raise BringupError(f"the record of {where} is not JSON: {e}") from None
    if isinstance(raw, dict) and raw.get("error"):
        raise BringupError(f"the simulation at {where} failed: {raw['error']} (see {run_dir}/sim.log)")
    if crash:
        raise BringupError(f"the simulation at {where} failed ({crash}; see {run_dir}/sim.log)")
    if raw is None:
        raise BringupError(f"the simulation at {where} wrote no record (see {run_dir}/sim.log)")
    if tests != 1 or failed:
        raise BringupError(f"the simulation at {where} failed ({failed} of {tests} tests; see "
                           f"{run_dir}/sim.log)")
    return raw


def run_all(params_path, out, ppms, seed, lib, config, jobs, max_words, modes=("qr",), case=""):
    """Each (mode, ppm) run's record, in the order of modes then ppms; the runs go `jobs` at a time in threads,
    each with its own runner (on the one build), simulator process and run folder, so that no run's figures
    depend on another or on `jobs`. config: {mode: gq_config dict}, or one dict for QR alone."""
    if not isinstance(config, dict) or not all(m in config for m in modes):
        config = {"qr": config}
    keys = [(m, ppm) for m in modes for ppm in ppms]
    runners = {k: build_logic(out, always=False) for k in keys}
    results = {}
    errors = {}
    sem = threading.Semaphore(jobs)

    def one(key):
        mode, ppm = key
        with sem:
            try:
                extra = {"case": case} if case else {}    # the bench's own run: simulate's call as before
                results[key] = simulate(runners[key], params_path, out, ppm, seed, lib, config[mode], max_words,
                                        mode, **extra)
            except BaseException as e:  # noqa: BLE001
                errors[key] = e

    threads = [threading.Thread(target=one, args=(k,)) for k in keys]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for k in keys:
        if k in errors:
            e = errors[k]
            raise e if isinstance(e, BringupError) else BringupError(f"{type(e).__name__}: {e}")
    return [results[k] for k in keys]


def trace_of(raw, figures):
    """The run's trace for bringup.json: times in us from the release of rst_n."""
    t0 = raw["t_release_ns"]
    w = raw["words"]
    return {"t_release_ns": t0, "t_return_ns": raw["t_return_ns"],
            "word_t_us": [round((t - t0) / 1000.0, 6) for t in w["t_ns"]],
            "code": w["code"], "state": w["state"],
            "offset_writes": [{"t_us": round((e["t_ns"] - t0) / 1000.0, 6), "value": e["value"]}
                              for e in raw["offset_writes"]],
            "resets": raw.get("resets", []), "reset_by": raw.get("reset_by")}


CONFIG_FLAGS = {"start_code": "--start-code", "lock_timeout": "--lock-timeout",
                "stuck_timeout": "--stuck-timeout", "poll_words": "--poll-words",
                "lock_wait_words": "--lock-wait-words", "settle_words": "--settle-words",
                "sweep_words": "--sweep-words", "mode_polls": "--mode-polls"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", help="model params JSON (model/params.py), the lane's corner")
    parser.add_argument("--out", required=True, help="run folder (created)")
    parser.add_argument("--ppm", type=float, action="append", default=None,
                        help="a frequency offset of the transmitter, ppm (repeat; default +1000 and -1000)")
    parser.add_argument("--seed", type=int, default=1, help="the model's noise seed (default 1)")
    parser.add_argument("--jobs", type=int, default=2, help="ppm runs side by side (default 2)")
    parser.add_argument("--max-words", type=int, default=100_000,
                        help="words the firmware may run before the bench stops it (default 100000)")
    parser.add_argument("--fw-lib", default=None, help="a built firmware library instead of building fw/")
    parser.add_argument("--mode", default=None, help="the data-rate mode: qr (default), hr or fr")
    parser.add_argument("--modes", default=None, help="several modes in one call, a comma list (qr,hr,fr)")
    parser.add_argument("--case", default="", choices=CASES,
                        help="rerun_after_stuck: the firmware first on a lane with no transitions (it must end "
                             "with GQ_ERR_STUCK_LANE), then again without a reset on PRBS7 (not the bench's own run)")
    for name, flag in CONFIG_FLAGS.items():
        parser.add_argument(flag, dest=name, type=int, default=None,
                            help=f"gq_config.{name} (default: gq_default_config's)")
    args = parser.parse_args(argv)
    from model import params as model_params

    params_path = Path(args.params).absolute()
    out = Path(args.out).absolute()
    ppms = [float(p) for p in (args.ppm if args.ppm else PPMS)]
    try:
        if args.mode is not None and args.modes is not None:
            raise BringupError("give --mode or --modes, not both")
        modes = parse_modes(args.modes) if args.modes is not None else [check_mode(args.mode or "qr")]
        params = model_params.load(params_path)    # missing or garbled: fails here, before any build
        for m in modes:
            model_params.for_mode(params, m)       # the mode's parameters can be made (ui_s 500 ps)
        generated = json.loads(params_path.read_text()).get("generated", "")
        for p in ppms:
            ppm_tag(p)
        if len({ppm_tag(p) for p in ppms}) != len(ppms):
            raise BringupError(f"a ppm is given twice: {ppms}")
        if args.max_words < 1:
            raise BringupError(f"--max-words is at least 1, not {args.max_words}")
        if args.jobs < 1:
            raise BringupError(f"--jobs is at least 1, not {args.jobs}")
        for name, flag in CONFIG_FLAGS.items():
            v = getattr(args, name)
            if v is not None and not 0 <= v < 2 ** 32:
                raise BringupError(f"{flag} is a 32-bit unsigned number, not {v}")
        out.mkdir(parents=True, exist_ok=True)
        for old in [out / "bringup.json", *out.glob("report_*.txt")]:
            old.unlink(missing_ok=True)
        lib_path = Path(args.fw_lib).absolute() if args.fw_lib else build_firmware(out)
        lib = fwlib.load(lib_path)
        config = fwlib.default_config(lib)
        for name in CONFIG_FLAGS:
            if getattr(args, name) is not None:
                config[name] = getattr(args, name)
        configs = {m: dict(config, mode=fwlib.MODE_FIELD[m]) for m in modes}
        build_logic(out)
        keys = [(m, ppm) for m in modes for ppm in ppms]
        raws = run_all(params_path, out, ppms, args.seed, lib_path, configs, args.jobs, args.max_words, modes,
                       args.case)
        figs = [run_figures(raw, m) for (m, _), raw in zip(keys, raws)]
        for raw in raws:
            if raw.get("corner") != params.corner:
                raise BringupError(f"the simulation ran corner {raw.get('corner')!r}, the params file is "
                                   f"{params.corner!r}")
    except (OSError, ValueError, BringupError) as e:
        print(f"bringup: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    except Exception as e:                         # anything else the build or the simulation raised
        print(f"bringup: the build or simulation failed: {type(e).__name__}: {e} (logs in {out})",
              file=sys.stderr)
        return 1
    except SystemExit as e:                        # cocotb's runner exits on a failed build
        print(f"bringup: the build or simulation failed (exit {e.code}; logs: {out}/build.log)", file=sys.stderr)
        return 1

    shown = params_path.relative_to(ROOT) if params_path.is_relative_to(ROOT) else params_path
    runs = []
    for (mode, ppm), raw, fig in zip(keys, raws, figs):
        tag = run_tag(mode, ppm)
        (out / f"report_{tag}.txt").write_text(raw.get("report_text", ""))
        runs.append({"ppm": ppm, "mode": mode, "tag": tag, "figures": fig, "status_name": raw["status_name"],
                     "first": raw.get("first"),
                     "report": raw["report"], "report_text": raw.get("report_text", ""),
                     "reference_code": raw.get("reference_code"), "ui_s": raw.get("ui_s"),
                     "trace": trace_of(raw, fig), "sim_words": raw["sim_words"], "wall_s": raw.get("wall_s")})
    doc = {"format": FORMAT, "corner": params.corner, "params": str(shown), "params_generated": generated,
           "seed": args.seed, "ppms": ppms, "modes": modes, "case": args.case,
           "config": {k: v for k, v in config.items() if k != "mode"},   # the settings of every mode
           "configs": configs, "library": str(lib_path),
           "model": "model.lane.LaneModel (PRBS7, noise on, the mode's UI: model.params.for_mode) around "
                    "giquart_logic (rtl/*.sv, Icarus)",
           "runs": runs}
    lines, failed = [], []
    for mode in modes:
        mine = [(ppm, fig) for (m, ppm), fig in zip(keys, figs) if m == mode]
        try:
            lines += summary(mine, mode)
        except BringupError as e:
            failed.append(str(e))
            lines += [(f"fw_status_{run_tag(mode, ppm)}", fig["status"]) for ppm, fig in mine]
    doc["figures"] = dict(lines)
    # what the firmware's margins are, each measured mode's (the bits of a point, from the runs' reports)
    doc["margin_basis"] = {m: margin_basis(doc["figures"][f"sweep_bits_per_offset{suffix(m)}"]) for m in modes
                           if f"sweep_bits_per_offset{suffix(m)}" in doc["figures"]}
    if failed:
        doc["error"] = "; ".join(failed)
    (out / "bringup.json").write_text(json.dumps(doc) + "\n")
    if args.case:
        print(f"# case {args.case}: the firmware on a lane with no transitions, then again without a reset on "
              "PRBS7; lock_time_us runs from the second call; not the bench's own run, so not a sign-off figure")
    for name, v in lines:
        print(f"{name} = {format_value(v)}")
        label = margin_label(name, doc["figures"])
        if label:
            print(label)
    if failed:
        for e in failed:
            print(f"bringup: {e} (reports in {out}/report_*.txt)", file=sys.stderr)
        return FIRMWARE_ERROR
    return 0


if __name__ == "__main__":
    sys.exit(main())
