"""The bring-up firmware on the logic and the lane model: reset to centred tracking, at each frequency offset.

    .venv/bin/python bench/bringup/bringup.py PARAMS_JSON --out DIR [--ppm 1000 --ppm -1000] [--seed 1]
        [--sweep-words N] [--settle-words N] [--poll-words N] [--lock-wait-words N] [--lock-timeout N]
        [--stuck-timeout N] [--start-code N] [--jobs 2] [--max-words 100000] [--fw-lib LIB]

Builds the firmware (`make -s fw FW_OUT=DIR/fw`: DIR/fw/libgiquart_fw.so, from fw/) and the logic (rtl/*.sv,
Icarus, cocotb_tools.runner), and for each ppm (default +1000 and -1000) runs one cocotb test
(bench/bringup/bringup_run.py): the lane model of PARAMS_JSON (model.lane.LaneModel at that ppm, PRBS7, noise
on, seed --seed) closed around giquart_logic by bench/logic/harness.py's Bench, and the firmware's gq_bringup
on the register bus through ctypes, with gq_default_config but for the settings given as flags. The ppm runs
go side by side, --jobs at a time (default 2). --fw-lib takes a built library instead of building fw/. A
firmware that has not returned after --max-words words (default 100,000, 0.8 ms) fails the run.

Figures, printed as `name = number` (TAG is p1000 for +1000 ppm, m1000 for -1000 ppm):
    lock_time_us            the worse (longer) of the ppm runs: simulated time from the release of rst_n
                            (the firmware's reset callback) to gq_bringup's return with GQ_OK, in us
    lock_time_TAG_us        the same at each ppm
    fw_margin_low_codes_TAG, fw_margin_high_codes_TAG   the report's margins (centre to the clean run's
                            last clean offset each side), in codes
    fw_margin_ui_TAG        the smaller side in UI (16 codes a UI)
    fw_margin_low_codes, fw_margin_high_codes, fw_margin_ui     the worst (smallest) over the ppm runs
    fw_centre_offset_TAG    the offset the firmware left written (the model bench's estimates take the
                            model's margins there)
    fw_holdoff_TAG          LOOP_CFG.HOLDOFF read after the firmware's return: 1, the loop's tracking mode
                            set after lock (GQ_OK with it 0 fails the run)
    fw_holdoff_engaged_TAG  LOOP_CFG.ENGAGED then: whether the mode already acts (it needs 256 words of
                            tracking with a net step rate below about 1,100 ppm, and a lock dropped at an
                            edge of the sweep restarts them)
    fw_status_TAG           the firmware's status (0 = GQ_OK)
    fw_lock_words_TAG       the firmware's words from SEQ_START to LOCKED; fw_words_total_TAG its words in all
    fw_sweep_offsets_TAG    offsets swept; fw_clean_offsets_TAG of them clean
    fw_sweep_bits_min_TAG   the fewest bits that the checker compared at a clean offset
    sweep_words, sweep_bits_per_offset    words counted at each offset and their bits (16 a word)
    sim_words_TAG           words simulated in the run (from the Bench's reset to the firmware's return)
Output in DIR: bringup.json (the settings, each run's figures, its report with the sweep points, its trace:
ROT0's code and the sequencer's state at every word, every OFFSET write with its time, the resets),
report_TAG.txt (the firmware's gq_report_text), fw/ (the library and fw_build.log), build.log, TAG/ (the
cocotb run: sim.log, raw.json).

Exit 1, with the reason on stderr, when the params file is missing or garbled, when a flag is out of range,
when the firmware or the logic does not build, or when a simulation fails. Exit 2 when the runs went through
but the firmware returned an error at some ppm (the status by name, from gq_status_name, on stderr): then
only each ppm's fw_status_TAG is printed, no lock time and no margin.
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

FORMAT = "giquart-bringup 1"
FIRMWARE_ERROR = 2   # the exit status when the firmware returned an error (the runs themselves went through)
PPMS = (1000.0, -1000.0)
BITS_PER_WORD = 16
LOOP_CFG_HOLDOFF, LOOP_CFG_ENGAGED = 1 << 0, 1 << 8   # rtl/reg_block.sv's LOOP_CFG


class BringupError(RuntimeError):
    """A run that gives no figure: a failed build or simulation, a garbled record, a firmware error."""


def ppm_tag(ppm):
    """p1000 for +1000 ppm, m1000 for -1000, p0 for 0; a fraction as p12_5."""
    if isinstance(ppm, bool) or not isinstance(ppm, (int, float)) or not math.isfinite(ppm):
        raise ValueError(f"a ppm is a finite number, not {ppm!r}")
    text = f"{abs(ppm):.6f}".rstrip("0").rstrip(".").replace(".", "_")
    return ("m" if ppm < 0 else "p") + text


def run_figures(raw):
    """One ppm run's figures from bringup_run's record. Raises BringupError where the record does not
    give them (a simulation error, a missing field, misses of the harness); a firmware error status is not
    raised here: the figures then hold the status and no margins."""
    if not isinstance(raw, dict):
        raise BringupError("the simulation's record is not a JSON object")
    if raw.get("error"):
        raise BringupError(f"the simulation failed: {raw['error']}")
    need = ("status", "status_name", "report", "t_release_ns", "t_return_ns", "words", "offset_writes",
            "prediction_misses", "misses_in_reset", "sim_words", "config", "clock_check_ns", "loop_cfg")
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
    fig = {"status": status, "status_name": raw["status_name"], "sim_words": raw["sim_words"],
           "sweep_words": raw["config"]["sweep_words"]}
    if status != fwlib.GQ_OK:
        return fig
    cfg = raw["loop_cfg"]
    if isinstance(cfg, bool) or not isinstance(cfg, int) or not 0 <= cfg < 2 ** 32:
        raise BringupError(f"LOOP_CFG read {cfg!r}, not a 32-bit word")
    if not cfg & LOOP_CFG_HOLDOFF:
        raise BringupError(f"the firmware returned GQ_OK with LOOP_CFG.HOLDOFF off (LOOP_CFG {cfg:#x}): the "
                           "loop's tracking mode was not set after lock")
    lock_ns = raw["t_return_ns"] - raw["t_release_ns"]
    if not lock_ns > 0:
        raise BringupError(f"the firmware returned {lock_ns} ns after the release of rst_n")
    lo, hi = rep["margin_low_codes"], rep["margin_high_codes"]
    for side, codes, ui in (("low", lo, rep["margin_low_ui"]), ("high", hi, rep["margin_high_ui"])):
        if codes < 0:
            raise BringupError(f"the report's {side} margin is {codes} codes")
        if abs(ui - codes / fwlib.GQ_CODES_PER_UI) > 1e-9:
            raise BringupError(f"the report's {side} margin is {codes} codes but {ui} UI (16 codes a UI)")
    points = rep["points"]
    if len(points) != rep["n_points"] or not points:
        raise BringupError(f"the report holds {len(points)} sweep points of n_points {rep['n_points']}")
    clean = [p for p in points if p["clean"]]
    writes = raw["offset_writes"]
    fig.update(
        lock_time_us=lock_ns / 1000.0,
        margin_low_codes=lo, margin_high_codes=hi,
        margin_ui=min(lo, hi) / fwlib.GQ_CODES_PER_UI,
        centre_offset=rep["centre"],
        lock_words=rep["lock_words"], words_total=rep["words_total"],
        sweep_offsets=len(points), clean_offsets=len(clean),
        sweep_bits_min=min(p["bits"] for p in clean) if clean else 0,
        offset_writes=len(writes), holdoff=1, engaged=1 if cfg & LOOP_CFG_ENGAGED else 0,
        final_offset_write=(writes[-1]["value"] if writes else None))
    return fig


def summary(runs):
    """The printed figures (an ordered list of (name, value)) from [(ppm, figures)] of runs that all
    returned GQ_OK: each ppm's, and the worst (longest lock time, smallest margins)."""
    if not runs:
        raise BringupError("no ppm run")
    bad = [(ppm, f["status_name"]) for ppm, f in runs if f["status"] != fwlib.GQ_OK]
    if bad:
        raise BringupError(firmware_failure(bad))
    out = [("lock_time_us", max(f["lock_time_us"] for _, f in runs))]
    for ppm, f in runs:
        out.append((f"lock_time_{ppm_tag(ppm)}_us", f["lock_time_us"]))
    for name in ("margin_low_codes", "margin_high_codes", "margin_ui"):
        out.append((f"fw_{name}", min(f[name] for _, f in runs)))
    for ppm, f in runs:
        t = ppm_tag(ppm)
        out += [(f"fw_margin_low_codes_{t}", f["margin_low_codes"]),
                (f"fw_margin_high_codes_{t}", f["margin_high_codes"]),
                (f"fw_margin_ui_{t}", f["margin_ui"]),
                (f"fw_centre_offset_{t}", f["centre_offset"]),
                (f"fw_holdoff_{t}", f["holdoff"]),
                (f"fw_holdoff_engaged_{t}", f["engaged"]),
                (f"fw_status_{t}", f["status"]),
                (f"fw_lock_words_{t}", f["lock_words"]),
                (f"fw_words_total_{t}", f["words_total"]),
                (f"fw_sweep_offsets_{t}", f["sweep_offsets"]),
                (f"fw_clean_offsets_{t}", f["clean_offsets"]),
                (f"fw_sweep_bits_min_{t}", f["sweep_bits_min"]),
                (f"sim_words_{t}", f["sim_words"])]
    words = {f["sweep_words"] for _, f in runs}
    if len(words) != 1:
        raise BringupError(f"the runs counted different sweep words: {sorted(words)}")
    (w,) = words
    out += [("sweep_words", w), ("sweep_bits_per_offset", w * BITS_PER_WORD)]
    return out


