"""The model bench's estimates at one corner: the loop tracking +-1000 ppm and the statistical eye, for both
of the logic's loops.

    python bench/model/estimate.py PARAMS.json --loop-latency-words L [--words N (4000)]
        [--fw-offset p1000:O1 --fw-offset m1000:O2] [--out estimate.json]

The two loops (model.loop.Loop, the logic's latency L): the specification's loop ("spec", LOOP_CFG.HOLDOFF =
0, the logic's reset state) and the tracking mode ("holdoff", LOOP_CFG.HOLDOFF = 1, which the firmware sets
after lock: no second step the same way for two words after a step, while the net step rate of the last 256
words stays below 1,099 ppm). For each loop and each of +1000 and -1000 ppm the loop tracks on the
time-domain lane model (model.lane, noise and the stated random jitter on, droop on) for N words after its
settling (200 words; 320 for the mode, whose rate gate needs 256 words of tracking first), at the data offset
that the firmware centred on at that ppm (--fw-offset TAG:OFFSET, TAG p1000 or m1000, from the bring-up's
fw_centre_offset_TAG);
the data samplers' positions (model.track) are averaged over the statistical eye (model.stateye) with each
sampler's own trip point, the noise and the random jitter (its Gaussian uncut over the eye's grid).

Figures (which loop gives which row):
- log10_ber: the specification's loop (row tracking_ber): log10 of the lane's error rate, the mean of its four
  data samplers' (each decides a quarter of the bits), at the worse of +1000 and -1000 ppm. Printed floored at
  LOG10_FLOOR (-30): the model's Gaussian tails say nothing of a rate below 1e-30, so -30 means "below
  1e-30"; log10_ber_holdoff is the mode's, floored alike;
- margin_ui: the tracking mode (the stretch row margin_1e12): how far all positions of a data sampler can
  move, each way, before its error rate passes 1e-12, the smaller side, the worst sampler and the worse ppm;
  margin_ui_spec is the same for the specification's loop;
- eye_centre_ps: the centre of the eye's opening at 1e-12 (one sampling position, no loop, noise and random
  jitter on), the mean of the four data samplers' (eye_centre_dN_ps), in the frame of the decided bit's
  start at the transmitter; eye_crossing_centre_ps is the step response's crossing plus UI/2 (the eye's grid
  centre).
Without --fw-offset (a firmware that gave no centre) only the specification's loop runs, at offset 0: it
prints log10_ber and margin_ui_spec and no margin_ui (that row is taken at the firmware's offset). Both
margins and rates are estimates with the noise and jitter printed beside them. Prints every figure as
'name = number'; a bad argument, params file or run exits 1 with a message.
"""
import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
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
LOG10_FLOOR = -30.0       # printed rates are floored here: "below 1e-30"
LOOPS = ("spec", "holdoff")
SETTLE_WORDS = {"spec": 200, "holdoff": 320}
# words tracked after settling, each loop and ppm: 4,000 (32 us, 64,000 bits). Not fewer: on the tt case
# params (tests/cases/model_params_tt.json, offsets -1 / +2, 2026-12-20, build/h6/est_tt_v2_w2000 and _w4000)
# 2,000 words gave the same worst margins (margin_ui 0.2337 against 0.2344, margin_ui_spec 0.0967 against
# 0.0974) and rates (floored), but single samplers' sides up to 6.4 ps wider (fewer words meet fewer of the
# loop's extremes), for 89 against 147 CPU s of the whole estimate.
WORDS = 4000
PREFIX = {"spec": "track", "holdoff": "hold"}   # the printed per-run figures' prefix


def ppm_tag(ppm):
    return ("p" if ppm > 0 else "m") + f"{abs(ppm):.0f}"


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


