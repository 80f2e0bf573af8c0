"""Plot the model's bathtubs from the model bench's estimate (bench/model/estimate.py --out).

    python bench/model/plot_bathtub.py ESTIMATE.json OUT.png --label "model bench, slow" [--loop holdoff]

Each data sampler's error rate against a shift of all its tracked positions (model.stateye.bathtub), at +1000
and -1000 ppm, for one of the logic's loops (--loop: "holdoff", the tracking mode, the default where the
estimate has it; "spec", the specification's loop); the 1e-12 line. The figure's title names the run and the
loop; rates are the model's estimates.
"""
import argparse
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("estimate")
    ap.add_argument("out")
    ap.add_argument("--label", required=True, help="the run, for the title")
    ap.add_argument("--loop", choices=("holdoff", "spec"), default=None)
    a = ap.parse_args(argv)
    with open(a.estimate) as f:
        est = json.load(f)
    loop = a.loop or ("holdoff" if "holdoff" in est["loops"] else "spec")
    runs = [r for r in est["runs"] if r["loop"] == loop]
    if not runs:
        raise SystemExit(f"plot_bathtub: the estimate has no runs of the loop {loop!r}")
    name = {"holdoff": "the tracking mode (LOOP_CFG.HOLDOFF)", "spec": "the specification's loop"}[loop]
    fig, ax = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    for run, style in zip(runs, ("-", "--")):
        d = np.array(run["deltas_s"]) * 1e12
        for s in run["samplers"]:
            b = np.maximum(np.array(s["bathtub_log10"]), -40)
            ax.plot(d, b, style, lw=1, label=f"{s['sampler']} {run['ppm']:+.0f} ppm, offset {run['offset']}")
    ax.axhline(-12, color="k", lw=0.8)
    ax.set_ylim(-40, 0)
    ax.set_xlabel("shift of the tracked sampling positions (ps)")
    ax.set_ylabel("log10 BER (estimate)")
    ax.set_title(f"Bathtub, {a.label}\n{name}\nestimates: noise {1e3 * est['sigma_v']:.2g} mV rms, "
                 f"random jitter {1e12 * est['rj_rms_s']:.2g} ps rms, random data", fontsize=9)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
