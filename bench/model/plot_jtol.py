"""Plot the jitter tolerance of both loops in each data-rate mode from sweeps of bench/model/jtol.py (their
jtol.json files, merged: one sweep, or the pieces of one, e.g. QR in one run and HR and FR in another).

    python bench/model/plot_jtol.py JTOL.json [JTOL.json ...] OUT.png --label "model, slow, PARAMS, RUN"

One panel a mode (QR, HR, FR), log-log, UI pp of the mode's UI against the jitter's frequency: each loop's
curve through the passing ends of its brackets (the tracking mode that ships solid, the specification's loop
dashed), each point's bracket as a bar from its passing to its failing end, a hollow marker where the eye's
neighbours moved with the jitter, a red ring where a fail lay below the passing end (an inverted bracket), a
hollow triangle at the smallest failing amplitude where none passed, and the specification's loop's slew line (slew_ppm - 1000) / (pi f UI) dotted. No standard's mask is drawn. The
title names the generator and the run (the label); the figures are the model's statistical estimates. A
missing or garbled file, results of different params files, or one search twice exit 1.
"""
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import FuncFormatter  # noqa: E402

MODES = ("qr", "hr", "fr")
NAMES = {"qr": "QR 2 Gb/s (UI 500 ps)", "hr": "HR 1 Gb/s (UI 1 ns)", "fr": "FR 500 Mb/s (UI 2 ns)"}
LOOPS = {"ship": ("tracking mode (HOLDOFF 1, ships)", "tab:blue", "-", "o"),
         "spec": ("specification's loop (HOLDOFF 0)", "tab:orange", "--", "s")}


def load(paths):
    """The sweep results of every file, merged; raises ValueError on a garbled file, files of different params
    or a search (loop, mode, frequency, role) found twice."""
    results, params = [], set()
    for path in paths:
        try:
            with open(path) as f:
                data = json.load(f)
            rs = data["results"]
            params.add(data["params"])
        except (OSError, ValueError, KeyError, TypeError) as e:
            raise ValueError(f"{path}: {e}") from None
        if not isinstance(rs, list) or not rs:
            raise ValueError(f"{path}: no results")
        for r in rs:
            if not isinstance(r, dict) or any(k not in r for k in ("loop", "mode", "freq_hz", "role", "pass_ui_pp",
                                                                   "fail_ui_pp", "neighbours")):
                raise ValueError(f"{path}: a result without its loop, mode, frequency, role or bracket")
        results += rs
    if len(params) != 1:
        raise ValueError(f"the sweeps are of different params files: {sorted(params)}")
    keys = [(r["loop"], r["mode"], r["freq_hz"], r["role"]) for r in results]
    if len(set(keys)) != len(keys):
        raise ValueError("a search is in more than one file")
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("files", nargs="+", help="jtol.json files, then the PNG to write")
    ap.add_argument("--label", required=True, help="the run and its params file, for the title")
    a = ap.parse_args(argv)
    if len(a.files) < 2:
        print("plot_jtol: give at least one jtol.json and the PNG to write", file=sys.stderr)
        return 1
    *paths, out = a.files
    try:
        results = load(paths)
    except ValueError as e:
        print(f"plot_jtol: {e}", file=sys.stderr)
        return 1
    fig, axes = plt.subplots(1, 3, figsize=(10.5, 4.4), dpi=80, sharex=True)
    for ax, m in zip(axes, MODES):
        ax.set_title(NAMES[m], fontsize=8)
        slew = None
        for lp, (name, c, ls, mk) in LOOPS.items():
            rs = sorted((r for r in results if r["mode"] == m and r["loop"] == lp and r["role"] == "sweep"),
                        key=lambda r: r["freq_hz"])
            if not rs:
                continue
            slew = slew or rs[0]
            f = np.array([r["freq_hz"] for r in rs]) / 1e6
            p = np.array([np.nan if r["pass_ui_pp"] is None else r["pass_ui_pp"] for r in rs])
            ax.plot(f, p, ls, color=c, lw=1.3, label=name)
            for fi, r in zip(f, rs):
                lo, hi = r["pass_ui_pp"], r["fail_ui_pp"]
                if lo is not None:
                    ax.plot(fi, lo, mk, color=c, ms=4, mfc="white" if r["neighbours"] else c)
                    if r.get("inverted"):
                        ax.plot(fi, lo, "o", color="red", ms=9, mfc="none", mew=1.0)
                if lo is not None and hi is not None:
                    ax.plot([fi, fi], sorted([lo, hi]), "-", color=c, lw=2.5, alpha=0.5)
                if lo is None and hi is not None:
                    ax.plot(fi, hi, "v", color=c, ms=7, mfc="white")     # nothing passed down to here
        if slew is not None:
            fmin = min(r["freq_hz"] for r in results) / 1e6
            fmax = max(r["freq_hz"] for r in results) / 1e6
            ff = np.geomspace(fmin * 0.8, fmax * 1.25, 50)
            ax.plot(ff, slew["expected_ui_pp"] * slew["freq_hz"] / (ff * 1e6), ":", color="grey", lw=1.0,
                    label="slew line of the spec. loop")
        ax.set_xscale("log")
        ax.set_yscale("log")
        ax.set_xlabel("jitter frequency (MHz)", fontsize=8)
        ax.grid(True, which="both", lw=0.3)
        ax.tick_params(labelsize=7)
        tols = [v for r in results if r["mode"] == m for v in (r["pass_ui_pp"], r["fail_ui_pp"]) if v]
        if tols:
            ax.set_ylim(0.6 * min(tols), 1.6 * max(tols))
        plain = FuncFormatter(lambda v, _: f"{v:g}")
        ax.yaxis.set_major_formatter(plain)
        ax.yaxis.set_minor_formatter(FuncFormatter(lambda v, _: f"{v:g}" if f"{v:.0e}"[0] in "25" else ""))
        ax.xaxis.set_major_formatter(plain)
    axes[0].set_ylabel("tolerated jitter at 1e-12 (UI pp of the mode)", fontsize=8)
    axes[0].plot([], [], "ko", mfc="white", ms=4, label="eye's neighbours moved")
    axes[0].plot([], [], "o", color="red", ms=8, mfc="none", label="a fail below the pass (inverted bracket)")
    axes[0].plot([], [], "-", color="grey", lw=2.5, alpha=0.5, label="bracket: pass to fail")
    axes[0].plot([], [], "kv", mfc="white", ms=6, label="no pass: the smallest fail")
    handles, labels = axes[0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=4, frameon=False)
    fig.suptitle(f"Jitter tolerance, model estimate, +-1000 ppm, both loops (bench/model/plot_jtol.py)\n{a.label}",
                 fontsize=8)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    fig.savefig(out, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
