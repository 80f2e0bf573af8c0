"""Plot SDD21 of the bench channel: `route` alone and `channel` (route with 200 fF pads at each end).

Runs ngspice .ac the same way as tests/test_channel.py (bench/channel_ac.py) in a temporary folder and writes
docs/plots/channel_loss.png (or the path given). Usage: python bench/plot_channel.py [OUT.png [RUN]]; RUN names
the run that made the curves in the title (say, the commit whose bench/parts/channel.sp this script ran).
"""

import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_ac as ca  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    out = argv[0] if argv else os.path.join(ROOT, "docs", "plots", "channel_loss.png")
    run = argv[1] if len(argv) > 1 else "bench/plot_channel.py"
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = {}
    with tempfile.TemporaryDirectory() as tmp:
        for part in ("route", "channel"):
            f, s = ca.sdd21(part, tmp, fstart=10e6, fstop=10e9, points=1000)
            curves[part] = (f, ca.db(s), float(ca.db(ca.at(f, s, 1e9))))
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    labels = {"route": "route alone", "channel": "channel (route + 200 fF pads each end)"}
    for part, (f, d, d1) in curves.items():
        ax.semilogx(f, d, label=f"{labels[part]}: {d1:.2f} dB at 1 GHz")
    ax.axvline(1e9, color="grey", lw=0.8, ls="--")
    ax.plot([1e9, 1e9], [curves["route"][2], curves["channel"][2]], "ko", ms=3)
    ax.set_xlim(10e6, 10e9)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("SDD21 (dB), 50 ohm per side")
    ax.set_title("giquart bench channel: the project's own 4 cm RLGC model (not a standard's channel)\n"
                 f"ngspice .ac, {run}", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    fig.savefig(out)
    plt.close(fig)
    for part, (_, _, d1) in curves.items():
        print(f"{part}: SDD21 at 1 GHz = {d1:.3f} dB")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
