"""A longer sweep of the bring-up (make bringup-sweep): the firmware on the logic and the lane model over
noise seeds, start codes and frequency offsets, beyond the model bench's one seed at +-1000 ppm.

    .venv/bin/python bench/bringup/sweep.py --out DIR [--params P.json ...] [--seeds 1-6] [--start-codes 0,40]
        [--ppm 1000 --ppm -1000 --ppm 3500 --ppm -3500]

Builds the firmware once (make -s fw FW_OUT=DIR/fw), then for each params file, seed and start code runs
bench/bringup/bringup.py (all the ppm offsets in one call, two side by side) into DIR/NAME and reads what it
printed: each ppm's status (fw_status_TAG, 0 = GQ_OK), lock time (lock_time_TAG_us) and margins
(fw_margin_ui_TAG). A run whose firmware returns an error is recorded with its status, not dropped; a run
that prints no status for a ppm (a failed build or simulation) is recorded as such. Writes DIR/summary.json
and DIR/summary.md (a table a row per run and ppm, and the counts), prints the counts, and exits 1 when any
run failed, after writing them.
"""
import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
sys.path.insert(0, str(ROOT / "bench" / "bringup"))
from bringup import ppm_tag  # noqa: E402

STATUS_NAMES = {0: "GQ_OK", 1: "GQ_ERR_ARGUMENT", 2: "GQ_ERR_BAD_ID", 3: "GQ_ERR_BAD_STATUS",
                4: "GQ_ERR_STUCK_LANE", 5: "GQ_ERR_LOCK_TIMEOUT", 6: "GQ_ERR_NO_LOCK", 7: "GQ_ERR_LOCK_LOST",
                8: "GQ_ERR_NEVER_CLEAN", 9: "GQ_ERR_EDGE_LOW", 10: "GQ_ERR_EDGE_HIGH",
                11: "GQ_ERR_CENTRE_NOT_CLEAN", 12: "GQ_ERR_OFFSET_RANGE", 13: "GQ_ERR_MODE_NOT_IN_EFFECT",
                14: "GQ_ERR_CONFIG"}


def parse_figures(text):
    """{name: float} from 'name = number' lines; other lines are ignored, a name given twice is an error."""
    out = {}
    for line in text.splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*", line)
        if not m:
            continue
        name, value = m.groups()
        if name in out:
            raise ValueError(f"{name} printed twice")
        try:
            out[name] = float(value)
        except ValueError:
            raise ValueError(f"{name} = {value!r} is not a number") from None
    return out


def per_ppm(figures, ppms):
    """[{ppm, status, status_name, lock_time_us, margin_ui}] for each ppm from one run's figures; a ppm
    with no status line is 'no result'."""
    rows = []
    for ppm in ppms:
        tag = ppm_tag(ppm)
        status = figures.get(f"fw_status_{tag}")
        if status is None:
            rows.append({"ppm": ppm, "status": None, "status_name": "no result", "lock_time_us": None,
                         "margin_ui": None})
            continue
        status = int(status)
        rows.append({"ppm": ppm, "status": status, "status_name": STATUS_NAMES.get(status, f"status {status}"),
                     "lock_time_us": figures.get(f"lock_time_{tag}_us") if status == 0 else None,
                     "margin_ui": figures.get(f"fw_margin_ui_{tag}") if status == 0 else None})
    return rows


def counts(rows):
    """(runs, passed, the longest lock time of those passed or None, the smallest margin or None)."""
    ok = [r for r in rows if r["status"] == 0]
    times = [r["lock_time_us"] for r in ok if r["lock_time_us"] is not None]
    margins = [r["margin_ui"] for r in ok if r["margin_ui"] is not None]
    return len(rows), len(ok), (max(times) if times else None), (min(margins) if margins else None)


def seeds_arg(text):
    m = re.fullmatch(r"(\d+)-(\d+)", text)
    if m:
        lo, hi = int(m.group(1)), int(m.group(2))
        if lo > hi:
            raise argparse.ArgumentTypeError(f"seeds {text}: empty range")
        return list(range(lo, hi + 1))
    return [int(s) for s in text.split(",")]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", required=True)
    ap.add_argument("--params", action="append")
    ap.add_argument("--seeds", type=seeds_arg, default=list(range(1, 7)))
    ap.add_argument("--start-codes", default="0,40")
    ap.add_argument("--ppm", type=float, action="append")
    a = ap.parse_args(argv)
    params = a.params or [str(ROOT / "tests" / "cases" / "model_params_tt.json")]
    ppms = a.ppm or [1000.0, -1000.0, 3500.0, -3500.0]
    starts = [int(s) for s in a.start_codes.split(",")]
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    fw = out / "fw"
    build = subprocess.run(["make", "-s", "fw", f"FW_OUT={fw}"], cwd=ROOT, capture_output=True, text=True)
    if build.returncode != 0:
        print(f"sweep: the firmware did not build: {build.stderr.strip()}", file=sys.stderr)
        return 1
    lib = fw / "libgiquart_fw.so"
    rows = []
    for p in params:
        for seed in a.seeds:
            for start in starts:
                name = f"{Path(p).stem}_s{seed}_c{start}"
                cmd = [sys.executable, str(ROOT / "bench" / "bringup" / "bringup.py"), p, "--out", str(out / name),
                       "--seed", str(seed), "--start-code", str(start), "--fw-lib", str(lib)]
                for ppm in ppms:
                    cmd += ["--ppm", repr(ppm)]
                run = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
                (out / f"{name}.log").write_text(run.stdout + run.stderr)
                try:
                    figs = parse_figures(run.stdout)
                except ValueError as exc:
                    print(f"sweep: {name}: {exc}", file=sys.stderr)
                    figs = {}
                for r in per_ppm(figs, ppms):
                    rows.append({"run": name, "params": p, "seed": seed, "start_code": start, "exit": run.returncode,
                                 **r})
                    print(f"{name} {r['ppm']:+.0f} ppm: {r['status_name']}"
                          + (f", {r['lock_time_us']} us, {r['margin_ui']} UI" if r["status"] == 0 else ""))
    n, ok, worst_t, worst_m = counts(rows)
    (out / "summary.json").write_text(json.dumps({"ppms": ppms, "rows": rows}, indent=1) + "\n")
    lines = ["| run | ppm | status | reset to centred (us) | firmware margin (UI) |", "|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['run']} | {r['ppm']:+.0f} | {r['status_name']} | "
                     f"{'' if r['lock_time_us'] is None else r['lock_time_us']} | "
                     f"{'' if r['margin_ui'] is None else r['margin_ui']} |")
    lines.append("")
    lines.append(f"{ok} of {n} ppm runs returned GQ_OK; longest reset to centred {worst_t} us; smallest "
                 f"firmware margin {worst_m} UI.")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print(f"sweep_runs = {n}")
    print(f"sweep_ok = {ok}")
    if worst_t is not None:
        print(f"sweep_lock_time_max_us = {worst_t}")
        print(f"sweep_fw_margin_min_ui = {worst_m}")
    return 0 if ok == n else 1


if __name__ == "__main__":
    sys.exit(main())
