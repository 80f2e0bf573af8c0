"""The eye at the sampler inputs (sp - sn) from a lane run's raw file, folded over two UIs: a small PNG.

    python bench/plot_eye.py RAW OUT.png [--window T1 T2] [--label TEXT]
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import eye, rawfile  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("out")
    parser.add_argument("--window", type=float, nargs=2, default=(20e-9, 168e-9))
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--label", default="transistor lane (schematic blocks), tt")
    args = parser.parse_args(argv)
    names = ["v(xafe.sp)", "v(xafe.sn)"]
    t, vec = rawfile.read_raw(args.raw, names)
    v = vec[names[0]] - vec[names[1]]
    t1, t2 = args.window
    measured = eye.measure_eye(t, v, None, args.ui, window=(t1, t2))
    t0 = eye.boundary(eye.zero_crossings(t, v, window=(t1, t2)), args.ui)
    # resample on a uniform grid, then cut into two-UI traces that start half a UI before a boundary
    step = args.ui / 100
    grid = np.arange(t1, t2, step)
    wave = np.interp(grid, t, v)
    start = t0 - args.ui / 2 + np.ceil((t1 - t0) / args.ui) * args.ui
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for begin in np.arange(start, t2 - 2 * args.ui, args.ui):
        sel = (grid >= begin) & (grid < begin + 2 * args.ui)
        ax.plot((grid[sel] - begin) / args.ui, wave[sel] * 1e3, color="tab:blue", lw=0.4, alpha=0.35)
    bits = int(round((t2 - t1) / args.ui))
    ax.set_title(f"eye at the sampler inputs\n{args.label}\n{bits} UI folded; opening "
                 f"{measured.worst:.2f} UI (worst of 4 slots)", fontsize=9)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("sp - sn (mV)")
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(args.out)


if __name__ == "__main__":
    sys.exit(main())
