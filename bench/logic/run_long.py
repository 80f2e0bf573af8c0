"""The logic's long runs (`make logic-long`; not in CI): the cases of bench/logic/test_long.py, each its own
process, at most --jobs (2) at once.

    .venv/bin/python bench/logic/run_long.py [--out DIR] [--jobs N] [--cases long_qr_p1000,...]

DIR (default $LOGIC_LONG_OUT, else build/logic_long): giquart_logic built once by Icarus (rtl/*.sv) in
DIR/sim_build, then each case run by cocotb in DIR/CASE (its log sim.log, its checks and figures
logic_results.jsonl, results.xml). Each case's CPU (user + system of its process and the simulator under it,
from wait4) and wall time are recorded. Printed and written to DIR/long.txt: each case's checks (pass / FAIL,
as bench logic prints them, checks.LONG_CASES), its figures as `name = number`, cpu_s_CASE and wall_s_CASE,
then cpu_s_total, wall_s, `long_failures = N` and the commit of the tree (`git rev-parse --short HEAD`, with
"+changes" if the tree differs from it). DIR/long.json holds the same. Exits 1 when any check of any case
did not pass (a case that crashed or did not run counts all its checks), or the build fails.
"""
import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "logic"
for p in (ROOT, HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import checks  # noqa: E402
from run_logic import summarise  # noqa: E402


def parse_args(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("LOGIC_LONG_OUT") or str(ROOT / "build" / "logic_long"))
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cases", default=",".join(checks.LONG_CASES))
    ap.add_argument("--one", help=argparse.SUPPRESS)      # a child: run this case in --out/CASE
    args = ap.parse_args(argv)
    cases = [c for c in args.cases.split(",") if c]
    bad = [c for c in cases if c not in checks.LONG_CASES]
    if bad or not cases:
        ap.error(f"--cases: {bad or 'none'}; the cases are {', '.join(checks.LONG_CASES)}")
    if args.jobs < 1:
        ap.error("--jobs is at least 1")
    args.cases = cases
    return args


def run_one(case, out):
    """The child: one case in out/case against the build in out/sim_build; exit status 1 if it raised."""
    from cocotb_tools.runner import get_results, get_runner

    d = out / case
    d.mkdir(parents=True, exist_ok=True)
    results = d / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    results.touch()
    runner = get_runner("icarus")
    xml = runner.test(hdl_toplevel="giquart_logic", hdl_toplevel_lang="verilog", test_module=checks.LONG_MODULE,
                      testcase=case,
                      build_dir=out / "sim_build", test_dir=d, seed=1, extra_env={"LOGIC_RESULTS": str(results)},
                      results_xml="results.xml", log_file=d / "sim.log")
    tests, raised = get_results(xml)
    return 0 if tests == 1 and raised == 0 else 1


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--", "rtl", "bench/logic", "model"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if dirty else "")


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    out = Path(args.out).absolute()
    if args.one:
        return run_one(args.one, out)
    from cocotb_tools.runner import get_runner

    out.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    try:
        if not sources:
            raise RuntimeError("no rtl/*.sv")
        get_runner("icarus").build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "sim_build",
                                   build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                                   log_file=out / "build.log")
    except Exception as e:  # a build that fails fails the runs
        print(f"logic-long: the build failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    pending, running, done = list(args.cases), {}, {}
    while pending or running:
        while pending and len(running) < args.jobs:
            case = pending.pop(0)
            cmd = [sys.executable, str(Path(__file__).absolute()), "--out", str(out), "--one", case]
            with open(out / f"{case}.stdout", "w") as log:
                proc = subprocess.Popen(cmd, cwd=HERE, stdout=log, stderr=subprocess.STDOUT)
            running[proc.pid] = (case, proc, time.time())
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        case, proc, t0 = running.pop(pid)
        proc.returncode = os.waitstatus_to_exitcode(status)
        done[case] = dict(exit=proc.returncode, cpu_s=usage.ru_utime + usage.ru_stime, wall_s=time.time() - t0)
    lines, figures, failures = [], {}, 0
    if os.environ.get("LOGIC_LONG_WORDS") is not None:
        lines.append(f"# knob LOGIC_LONG_WORDS = {os.environ['LOGIC_LONG_WORDS']!r} is set: not the long runs' "
                     "own settings, so not their figures")
    for case in args.cases:
        expected = [(case, c) for c in checks.LONG_CASES[case]]
        path = out / case / "logic_results.jsonl"
        recorded = path.read_text().splitlines() if path.exists() else []
        misses, _, _, figs, report = summarise(recorded, expected)
        if done[case]["exit"] != 0:
            report.append(f"FAIL  {case}: its process exited with {done[case]['exit']} (see {case}.stdout)")
            misses += 1 if misses == 0 else 0
        failures += misses
        lines += report
        figures.update(figs)
        figures[f"cpu_s_{case}"] = round(done[case]["cpu_s"], 1)
        figures[f"wall_s_{case}"] = round(done[case]["wall_s"], 1)
    figures["cpu_s_total"] = round(sum(d["cpu_s"] for d in done.values()), 1)
    figures["wall_s"] = round(time.time() - t_start, 1)
    for name, value in sorted(figures.items()):
        if isinstance(value, (int, float)):
            lines.append(f"{name} = {value:g}")
    lines.append(f"commit = {commit()}")
    lines.append(f"jobs = {args.jobs}")
    lines.append(f"long_failures = {failures}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (out / "long.txt").write_text(text)
    (out / "long.json").write_text(json.dumps(dict(cases=args.cases, figures=figures, failures=failures,
                                                   commit=commit(), report=lines), indent=1) + "\n")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
