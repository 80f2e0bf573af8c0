"""Plot the jitter tolerance of each data-rate mode from a sweep of bench/model/jtol.py (its jtol.json).

    python bench/model/plot_jtol.py JTOL.json OUT.png --label "model, slow, PARAMS, build/jtol"

Log-log, UI pp (of each mode's UI) against the jitter's frequency: each mode's tolerance (solid, markers; a hollow
marker where the eye's neighbours moved with the jitter), the slew line (slew_ppm - 1000) / (pi f UI) of each
mode dashed, and the extra searches of the other eye at 10 and 50 MHz as crosses. No standard's mask is drawn.
The title names the generator and the run; the figures are the model's statistical estimates.
"""
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLOURS = {"qr": "tab:blue", "hr": "tab:orange", "fr": "tab:green"}
NAMES = {"qr": "QR 2 Gb/s", "hr": "HR 1 Gb/s", "fr": "FR 500 Mb/s"}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("jtol")
    ap.add_argument("out")
    ap.add_argument("--label", required=True, help="the run, for the title")
    a = ap.parse_args(argv)
    try:
        with open(a.jtol) as f:
            data = json.load(f)
        results = data["results"]
        if not isinstance(results, list) or not results:
            raise ValueError("no results")
    except (OSError, ValueError, KeyError, TypeError) as e:
        print(f"plot_jtol: {a.jtol}: {e}", file=sys.stderr)
        return 1
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    modes_seen = [m for m in ("qr", "hr", "fr") if any(r["mode"] == m for r in results)]
    for m in modes_seen:
        rs = sorted((r for r in results if r["mode"] == m and r["role"] == "sweep"), key=lambda r: r["freq_hz"])
        if not rs:
            continue
        f = np.array([r["freq_hz"] for r in rs]) / 1e6
        tol = np.array([np.nan if r["tolerance_ui_pp"] is None else r["tolerance_ui_pp"] for r in rs])
        c = COLOURS[m]
        ax.plot(f, tol, "-", color=c, lw=1.4, label=f"{NAMES[m]} (slew {rs[0]['slew_ppm']:.0f} ppm)")
        for fi, ti, r in zip(f, tol, rs):
            ax.plot(fi, ti, "o", color=c, ms=5, mfc="white" if r["neighbours"] else c)
        ff = np.geomspace(f.min() * 0.8, f.max() * 1.25, 50)
        ax.plot(ff, rs[0]["expected_ui_pp"] * rs[0]["freq_hz"] / (ff * 1e6), "--", color=c, lw=0.9)
        for r in results:
            if r["mode"] == m and r["role"] == "compare" and r["tolerance_ui_pp"] is not None:
                ax.plot(r["freq_hz"] / 1e6, r["tolerance_ui_pp"], "x", color=c, ms=6)
    tols = [r["tolerance_ui_pp"] for r in results if r["tolerance_ui_pp"] is not None]
    if tols:
        ax.set_ylim(0.5 * min(tols), 2 * max(tols))
    ax.set_xscale("log")
    ax.set_yscale("log")
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerated jitter at 1e-12 (UI pp of the mode)")
    ax.grid(True, which="both", lw=0.3)
    ax.plot([], [], "k--", lw=0.9, label="slew line (slew - 1000 ppm) / (pi f UI)")
    ax.plot([], [], "ko", mfc="white", ms=5, label="eye's neighbours moved by the jitter")
    ax.plot([], [], "kx", ms=6, label="the other eye (10, 50 MHz)")
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(f"Jitter tolerance, model estimate, +-1000 ppm, spec loop\n{a.label} (bench/model/plot_jtol.py)",
                 fontsize=8)
    fig.tight_layout()
    fig.savefig(a.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