def opening(log10_ber, tau, near, target=TARGET):
    """(left, right): the ends of the interval of tau around `near` where log10 BER <= target (one sampling
    position), by linear interpolation. Raises ValueError where BER at `near`'s grid point is above target or
    the interval reaches the grid's end."""
    b = np.asarray(log10_ber, float)
    i0 = int(np.argmin(np.abs(np.asarray(tau) - near)))
    if b[i0] > target:
        raise ValueError(f"the eye is closed at 1e{target:.0f} at {1e12 * near:.1f} ps")
    i = i0
    while i > 0 and b[i - 1] <= target:
        i -= 1
    j = i0
    while j < len(b) - 1 and b[j + 1] <= target:
        j += 1
    if i == 0 or j == len(b) - 1:
        raise ValueError("the eye's opening reaches the end of its grid")
    left = tau[i - 1] + (target - b[i - 1]) * (tau[i] - tau[i - 1]) / (b[i] - b[i - 1])
    right = tau[j] + (target - b[j]) * (tau[j + 1] - tau[j]) / (b[j + 1] - b[j])
    return float(left), float(right)


def floored(log10_value):
    return max(float(log10_value), LOG10_FLOOR)


def one_run(p, eye, log_ber, loop, ppm, offset, latency, words, seed):
    tau, rec = track(p, ppm, latency, words, eye.tau_c, settle_words=SETTLE_WORDS[loop], seed=seed,
                     offset=offset, holdoff=(loop == "holdoff"))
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
    return {"loop": loop, "ppm": ppm, "offset": offset, "record": {k: v for k, v in rec.items() if k != "codes"},
            "code_span": int(codes.max() - codes.min()), "samplers": per, "log10_ber": lane_log,
            "margin_s": min(min(d["left_s"], d["right_s"]) for d in per), "deltas_s": deltas.tolist(),
            **dither(codes[rec["settle_words"]:], ppm)}


def estimate(p, latency, words, fw_offsets=None, seed=1, jobs=1):
    """Every figure as a dict. fw_offsets: {ppm: offset} for +1000 and -1000 ppm (the firmware's centres), or
    None: then the specification's loop alone at offset 0. jobs: the loop runs (each loop and ppm, each its own
    fixed seed's noise) go side by side in that many processes; their results do not depend on it."""
    eye = StatEye(p)
    sigma = float(np.hypot(p.fe_noise_v, p.sampler_noise_v))
    ui = p.ui_s
    log_ber = dict(zip(DATA, eye.log_ber_many([p.offsets_v[j] for j in DATA], sigma, p.rj_rms_s)))
    out = {"sigma_v": sigma, "rj_rms_s": p.rj_rms_s, "tau_c_s": eye.tau_c, "tau_s": eye.tau.tolist(),
           "log10_floor": LOG10_FLOOR, "fw_offsets": None, "runs": [], "loops": {},
           "apertures_per_sampler": len(set(p.apertures_s)) > 1}
    # the eye's opening at 1e-12 at one position, each data sampler
    out["openings_s"] = {}
    for i, j in enumerate(DATA):
        out["openings_s"][f"D{i}"] = opening(log_ber[j] / LN10, eye.tau, eye.tau_c)
    out["eye_centre_s"] = float(np.mean([0.5 * (a + b) for a, b in out["openings_s"].values()]))
    if fw_offsets is None:
        loops, offsets = ("spec",), {ppm: 0 for ppm in PPMS}
    else:
        if set(fw_offsets) != set(PPMS):
            raise ValueError(f"the firmware's offsets are needed at {PPMS} ppm, got {sorted(fw_offsets)}")
        loops, offsets = LOOPS, dict(fw_offsets)
        out["fw_offsets"] = {ppm_tag(k): v for k, v in offsets.items()}
    tasks = [(loop, ppm) for loop in loops for ppm in PPMS]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(tasks))) as pool:
            futures = [pool.submit(one_run, p, eye, log_ber, loop, ppm, offsets[ppm], latency, words, seed)
                       for loop, ppm in tasks]
            done = [f.result() for f in futures]
    else:
        done = [one_run(p, eye, log_ber, loop, ppm, offsets[ppm], latency, words, seed) for loop, ppm in tasks]
    for loop in loops:
        runs = [r for (l, _), r in zip(tasks, done) if l == loop]
        out["runs"] += runs
        worst = max(runs, key=lambda r: r["log10_ber"])
        m = min(r["margin_s"] for r in runs)
        out["loops"][loop] = {"log10_ber": worst["log10_ber"], "log10_ber_worst_ppm": worst["ppm"],
                              "margin_s": m, "margin_ui": m / ui}
    out["log10_ber"] = out["loops"]["spec"]["log10_ber"]
    out["tau_grid_s"] = [float(eye.tau[0]), float(eye.tau[-1])]
    out["log_ber_tau"] = {f"D{i}": (log_ber[j] / LN10).tolist() for i, j in enumerate(DATA)}
    # where the model puts the codes: E0 on the crossings, and E0's clock at code 0 against the crossings
    lane = LaneModel(p, noise=False, rj_rms_s=0.0, droop=False)
    out["edge_code"] = lane.edge_code()
    out["reference_code"] = lane.reference_codes()[0]
    out["e0_clock_after_crossing_code0_s"] = lane.phase_errors_s([0, 8, 16, 24])[0] - p.apertures_s[0]
    return out


