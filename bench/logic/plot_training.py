"""Plot docs/plots/training_trace.png: the edge code against time, from reset to tracking at +1000 ppm, from
the logic bench (giquart_logic's RTL in Icarus, closed around the lane model): the trace that the bench's case
track_p1000 writes beside its results (run `make logic` first: `signoff sim signoff/giquart.toml logic --out
build/logic/sim`, whose run folder is build/logic/sim/spec/logic/tt).

    .venv/bin/python bench/logic/plot_training.py [TRACE.json] [OUT.png]
"""
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_TRACE = ROOT / "build" / "logic" / "sim" / "spec" / "logic" / "tt" / "trace_track_p1000.json"
DEFAULT_OUT = ROOT / "docs" / "plots" / "training_trace.png"
STATES = {0: "start", 1: "acquire", 2: "track", 3: "error"}


def load(path):
    data = json.loads(Path(path).read_text())
    for key in ("case", "ppm", "seed", "params", "columns", "points", "window_us"):
        if key not in data:
            raise ValueError(f"{path}: no {key!r}")
    if data["columns"] != ["t_us", "code", "state", "crossing_code"] or len(data["points"]) < 2:
        raise ValueError(f"{path}: unexpected columns or too few points")
    return data


def main(argv):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    trace = Path(argv[1]) if len(argv) > 1 else DEFAULT_TRACE
    out = Path(argv[2]) if len(argv) > 2 else DEFAULT_OUT
    # the run that made the trace, for the title (a run's name, never a machine path)
    run = argv[3] if len(argv) > 3 else None
    data = load(trace)
    t = [p[0] for p in data["points"]]
    code = [p[1] for p in data["points"]]
    ref = [(p[0], p[3]) for p in data["points"] if p[3] is not None]
    lock = next((p[0] for p in data["points"] if p[2] == 2), None)
    fig, (ax, zoom) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=100)
    zoom_end = (lock if lock is not None else t[-1]) + 1.0
    for axis, last in ((ax, t[-1]), (zoom, zoom_end)):
        r = [x for x in ref if x[0] <= last]
        n = sum(1 for x in t if x <= last)
        axis.plot([x[0] for x in r], [x[1] for x in r], color="0.6", lw=2.5, label="nearest data crossing (model)")
        axis.step(t[:n], code[:n], where="post", color="C0", lw=0.8, label="ROT0 edge code (RTL)")
        if lock is not None:
            axis.axvline(lock, color="C2", ls="--", lw=0.8, label=f"LOCKED at {lock:.2f} us")
        axis.set_ylabel("edge code (31.25 ps)")
        axis.grid(alpha=0.3)
    ax.axvspan(*data["window_us"], color="C1", alpha=0.08, label="tracking window checked")
    ax.legend(fontsize=7, loc="best")
    zoom.set_xlabel("time from the first clk250 edge (us)")
    zoom.set_title("from reset: acquisition and lock", fontsize=8)
    where = f"{run}, " if run else ""
    ax.set_title(f"bench logic, case {data['case']}: RTL on the lane model,\n"
                 f"{where}{data['params']}, {data['ppm']:+.0f} ppm, seed {data['seed']}", fontsize=9)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