def firmware_failure(bad):
    return "the firmware returned an error: " + ", ".join(f"{name} at {ppm:+g} ppm" for ppm, name in bad)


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


def simulate(runner, params_path, out, ppm, seed, lib, config, max_words):
    """One ppm's cocotb test on runner (build_logic's); its record (dict). Raises BringupError on a failed
    run."""
    from cocotb_tools.runner import get_results

    run_dir = out / ppm_tag(ppm)
    run_dir.mkdir(parents=True, exist_ok=True)
    raw_path = run_dir / "raw.json"
    raw_path.unlink(missing_ok=True)
    env = {"BRINGUP_PARAMS": str(params_path), "BRINGUP_RAW": str(raw_path), "BRINGUP_SEED": str(seed),
           "BRINGUP_PPM": repr(float(ppm)), "BRINGUP_LIB": str(lib), "BRINGUP_CONFIG": json.dumps(config),
           "BRINGUP_MAX_WORDS": str(max_words)}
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
            raise BringupError(f"the record of {ppm:+g} ppm is not JSON: {e}") from None
    if isinstance(raw, dict) and raw.get("error"):
        raise BringupError(f"the simulation at {ppm:+g} ppm failed: {raw['error']} (see {run_dir}/sim.log)")
    if crash:
        raise BringupError(f"the simulation at {ppm:+g} ppm failed ({crash}; see {run_dir}/sim.log)")
    if raw is None:
        raise BringupError(f"the simulation at {ppm:+g} ppm wrote no record (see {run_dir}/sim.log)")
    if tests != 1 or failed:
        raise BringupError(f"the simulation at {ppm:+g} ppm failed ({failed} of {tests} tests; see "
                           f"{run_dir}/sim.log)")
    return raw