def report(out):
    loops = out["loops"]
    spec = loops["spec"]
    print(f"log10_ber = {floored(spec['log10_ber']):.4g}")
    print(f"# log10_ber: the specification's loop (LOOP_CFG.HOLDOFF = 0), row tracking_ber; printed floored at "
          f"{LOG10_FLOOR:.0f}: {'below 1e-30' if spec['log10_ber'] < LOG10_FLOOR else 'above the floor'} "
          "(the model's Gaussian tails say nothing of rates further down)")
    print(f"log10_ber_floor = {LOG10_FLOOR:.4g}")
    if "holdoff" in loops:
        h = loops["holdoff"]
        print(f"margin_ui = {h['margin_ui']:.4g}")
        print(f"margin_ps = {1e12 * h['margin_s']:.4g}")
        print("# margin_ui: the tracking mode (LOOP_CFG.HOLDOFF = 1, which the firmware sets after lock), the stretch "
              "row margin_1e12; margin_ui_spec: the specification's loop; both at the firmware's centred offsets")
        print(f"log10_ber_holdoff = {floored(h['log10_ber']):.4g}")
        for tag, o in out["fw_offsets"].items():
            print(f"margin_offset_{tag} = {o}")
    else:
        print("# margin_ui: no figure: the firmware gave no centred offset, so only the specification's loop ran, "
              "at offset 0")
        print("margin_offset_p1000 = 0")
        print("margin_offset_m1000 = 0")
    print(f"margin_ui_spec = {spec['margin_ui']:.4g}")
    print(f"margin_ps_spec = {1e12 * spec['margin_s']:.4g}")
    print("# the figures above are estimates of the statistical model, assuming Gaussian noise of "
          f"{1e3 * out['sigma_v']:.3g} mV rms at the sampler inputs and Gaussian random jitter of "
          f"{1e12 * out['rj_rms_s']:.3g} ps rms on each sampling instant, random data")
    if not out.get("apertures_per_sampler", True):
        print("# apertures: every sampler has the same aperture in the params file (copies of their mean, "
              "aperture_s: the file gives none of each sampler's own)")
    print(f"apertures_per_sampler = {int(out.get('apertures_per_sampler', True))}")
    print(f"noise_rms_mv = {1e3 * out['sigma_v']:.4g}")
    print(f"rj_rms_ps = {1e12 * out['rj_rms_s']:.4g}")
    print(f"eye_centre_ps = {1e12 * out['eye_centre_s']:.5g}")
    for name, (a, b) in out["openings_s"].items():
        n = name.lower()
        print(f"eye_centre_{n}_ps = {0.5e12 * (a + b):.5g}")
        print(f"eye_opening_1e12_{n}_ps = {1e12 * (b - a):.4g}")
    print(f"eye_crossing_centre_ps = {1e12 * out['tau_c_s']:.5g}")
    print(f"edge_code = {out['edge_code']:.4g}")
    print(f"reference_code = {out['reference_code']}")
    print(f"e0_clock_after_crossing_code0_ps = {1e12 * out['e0_clock_after_crossing_code0_s']:.4g}")
    for r in out["runs"]:
        tag = f"{PREFIX[r['loop']]}_{ppm_tag(r['ppm'])}"
        rec = r["record"]
        print(f"{tag}_offset = {r['offset']}")
        print(f"{tag}_words = {rec['words']}")
        print(f"{tag}_bits = {8 * rec['words'] * 2}")
        print(f"{tag}_log10_ber = {floored(r['log10_ber']):.4g}")
        print(f"{tag}_margin_ps = {1e12 * r['margin_s']:.4g}")
        print(f"{tag}_steps_up = {rec['steps_up']}")
        print(f"{tag}_steps_down = {rec['steps_down']}")
        if r["loop"] == "holdoff":
            print(f"{tag}_engaged_words = {rec['engaged_words']}")
            print(f"{tag}_blocked_steps = {rec['blocked_steps']}")
        print(f"{tag}_code_span = {r['code_span']}")
        print(f"{tag}_drift_codes_per_word = {r['drift_codes_per_word']:.4g}")
        print(f"{tag}_drift_expected_codes_per_word = {r['drift_expected_codes_per_word']:.4g}")
        print(f"{tag}_dither_rms_codes = {r['dither_rms_codes']:.4g}")
        print(f"{tag}_dither_pp_codes = {r['dither_pp_codes']:.4g}")
        for d in r["samplers"]:
            s = d["sampler"].lower()
            print(f"{tag}_{s}_log10_ber = {floored(d['log10_ber']):.4g}")
            print(f"{tag}_{s}_left_ps = {1e12 * d['left_s']:.4g}")
            print(f"{tag}_{s}_right_ps = {1e12 * d['right_s']:.4g}")
            print(f"{tag}_{s}_spread_ps = {1e12 * (d['tau_max_s'] - d['tau_min_s']):.4g}")
            print(f"{tag}_{s}_from_centre_ps = {1e12 * (d['tau_mean_s'] - out['eye_centre_s']):.4g}")


