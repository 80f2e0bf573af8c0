"""The model bench's estimates at one corner: the loop tracking +-1000 ppm and the statistical eye.

    python bench/model/estimate.py PARAMS.json --loop-latency-words L [--words N] [--out estimate.json]

For each of +1000 and -1000 ppm, the loop (model.loop, the logic's latency L) tracks on the time-domain lane
model (model.lane, noise and the stated random jitter on, droop on) for N words after 200 words of settling;
the data samplers' positions (model.track) are averaged over the statistical eye (model.stateye) with each
sampler's own trip point, the noise and the random jitter:
- log10_ber: log10 of the lane's error rate, the mean of its four data samplers' (each decides a quarter of
  the bits), at the worse of +1000 and -1000 ppm (row tracking_ber);
- margin_ui: how far all positions of a data sampler can move, each way, before its error rate passes 1e-12,
  the smaller side, the worst sampler and the worse offset (the stretch row margin_1e12).
Both are estimates with the noise and jitter printed beside them. Prints every figure as 'name = number'.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.special import logsumexp

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import params as mp  # noqa: E402
from model.stateye import LN10, StatEye, bathtub, log_ber_positions, margins  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.track import DATA, track  # noqa: E402

PPMS = (1000.0, -1000.0)
TARGET = -12.0


def dither(codes, ppm):
    """The loop's code trajectory after settling (mod 64, a code a word): its drift and its dither.

    The unwrapped code's least-squares line gives the drift (codes a word; the data's drift is
    -ppm 1e-6 / (1 + ppm 1e-6) x 8 ns / 31.25 ps a word); the dither is the code less that line, its rms and
    its peak-to-peak (codes)."""
    u = np.unwrap(np.asarray(codes, float) * 2 * np.pi / 64) * 64 / (2 * np.pi)
    n = np.arange(len(u))
    slope, icpt = np.polyfit(n, u, 1)
    res = u - (slope * n + icpt)
    return {"drift_codes_per_word": float(slope),
            "drift_expected_codes_per_word": -ppm * 1e-6 / (1 + ppm * 1e-6) * 8e-9 / 31.25e-12,
            "dither_rms_codes": float(np.std(res)), "dither_pp_codes": float(np.ptp(res))}


def estimate(p, latency, words, seed=1):
    eye = StatEye(p)
    sigma = float(np.hypot(p.fe_noise_v, p.sampler_noise_v))
    ui = p.ui_s
    log_ber = dict(zip(DATA, eye.log_ber_many([p.offsets_v[j] for j in DATA], sigma, p.rj_rms_s)))
    out = {"sigma_v": sigma, "rj_rms_s": p.rj_rms_s, "tau_c_s": eye.tau_c, "tau_s": eye.tau.tolist(),
           "runs": []}
    for ppm in PPMS:
        tau, rec = track(p, ppm, latency, words, eye.tau_c, seed=seed)
        per = []
        # the shifts keep every position on the eye's grid
        lo, hi = eye.tau[0] - tau.min(), eye.tau[-1] - tau.max()
        if lo > 0 or hi < 0:
            raise ValueError("the tracked positions do not fit on the eye's grid")
        deltas = np.arange(np.ceil(lo / 1e-12), np.floor(hi / 1e-12) + 1) * 1e-12
        for i, j in enumerate(DATA):
            lb = log_ber_positions(log_ber[j], eye.tau, tau[i])
            bath = bathtub(log_ber[j], eye.tau, tau[i], deltas) / LN10
            left, right = margins(deltas, bath, TARGET)
            per.append({"sampler": f"D{i}", "log10_ber": lb / LN10, "left_s": left, "right_s": right,
                        "tau_mean_s": float(np.mean(tau[i])), "tau_min_s": float(np.min(tau[i])),
                        "tau_max_s": float(np.max(tau[i])), "bathtub_log10": bath.tolist()})
        lane_log = float(logsumexp([d["log10_ber"] * LN10 for d in per]) - np.log(len(per))) / LN10
        codes = np.array(rec["codes"])
        out["runs"].append({"ppm": ppm, "record": {k: v for k, v in rec.items() if k != "codes"},
                            "code_span": int(codes.max() - codes.min()), "samplers": per,
                            "log10_ber": lane_log, "deltas_s": deltas.tolist(),
                            **dither(codes[rec["settle_words"]:], ppm)})
    worst = max(out["runs"], key=lambda r: r["log10_ber"])
    out["log10_ber"] = worst["log10_ber"]
    out["margin_s"] = min(min(d["left_s"], d["right_s"]) for r in out["runs"] for d in r["samplers"])
    out["margin_ui"] = out["margin_s"] / ui
    out["tau_grid_s"] = [float(eye.tau[0]), float(eye.tau[-1])]
    out["log_ber_tau"] = {f"D{i}": (log_ber[j] / LN10).tolist() for i, j in enumerate(DATA)}
    # where the model puts the codes: E0 on the crossings, and E0's clock at code 0 against the crossings
    lane = LaneModel(p, noise=False, rj_rms_s=0.0, droop=False)
    out["edge_code"] = lane.edge_code()
    out["reference_code"] = lane.reference_codes()[0]
    out["e0_clock_after_crossing_code0_s"] = lane.phase_errors_s([0, 8, 16, 24])[0] - p.aperture_s
    return out


def report(out, words):
    print(f"log10_ber = {out['log10_ber']:.4g}")
    print(f"margin_ui = {out['margin_ui']:.4g}")
    print(f"margin_ps = {1e12 * out['margin_s']:.4g}")
    print("# the two figures above are estimates of the statistical model, assuming Gaussian noise of "
          f"{1e3 * out['sigma_v']:.3g} mV rms at the sampler inputs and Gaussian random jitter of "
          f"{1e12 * out['rj_rms_s']:.3g} ps rms on each sampling instant, random data")
    print(f"noise_rms_mv = {1e3 * out['sigma_v']:.4g}")
    print(f"rj_rms_ps = {1e12 * out['rj_rms_s']:.4g}")
    print(f"eye_centre_ps = {1e12 * out['tau_c_s']:.5g}")
    print(f"edge_code = {out['edge_code']:.4g}")
    print(f"reference_code = {out['reference_code']}")
    print(f"e0_clock_after_crossing_code0_ps = {1e12 * out['e0_clock_after_crossing_code0_s']:.4g}")
    for r in out["runs"]:
        tag = "p1000" if r["ppm"] > 0 else "m1000"
        rec = r["record"]
        print(f"track_{tag}_words = {rec['words']}")
        print(f"track_{tag}_bits = {8 * rec['words'] * 2}")
        print(f"track_{tag}_log10_ber = {r['log10_ber']:.4g}")
        print(f"track_{tag}_steps_up = {rec['steps_up']}")
        print(f"track_{tag}_steps_down = {rec['steps_down']}")
        print(f"track_{tag}_code_span = {r['code_span']}")
        print(f"track_{tag}_drift_codes_per_word = {r['drift_codes_per_word']:.4g}")
        print(f"track_{tag}_drift_expected_codes_per_word = {r['drift_expected_codes_per_word']:.4g}")
        print(f"track_{tag}_dither_rms_codes = {r['dither_rms_codes']:.4g}")
        print(f"track_{tag}_dither_pp_codes = {r['dither_pp_codes']:.4g}")
        for d in r["samplers"]:
            s = d["sampler"].lower()
            print(f"track_{tag}_{s}_log10_ber = {d['log10_ber']:.4g}")
            print(f"track_{tag}_{s}_left_ps = {1e12 * d['left_s']:.4g}")
            print(f"track_{tag}_{s}_right_ps = {1e12 * d['right_s']:.4g}")
            print(f"track_{tag}_{s}_spread_ps = {1e12 * (d['tau_max_s'] - d['tau_min_s']):.4g}")
            print(f"track_{tag}_{s}_from_centre_ps = {1e12 * (d['tau_mean_s'] - out['tau_c_s']):.4g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--loop-latency-words", type=int, required=True)
    ap.add_argument("--words", type=int, default=4000)
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        p = mp.load(a.params)
        out = estimate(p, a.loop_latency_words, a.words)
    except (mp.ParamsError, ValueError) as e:
        print(f"estimate: {e}", file=sys.stderr)
        return 1
    report(out, a.words)
    if a.out:
        Path(a.out).write_text(json.dumps(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
