"""The rotator codes that giquart's logic locks to on the lane model of one corner, for the transistor lane.

    .venv/bin/python bench/logic/lock_codes.py PARAMS_JSON --out DIR [--seed N] [--mode qr|hr|fr]

Runs giquart_logic (rtl/*.sv) in Icarus with cocotb, as bench `logic` does (bench/logic/harness.py), around
model.lane.LaneModel built from PARAMS_JSON (a model params file, model/params.py; the lane's own corner) at
0 ppm: the transistor lane's transmitter runs at exactly the receiver's 2 Gb/s (bench/tx.py, UI 500 ps),
PRBS7, the model's noise on, seed N (default 1). From reset the sequencer starts by itself from START_CODE 0.

--mode (default qr, the 2 Gb/s lane; rtl/README.md, "Data-rate modes"): hr for a 1 Gb/s lane, fr for
500 Mb/s. The lane model is then model.params.for_mode(PARAMS, mode) (the transmitter at the mode's rate, the
same front end), and after reset the run writes MODE, waits until the mode is in effect (MODE bits 9:8) and
restarts the sequencer (SEQ_START, from START_CODE 0), as the firmware does after a mode change. The code is
ROT0's (the edge code c) in every mode; the rotators' codes are model.modes.rotator_codes(c, offset, mode),
with the offset 0 the same four codes c, c+8, c+16, c+24 as in QR. The mode goes into the outputs: the JSON's
"mode" and "mode_field" (the MODE value), a comment line in the code file, and a printed `mode = 1` or
`mode = 2`. With qr nothing of the mode is written or printed: the outputs are as before the modes.

The rule for the code: ROT0's code over the 64 words from the first word in which the sequencer is in TRACK
(LOCKED), each unwrapped to the nearest of the code at lock (+-32), sorted; the code is the lower median (the
32nd of the 64), mod 64. It is a code that the loop held during those words. Then the loop is switched off,
that code forced through the CODE register (it ramps there one code a word), and 40 words later the controls
are read from the logic's output ports rot_se/rot_so/rot_w: the RTL's own decode, not recomputed here. The offset is the OFFSET register's
(0 from reset). The lock time is the LOCK_TIME register (words from the start to lock).

It fails (exit 1, a message on stderr, no code file) when PARAMS_JSON is missing or garbled (model.params
load()), when the build or the simulation fails, when the sequencer does not say LOCKED within its lock
time-out (LOCK_TIMEOUT, 4096 words from reset; --lock-timeout W writes W first and restarts), when it loses
lock within the 64 words, when the controls the harness gave the model were not the logic's, or when the
controls read at the code do not decode (model.codemap, the map bench/codes.py uses) to the four rotators'
codes of that code and offset.

Output in DIR:
    lock_codes.txt   the code file of bench/codes.py (tests/cases/lane_codes.txt's format): `code = N`,
                     `offset = N`, and the same for the params' corner (`code.CORNER = N`,
                     `offset.CORNER = N`); the controls, the lock time and the source as `#` comments.
    lock_codes.json  {"format": "giquart-lock-codes 1", "corner", "params", "params_generated", "seed", "ppm",
                     ("mode", "mode_field": hr or fr only), "code", "offset", "lock_time_words",
                     "rotator_codes": [ROT0..ROT3],
                     "rot_se", "rot_so", "rot_w" (the packed port values, integers; SE i / SO i of rotator r
                     at bit 4r+i, W i at bit 8r+i), "controls": [{"rotator", "code", "se", "so", "w"} x 4]
                     (bit lists, index i = SE i / SO i / W i), "codes_after_lock": [64 codes], "rule"}
    lock_raw.json    what the simulation recorded (bench/logic/lock_run.py)
    build.log, sim.log   Icarus's build and the cocotb run (stdout carries only the figures)
and it prints `name = number` lines: code, offset, lock_time_words, rot_se, rot_so, rot_w (decimal), and
mode (the MODE field, hr or fr only).
"""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "logic"
for p in (ROOT, HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

AFTER_WORDS = 64          # words after lock whose codes choose the code
FORMAT = "giquart-lock-codes 1"
RULE = ("lower median (32nd of 64 sorted) of ROT0's code over the 64 words from the first word in TRACK, "
        "unwrapped about the code at lock; controls read from rot_se/rot_so/rot_w with that code forced and "
        "the loop off")


class LockError(RuntimeError):
    """The logic did not give a code: no lock, a lost lock, a garbled record."""


def lock_code(codes):
    """The code held after lock by the rule above: codes (0..63, one a word, in order) unwrapped about the
    first, the lower median, mod 64."""
    codes = list(codes)
    if len(codes) != AFTER_WORDS:
        raise LockError(f"{len(codes)} codes after lock, {AFTER_WORDS} needed")
    for c in codes:
        if isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < 64:
            raise LockError(f"a code is an integer 0..63, not {c!r}")
    first = codes[0]
    unwrapped = sorted(first + (c - first + 32) % 64 - 32 for c in codes)
    return unwrapped[(AFTER_WORDS - 1) // 2] % 64


def _bits(value, start, count):
    return [(value >> (start + i)) & 1 for i in range(count)]


def controls_by_rotator(rot_se, rot_so, rot_w):
    """[(se, so, w)] of ROT0..ROT3 from the packed port values (giquart_logic's bit order)."""
    return [(_bits(rot_se, 4 * r, 4), _bits(rot_so, 4 * r, 4), _bits(rot_w, 8 * r, 8)) for r in range(4)]


def result_from_raw(raw):
    """The checked result (the JSON file's content but for the source fields) from lock_run's record; raises
    LockError with the reason where the record holds no valid code."""
    from model import codemap, modes

    if not isinstance(raw, dict):
        raise LockError("the simulation's record is not a JSON object")
    if raw.get("error"):
        raise LockError(raw["error"])
    need = ("codes_after_lock", "controls_after_lock", "states_after_lock", "offset", "code", "forced",
            "lock_time_words", "prediction_misses", "lock_timeout_words")
    missing = [k for k in need if k not in raw]
    if missing:
        raise LockError(f"the simulation's record lacks {', '.join(missing)} (it did not finish)")
    mode = raw.get("mode", "qr")
    try:
        modes.check(mode)
    except ValueError as e:
        raise LockError(f"the simulation's record: {e}") from None
    if raw["prediction_misses"] != 0:
        raise LockError(f"{raw['prediction_misses']} edges where the logic's controls were not those given to the "
                        "model")
    states = raw["states_after_lock"]
    if len(states) != AFTER_WORDS or any(s != 2 for s in states):
        raise LockError(f"lock lost within the {AFTER_WORDS} words after lock (sequencer states {states})")
    if not 0 < raw["lock_time_words"] <= raw["lock_timeout_words"]:
        raise LockError(f"LOCK_TIME {raw['lock_time_words']} words is not within the time-out of "
                        f"{raw['lock_timeout_words']}")
    code = lock_code(raw["codes_after_lock"])
    if code != raw["code"]:
        raise LockError(f"the simulation forced code {raw['code']}, the rule gives {code}")
    offset = raw["offset"]
    forced = raw["forced"]
    if forced["code_reg"] != code or forced["offset_reg"] != offset or not forced["held"]:
        raise LockError(f"with code {code} forced the logic reads CODE {forced['code_reg']}, OFFSET "
                        f"{forced['offset_reg']}, controls held {forced['held']}")
    if mode != "qr" or "mode_reg" in forced:
        want = modes.FIELD[mode] * 0x101
        if forced.get("mode_reg") != want:
            raise LockError(f"MODE reads {forced.get('mode_reg')!r} with the code forced, not {want:#x} (mode "
                            f"{mode} in effect)")
    rot = modes.rotator_codes(code, offset, mode)
    if forced["rot_codes_reg"] != rot:
        raise LockError(f"ROT_CODES reads {forced['rot_codes_reg']}, not {rot}")
    per_rot = controls_by_rotator(forced["rot_se"], forced["rot_so"], forced["rot_w"])
    try:
        decoded = [codemap.encode(*c) for c in per_rot]
    except ValueError as e:
        raise LockError(f"the controls read at code {code}: {e}") from None
    if decoded != rot:
        raise LockError(f"the controls read at code {code} are those of codes {decoded}, not {rot}")
    # the controls the loop drove in the words after lock where ROT0 held this code are the same (a boundary's
    # between word, after the A edge of a step across an octant boundary, gives the code's phase with the
    # selectors of the code below: not a code held, so not compared)
    for c, ctl in zip(raw["codes_after_lock"], raw["controls_after_lock"]):
        try:
            codemap.unpack(*ctl)
        except ValueError:
            continue
        if c == code and list(ctl) != [forced["rot_se"], forced["rot_so"], forced["rot_w"]]:
            raise LockError(f"while tracking at code {code} the logic drove other controls than with it forced")
    extra = {} if mode == "qr" else dict(mode=mode, mode_field=modes.FIELD[mode])
    return dict(**extra, code=code, offset=offset, lock_time_words=raw["lock_time_words"], rotator_codes=rot,
                rot_se=forced["rot_se"], rot_so=forced["rot_so"], rot_w=forced["rot_w"],
                controls=[dict(rotator=r, code=rot[r], se=se, so=so, w=w) for r, (se, so, w) in enumerate(per_rot)],
                codes_after_lock=list(raw["codes_after_lock"]), rule=RULE)


def code_file_text(result, source):
    """bench/codes.py's code file for the result (its read_codes reads it)."""
    corner = source["corner"]
    lines = [
        f"# Rotator codes that giquart_logic (rtl/*.sv, Icarus) locked to on the lane model, corner {corner}:",
        f"# bench/logic/lock_codes.py on {source['params']} ({source['params_generated']}), 0 ppm, PRBS7,",
        f"# model noise on, seed {source['seed']}. Rule: {RULE}.",
    ]
    if result.get("mode", "qr") != "qr":
        from model import modes
        m = result["mode"]
        lines.append(f"# data-rate mode {m} (MODE = {modes.FIELD[m]}, {modes.RATE_BPS[m] / 1e6:g} Mb/s): "
                     f"the lane model at that rate, the logic in that mode")
    lines += [
        f"# lock_time_words = {result['lock_time_words']}",
        f"# codes after lock: {' '.join(map(str, result['codes_after_lock']))}",
        f"# rotator codes ROT0..ROT3 = {' '.join(map(str, result['rotator_codes']))}",
        f"# logic outputs at this code: rot_se = {result['rot_se']:#06x}, rot_so = {result['rot_so']:#06x}, "
        f"rot_w = {result['rot_w']:#010x}",
    ]
    for c in result["controls"]:
        lines.append(f"#   ROT{c['rotator']} code {c['code']}: SE0..3 {''.join(map(str, c['se']))} "
                     f"SO0..3 {''.join(map(str, c['so']))} W0..7 {''.join(map(str, c['w']))}")
    lines += [f"code = {result['code']}", f"offset = {result['offset']}"]
    if corner.isidentifier():
        lines += [f"code.{corner} = {result['code']}", f"offset.{corner} = {result['offset']}"]
    return "\n".join(lines) + "\n"


def simulate(params_path, out, seed, lock_timeout=None, mode="qr"):
    """Build rtl/*.sv and run lock_run's test; the record (dict). Raises on a failed build or run."""
    from cocotb_tools.runner import get_results, get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise LockError("no rtl/*.sv")
    raw_path = out / "lock_raw.json"
    raw_path.unlink(missing_ok=True)
    env = {"LOCK_PARAMS": str(params_path), "LOCK_RAW": str(raw_path), "LOCK_SEED": str(seed)}
    if lock_timeout is not None:
        env["LOCK_TIMEOUT_WORDS"] = str(lock_timeout)
    if mode != "qr":
        env["LOCK_MODE"] = mode
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    xml = runner.test(hdl_toplevel="giquart_logic", test_module="lock_run", build_dir=out / "sim_build",
                      test_dir=out, seed=1, extra_env=env, results_xml=str(out / "lock_results.xml"),
                      log_file=out / "sim.log")
    tests, raised = get_results(xml)
    if not raw_path.exists():
        raise LockError("the simulation wrote no record")
    try:
        raw = json.loads(raw_path.read_text())
    except json.JSONDecodeError as e:
        raise LockError(f"the simulation's record is not JSON: {e}") from None
    if tests != 1 or raised:
        raise LockError(f"the simulation raised ({raised} of {tests} tests): {raw.get('error') or 'see its log'}")
    return raw


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("params", help="model params JSON (model/params.py), the lane's corner")
    parser.add_argument("--out", required=True, help="run folder (created)")
    parser.add_argument("--seed", type=int, default=1, help="the model's noise seed (default 1)")
    parser.add_argument("--lock-timeout", type=int, default=None,
                        help="write this LOCK_TIMEOUT (words) and restart before the search (default: the reset "
                             "value, 4096)")
    parser.add_argument("--mode", choices=("qr", "hr", "fr"), default="qr",
                        help="the data-rate mode: qr 2 Gb/s (default), hr 1 Gb/s, fr 500 Mb/s")
    args = parser.parse_args(argv)
    from model import params as model_params

    params_path = Path(args.params).absolute()
    out = Path(args.out).absolute()
    try:
        params = model_params.load(params_path)     # missing or garbled: fails here, before any simulation
        generated = json.loads(params_path.read_text()).get("generated", "")
        if args.lock_timeout is not None and not 0 < args.lock_timeout < 65536:
            raise LockError(f"--lock-timeout is 1..65535 words, not {args.lock_timeout}")
        out.mkdir(parents=True, exist_ok=True)
        for name in ("lock_codes.txt", "lock_codes.json"):
            (out / name).unlink(missing_ok=True)
        raw = simulate(params_path, out, args.seed, args.lock_timeout, args.mode)
        if raw.get("mode", "qr") != args.mode:
            raise LockError(f"the simulation ran mode {raw.get('mode', 'qr')!r}, not {args.mode!r}")
        result = result_from_raw(raw)
        if raw.get("corner") != params.corner:
            raise LockError(f"the simulation ran corner {raw.get('corner')!r}, the params file is {params.corner!r}")
    except (OSError, ValueError, LockError) as e:
        print(f"lock_codes: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    except Exception as e:                           # anything else the build or the simulation raised
        print(f"lock_codes: the build or simulation failed: {type(e).__name__}: {e} (logs: {out}/build.log, "
              f"{out}/sim.log)", file=sys.stderr)
        return 1
    except SystemExit as e:                          # cocotb's runner exits on a failed build or run
        print(f"lock_codes: the build or simulation failed (exit {e.code}; logs: {out}/build.log, {out}/sim.log)",
              file=sys.stderr)
        return 1
    shown = params_path.relative_to(ROOT) if params_path.is_relative_to(ROOT) else params_path
    source = dict(corner=params.corner, params=str(shown), params_generated=generated, seed=args.seed,
                  ppm=0.0)
    doc = dict(format=FORMAT, **source, **result)
    if "mode" in result:        # the mode after the source fields, as the docstring lists them
        doc = dict(format=FORMAT, **source, mode=result["mode"], mode_field=result["mode_field"],
                   **{k: v for k, v in result.items() if k not in ("mode", "mode_field")})
    (out / "lock_codes.json").write_text(json.dumps(doc, indent=1) + "\n")
    (out / "lock_codes.txt").write_text(code_file_text(result, source))
    for name in ("code", "offset", "lock_time_words", "rot_se", "rot_so", "rot_w"):
        print(f"{name} = {result[name]}")
    if "mode" in result:
        print(f"mode = {result['mode_field']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
