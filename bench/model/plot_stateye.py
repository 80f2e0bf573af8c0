"""Plot the model's statistical eye (BER contours) from a params file of the model bench.

    python bench/model/plot_stateye.py PARAMS.json OUT.png --label "model bench, slow" [--estimate ESTIMATE.json]

log10 BER of a sampler with no offset against its threshold and sampling instant (model.stateye.StatEye,
the corner's noise and random jitter, no loop dither), contours at 1e-3, 1e-6, 1e-9, 1e-12; the waveform
band of the enumerated patterns behind it. With --estimate (the same run's bench/model/estimate.py --out):
each data sampler's tracked sampling positions at +1000 and -1000 ppm (quantised code, rotator INL, the
loop's dither, supply-to-phase gain x droop) as a bar from the earliest to the latest with a mark at the
mean, the positions over which the error rate is averaged. The title names the run; rates are estimates.
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import params as mp  # noqa: E402
from model.stateye import LN10, StatEye, gaussian_convolve_log  # noqa: E402


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("out")
    ap.add_argument("--label", required=True)
    ap.add_argument("--estimate")
    a = ap.parse_args(argv)
    p = mp.load(a.params)
    eye = StatEye(p, tau_step=4e-12, tail_levels=11)
    sigma = float(np.hypot(p.fe_noise_v, p.sampler_noise_v))
    swing = float(np.max(np.abs(p.buf_out_v)))
    volts = np.linspace(-1.1 * swing, 1.1 * swing, 45)
    lbv = eye.log_ber_voltage_many(volts, sigma)
    grid = np.array([gaussian_convolve_log(lb, eye.dt, p.rj_rms_s) for lb in lbv]) / LN10
    t = (eye.tau - eye.tau_c) * 1e12
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    y0 = eye.waveforms(0.0)
    for i in range(0, y0.shape[0], 16):
        ax.plot(t, y0[i] * 1e3, color="0.8", lw=0.3)
    cs = ax.contour(t, volts * 1e3, grid, levels=[-12, -9, -6, -3], colors=["r", "m", "b", "g"], linewidths=1)
    ax.clabel(cs, fmt=lambda v: f"1e{v:.0f}", fontsize=7)
    note = "no loop dither"
    if a.estimate:
        import json
        with open(a.estimate) as f:
            est = json.load(f)
        if abs(est["tau_c_s"] - eye.tau_c) > 1e-13:
            raise SystemExit("plot_stateye: the estimate's eye centre is not this params file's")
        loop = "holdoff" if "holdoff" in est["loops"] else "spec"
        k = 0
        for run, colour in zip([r for r in est["runs"] if r["loop"] == loop], ("tab:orange", "tab:cyan")):
            for d in run["samplers"]:
                y = -40 - 12 * k
                lo, hi, mid = ((d[n] - eye.tau_c) * 1e12 for n in ("tau_min_s", "tau_max_s", "tau_mean_s"))
                ax.plot([lo, hi], [y, y], color=colour, lw=2, solid_capstyle="butt",
                        label=f"{run['ppm']:+.0f} ppm" if d["sampler"] == "D0" else None)
                ax.plot([mid], [y], "k|", ms=6)
                k += 1
        ax.legend(fontsize=7, loc="upper left", title="tracked D0..D3", title_fontsize=7)
        note = "bars: tracked positions, " + ("HOLDOFF mode" if loop == "holdoff" else "spec. loop")
    ax.set_xlabel("sampling instant from the eye's centre (ps)")
    ax.set_ylabel("threshold at the sampler inputs (mV)")
    ax.set_title(f"Statistical eye, {a.label}\nestimates: noise {1e3 * sigma:.2g} mV rms, random jitter "
                 f"{1e12 * p.rj_rms_s:.2g} ps rms\n{note}", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