def run_all(params_path, out, ppms, seed, lib, config, jobs, max_words):
    """Each ppm's record, in the order of ppms; the ppm runs go `jobs` at a time in threads, each with its
    own runner (on the one build) and simulator process."""
    runners = {ppm: build_logic(out, always=False) for ppm in ppms}
    results = {}
    errors = {}
    sem = threading.Semaphore(jobs)

    def one(ppm):
        with sem:
            try:
                results[ppm] = simulate(runners[ppm], params_path, out, ppm, seed, lib, config, max_words)
            except BaseException as e:  # noqa: BLE001
                errors[ppm] = e

    threads = [threading.Thread(target=one, args=(ppm,)) for ppm in ppms]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for ppm in ppms:
        if ppm in errors:
            e = errors[ppm]
            raise e if isinstance(e, BringupError) else BringupError(f"{type(e).__name__}: {e}")
    return [results[ppm] for ppm in ppms]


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
                "sweep_words": "--sweep-words"}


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
    for name, flag in CONFIG_FLAGS.items():
        parser.add_argument(flag, dest=name, type=int, default=None,
                            help=f"gq_config.{name} (default: gq_default_config's)")
    args = parser.parse_args(argv)
    from model import params as model_params

    params_path = Path(args.params).absolute()
    out = Path(args.out).absolute()
    ppms = [float(p) for p in (args.ppm if args.ppm else PPMS)]
    try:
        params = model_params.load(params_path)    # missing or garbled: fails here, before any build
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
        build_logic(out)
        raws = run_all(params_path, out, ppms, args.seed, lib_path, config, args.jobs, args.max_words)
        figs = [run_figures(raw) for raw in raws]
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
    for ppm, raw, fig in zip(ppms, raws, figs):
        tag = ppm_tag(ppm)
        (out / f"report_{tag}.txt").write_text(raw.get("report_text", ""))
        runs.append({"ppm": ppm, "tag": tag, "figures": fig, "status_name": raw["status_name"],
                     "report": raw["report"], "report_text": raw.get("report_text", ""),
                     "trace": trace_of(raw, fig), "sim_words": raw["sim_words"], "wall_s": raw.get("wall_s")})
    doc = {"format": FORMAT, "corner": params.corner, "params": str(shown), "params_generated": generated,
           "seed": args.seed, "ppms": ppms, "config": config, "library": str(lib_path),
           "model": "model.lane.LaneModel (PRBS7, noise on) around giquart_logic (rtl/*.sv, Icarus)",
           "runs": runs}
    try:
        lines = summary([(ppm, fig) for ppm, fig in zip(ppms, figs)])
    except BringupError as e:
        doc["error"] = str(e)
        (out / "bringup.json").write_text(json.dumps(doc) + "\n")
        for r in runs:
            print(f"fw_status_{r['tag']} = {r['figures']['status']}")
        print(f"bringup: {e} (reports in {out}/report_*.txt)", file=sys.stderr)
        return FIRMWARE_ERROR
    doc["figures"] = dict(lines)
    (out / "bringup.json").write_text(json.dumps(doc) + "\n")
    for name, v in lines:
        print(f"{name} = {format_value(v)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