def parse_offsets(items):
    """{ppm: offset} from 'TAG:OFFSET' items, TAG p1000 or m1000 (None for none); each of them once."""
    if not items:
        return None
    tags = {ppm_tag(p): p for p in PPMS}
    out = {}
    for item in items:
        try:
            tag, off_text = item.split(":")
            off = int(off_text)
        except ValueError:
            raise ValueError(f"--fw-offset takes TAG:OFFSET (e.g. p1000:-1), not {item!r}") from None
        if tag not in tags or tags[tag] in out:
            raise ValueError(f"--fw-offset: each of {sorted(tags)} once, not {item!r}")
        ppm = tags[tag]
        if not -32 <= off <= 31:
            raise ValueError(f"--fw-offset: an offset is -32..31 codes, not {off}")
        out[ppm] = off
    if set(out) != set(PPMS):
        raise ValueError(f"--fw-offset: both {PPMS} ppm are needed, got {sorted(out)}")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--loop-latency-words", type=int, required=True)
    ap.add_argument("--words", type=int, default=WORDS)
    ap.add_argument("--fw-offset", action="append", default=None,
                    help="TAG:OFFSET (TAG p1000 or m1000), the firmware's centred offset at +1000 and at -1000 ppm "
                         "(both, or none)")
    ap.add_argument("--jobs", type=int, default=1,
                    help="loop runs side by side (processes; the model bench gives 4: two loops at two ppm)")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        offsets = parse_offsets(a.fw_offset)
        if a.words < 100:
            raise ValueError(f"--words is at least 100, not {a.words}")
        p = mp.load(a.params)
        if a.jobs < 1:
            raise ValueError(f"--jobs is at least 1, not {a.jobs}")
        out = estimate(p, a.loop_latency_words, a.words, offsets, jobs=a.jobs)
    except (mp.ParamsError, ValueError) as e:
        print(f"estimate: {e}", file=sys.stderr)
        return 1
    report(out)
    if a.out:
        Path(a.out).write_text(json.dumps(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
