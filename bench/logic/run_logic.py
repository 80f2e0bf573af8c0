"""Bench `logic`: builds giquart_logic (rtl/*.sv) in Icarus and runs the cocotb cases of test_logic.py
around the lane model (cocotb_tools.runner), then prints the figures as `name = number`:

    failures = N             checks of bench/logic/checks.py not recorded as passed (a case that crashed
                             or never ran counts all its checks)
    stuck_lane_error = 0/1   STUCK_ERR read back in the stuck-lane case (0 if that case did not record it)
    listed_misses = N        checks of checks.LISTED_MISSES that did not pass (kept in, not counted in failures)

and, for the record, each lock time and tracking rate. It works in $SIGNOFF_DIR (else build/logic/bench).
It exits non-zero when the build or the simulation fails or a case raises (a case whose checks fail does not
raise: they count in `failures`), after printing what it has.
"""
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "logic"
for p in (ROOT, HERE):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import checks  # noqa: E402


def summarise(lines, expected, listed=()):
    """(failures, listed misses, stuck flag, figures, report lines) from the recorded JSON lines and the expected
    checks. A check in `listed` (a listed miss) is run and reported but counted in the listed misses, not in
    the failures, whether it passes or not."""
    passed, failed, figures = set(), [], {}
    for n, line in enumerate(lines, 1):
        try:
            item = json.loads(line)
        except json.JSONDecodeError:
            raise ValueError(f"results line {n} is not JSON: {line[:80]!r}") from None
        if "check" in item:
            key = (item["case"], item["check"])
            if key not in expected:
                failed.append((key, "not a listed check"))
            elif item["ok"]:
                passed.add(key)
            else:
                failed.append((key, item["figures"]))
        elif "figure" in item:
            figures[item["figure"]] = item["value"]
        else:
            raise ValueError(f"results line {n} is neither a check nor a figure")
    report, misses, listed_misses = [], 0, 0
    for key in expected:
        ok = key in passed and not any(k == key for k, _ in failed)
        why = [f for k, f in failed if k == key]
        if key in listed:
            listed_misses += not ok
            report.append(f"{'pass' if ok else 'MISS'}  {key[0]}/{key[1]}  (listed miss) {'' if ok else why[0] if why else 'not run'}")
        elif ok:
            report.append(f"pass  {key[0]}/{key[1]}")
        else:
            misses += 1
            report.append(f"FAIL  {key[0]}/{key[1]}  {why[0] if why else 'not run'}")
    misses += sum(1 for _, why in failed if why == "not a listed check")
    stuck = figures.get("stuck_lane_error", 0)
    if stuck not in (0, 1):
        raise ValueError(f"stuck_lane_error must be 0 or 1, not {stuck!r}")
    return misses, listed_misses, stuck, figures, report


def main():
    from cocotb_tools.runner import get_results, get_runner

    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "bench").absolute()
    out.mkdir(parents=True, exist_ok=True)
    results = out / "logic_results.jsonl"
    results.unlink(missing_ok=True)
    results.touch()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    code = 0
    try:
        if not sources:
            raise RuntimeError("no rtl/*.sv")
        runner = get_runner("icarus")
        runner.build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "sim_build",
                     build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
        os.environ["LOGIC_RESULTS"] = str(results)
        xml = runner.test(hdl_toplevel="giquart_logic", test_module=checks.TEST_MODULES, build_dir=out / "sim_build",
                          test_dir=out, seed=1, extra_env={"LOGIC_RESULTS": str(results)}, results_xml="results.xml")
        tests, raised = get_results(xml)
        if raised or tests != len(checks.CASES):
            print(f"logic bench: {raised} of {tests} cases raised; {len(checks.CASES)} expected", file=sys.stderr)
            code = 1
    except SystemExit as e:
        code = e.code if isinstance(e.code, int) and e.code else 1
    except Exception as e:  # a build or run that fails still prints its figures, then fails
        print(f"logic bench: {type(e).__name__}: {e}", file=sys.stderr)
        code = 1
    misses, listed_misses, stuck, figures, report = summarise(results.read_text().splitlines(), checks.expected(),
                                                              checks.LISTED_MISSES)
    print("\n".join(report))
    for name, value in sorted(figures.items()):
        if name != "stuck_lane_error" and isinstance(value, (int, float)):
            print(f"{name} = {value:g}")
    print(f"failures = {misses}")
    print(f"listed_misses = {listed_misses}")
    print(f"stuck_lane_error = {stuck}")
    return code


if __name__ == "__main__":
    sys.exit(main())
