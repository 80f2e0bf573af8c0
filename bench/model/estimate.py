"""The model bench's estimates at one corner: the loop tracking +-1000 ppm and the statistical eye, for both
of the logic's loops.

    python bench/model/estimate.py PARAMS.json --loop-latency-words L [--words N (4000)]
        [--fw-offset p1000:O1 --fw-offset m1000:O2] [--out estimate.json]

The two loops (model.loop.Loop, the logic's latency L): the specification's loop ("spec", LOOP_CFG.HOLDOFF =
0, the logic's reset state: each word's decision a step) and the tracking mode ("holdoff", LOOP_CFG.HOLDOFF =
1, which the firmware sets after lock, the loop that ships: model.loop's second-order loop, a frequency path
that takes up the steady offset and a phase path that steps on two decisions with a hold-off after each step,
released for 120 words after twelve decisions the same way). For each loop and each of +1000 and -1000 ppm the
loop tracks on the time-domain lane model (model.lane, noise and the stated random jitter on, droop on) for N
words after its settling (SETTLE_WORDS: 200 words for the specification's loop; 600 for the mode, which starts
released and whose frequency path learns the offset over its first 500 words or so), at the data offset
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

The lower data-rate modes (model.modes), on their own (QR's figures are not computed then):

    python bench/model/estimate.py PARAMS.json --loop-latency-words L --modes hr,fr [--jobs J] [--words N]
        [--eye MODE:KLO:KHI:STEP_PS] [--channel bench-ladder|FILE.s4p --rx-load RX_LOAD.txt --channel-dir DIR]
        [--out estimate_modes.json]

In each mode, on its parameters (model.params.for_mode; with --channel, the channel's Network's pulse at the
mode's UI, model.channel, where its 2 Gb/s pulse agrees with the front-end transient's: channel_check), the
specification's loop at data offset 0 tracks +1000 and -1000 ppm for MODE_WORDS words after 200, and the data
samplers' positions are averaged over the mode's statistical eye (MODE_EYE) with each sampler's own trip point:
log10_ber_MODE (the worse ppm, floored as log10_ber; rows tracking_ber_hr and tracking_ber_fr) and
margin_ui_MODE (the smaller side at 1e-12, the worst data sampler, the worse ppm, in the mode's UI; no row),
with the per-run records prefixed MODE_p1000_ and MODE_m1000_ (report_modes).

The long runs (make model-long; not in the model bench: their cost, at LONG_WORDS below), on their own:

    python bench/model/estimate.py PARAMS.json --loop-latency-words L --long [--words N (40000)] [--jobs J]
        [--fw-offset p1000:O1 --fw-offset m1000:O2] [--out estimate_long.json]

The tracking mode that ships in QR, HR and FR (each on model.params.for_mode's params) at +1000 and -1000 ppm,
N words after its 600 of settling, QR at the firmware's offsets where given (else 0), HR and FR at 0: per run
(long_MODE_pPPM_ or _mPPM_) the slips, the positions' spread and distance from the eye's centre in the mode's
UI, the estimated log10 BER and margin, the edge samplers' largest distance from the crossings in codes, the
words released, engaged and the steps blocked, the dither and drift, its CPU seconds; then the worst of all
(long_slips, long_spread_ui, long_log10_ber, long_edge_max_codes with long_edge_within_limit against 8 codes,
long_released_words, long_cpu_s).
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
from model import modes  # noqa: E402
from model.track import DATA, track  # noqa: E402

PPMS = (1000.0, -1000.0)
TARGET = -12.0
LOG10_FLOOR = -30.0       # printed rates are floored here: "below 1e-30"
LOOPS = ("spec", "holdoff")
# Words of settling before the positions are taken. The specification's loop: 200 (it follows the offset from
# its first words). The tracking mode: 600. It starts released (its first decisions run the same way while the
# frequency path F is still 0) and F learns the offset from its phase steps: on the tt params of the model
# bench run build/co/m21_base_tt (the same in every value as the clean-clone CI run of 5db4ced's), in QR, HR and
# FR at +1000 and -1000 ppm, seeds 1 and 2 (twelve runs of 3,000 words, build/co/ref/settle_tt.txt), the last
# released word was at most word 401 (FR) and F stayed within 18 (three phase steps) of its level of the
# last 500 words from word 520 at the latest on; 600 words cover both. (The mode's rate gate, for which this
# was 320 words, is gone: model.loop.) In QR at the firmware's offsets the mode's release had ended by word 320
# too, so margin_ui came out the same with 320 and 600 (tt: 0.2972, build/co/m21_pair_before_tt and _after_tt;
# slow: 0.2677 at the firmware's offsets of then, 0 / -1, build/co/ref/settle320_slow.txt); 600 is for the slowest
# start seen (FR, word 401).
SETTLE_WORDS = {"spec": 200, "holdoff": 600}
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


def one_run(p, eye, log_ber, loop, ppm, offset, latency, words, seed, mode="qr"):
    """One loop's tracking run at ppm on the lane model of params p (the mode's: model.params.for_mode), its
    data samplers' positions averaged over the eye (log_ber: ln BER on eye.tau for each sampler index)."""
    data = modes.DATA_SAMPLERS[mode]
    tau, rec = track(p, ppm, latency, words, eye.tau_c, settle_words=SETTLE_WORDS[loop], seed=seed,
                     offset=offset, holdoff=(loop == "holdoff"), mode=mode)
    per = []
    # the shifts keep every position on the eye's grid
    lo, hi = eye.tau[0] - tau.min(), eye.tau[-1] - tau.max()
    if lo > 0 or hi < 0:
        raise ValueError("the tracked positions do not fit on the eye's grid")
    deltas = np.arange(np.ceil(lo / 1e-12), np.floor(hi / 1e-12) + 1) * 1e-12
    for i, j in enumerate(data):
        lb = log_ber_positions(log_ber[j], eye.tau, tau[i])
        bath = bathtub(log_ber[j], eye.tau, tau[i], deltas) / LN10
        left, right = margins(deltas, bath, TARGET)
        per.append({"sampler": modes.SAMPLERS[j], "log10_ber": lb / LN10, "left_s": left, "right_s": right,
                    "tau_mean_s": float(np.mean(tau[i])), "tau_min_s": float(np.min(tau[i])),
                    "tau_max_s": float(np.max(tau[i])), "bathtub_log10": bath.tolist()})
    lane_log = float(logsumexp([d["log10_ber"] * LN10 for d in per]) - np.log(len(per))) / LN10
    codes = np.array(rec["codes"])
    return {"loop": loop, "ppm": ppm, "offset": offset, "mode": mode,
            "record": {k: v for k, v in rec.items() if k != "codes"},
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
            print(f"{tag}_released_words = {rec['released_words']}")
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


# --- the lower data-rate modes (model.modes): HR 1 Gb/s and FR 500 Mb/s, the specification's loop at offset 0
LOWER_MODES = ("hr", "fr")
# The statistical eye of a mode: the bits enumerated and the grid. The pulse's span in time is the same at
# every rate (the sum of the quarter rate's pulse, model.params.for_mode), so the cursors that move the
# crossings, 11 bits before the decided one at 500 ps (5.5 ns), are about 6 bits at 1 ns and 3 at 2 ns; the
# cursors beyond the window enter as the tail's distribution, exactly as in QR. The grid is QR's 2 ps.
# Against 12 bits and a 1 ps grid in HR and 8 bits and 1 ps in FR, on the tt, slow and fast params of the last
# clean-clone CI run (build/h/modes_CORNER.log against _bigeye.log, 2026-12-20): every margin, side and
# opening within 0.6 ps (margin_ui_hr within 0.0002, margin_ui_fr within 0.0003), the rates floored alike.
MODE_EYE = {"qr": {"window": (-10, 1), "tau_step": 2e-12},     # QR's own (StatEye's defaults)
            "hr": {"window": (-6, 1), "tau_step": 2e-12}, "fr": {"window": (-3, 1), "tau_step": 2e-12}}
# Words tracked after settling (200 words), each mode and ppm. The loop decides once a 125 MHz word in every
# mode and the data drift 8 ps a word at 1000 ppm in every mode, so the count that matters is the words (the
# loop's decisions and extremes), not the bits. 2,000 words (16,000 bits in HR, 8,000 in FR): on the tt params
# 2,000, 4,000 and 8,000 words gave the worst margins within 0.4 ps (margin_ps_hr 324.8 / 325.1 / 325.5,
# margin_ps_fr 831.9 / 832.2 / 832.5) and single samplers' sides within 3.6 ps either way (build/h/
# modes_tt_w2000.log, modes_tt.log, modes_tt_w8000.log), for half of 4,000's CPU time in the model bench.
MODE_WORDS = {"qr": WORDS, "hr": 2000, "fr": 2000}


def parse_modes(text):
    """The lower modes asked for ('hr', 'fr', 'hr,fr'), in LOWER_MODES order; anything else raises."""
    items = [m.strip() for m in str(text).split(",") if m.strip()]
    if not items or any(m not in LOWER_MODES for m in items) or len(set(items)) != len(items):
        raise ValueError(f"--modes takes {', '.join(LOWER_MODES)} (comma-separated, each once), not {text!r}")
    return [m for m in LOWER_MODES if m in items]


def mode_eye_figures(pm, mode, eye_kw=None):
    """(eye, log_ber {sampler index: ln BER(tau)}, openings {name: (left, right)}, sigma) of a mode's params."""
    kw = dict(MODE_EYE[mode], **(eye_kw or {}))
    eye = StatEye(pm, **kw)
    sigma = float(np.hypot(pm.fe_noise_v, pm.sampler_noise_v))
    data = modes.DATA_SAMPLERS[mode]
    log_ber = dict(zip(data, eye.log_ber_many([pm.offsets_v[j] for j in data], sigma, pm.rj_rms_s)))
    openings = {modes.SAMPLERS[j]: opening(log_ber[j] / LN10, eye.tau, eye.tau_c) for j in data}
    return eye, log_ber, openings, sigma


def worst_of(runs):
    """(the run of the highest error rate, the smallest margin of any run): the worse ppm of each figure."""
    if not runs:
        raise ValueError("no runs to take the worst of")
    return max(runs, key=lambda r: r["log10_ber"]), min(r["margin_s"] for r in runs)


def estimate_modes(mode_params, latency, words=None, seed=1, jobs=1, eye_kw=None):
    """The lower modes' figures: mode_params {mode: its Params (ui_s the mode's)}; the specification's loop
    (LOOP_CFG.HOLDOFF = 0) at data offset 0 tracking +1000 and -1000 ppm, each on `words` (default
    MODE_WORDS) after 200 words of settling. eye_kw {mode: StatEye keywords} overrides MODE_EYE."""
    out = {"modes": {}, "runs": [], "log10_floor": LOG10_FLOOR}
    eyes, tasks = {}, []
    for mode, pm in mode_params.items():
        if abs(pm.ui_s - modes.UI_S[mode]) > 1e-15:
            raise ValueError(f"the {mode} estimate takes that mode's parameters (ui_s {modes.UI_S[mode]:g} s)")
        eyes[mode] = mode_eye_figures(pm, mode, (eye_kw or {}).get(mode))
        n = MODE_WORDS[mode] if words is None else words
        tasks += [(mode, ppm, n) for ppm in PPMS]
    args = [(mode_params[m], eyes[m][0], eyes[m][1], "spec", ppm, 0, latency, n, seed, m) for m, ppm, n in tasks]
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(args))) as pool:
            done = [f.result() for f in [pool.submit(one_run, *a) for a in args]]
    else:
        done = [one_run(*a) for a in args]
    for mode, pm in mode_params.items():
        eye, _, openings, sigma = eyes[mode]
        runs = [r for r in done if r["mode"] == mode]
        out["runs"] += runs
        worst, m = worst_of(runs)
        centre = float(np.mean([0.5 * (a + b) for a, b in openings.values()]))
        out["modes"][mode] = {
            "ui_s": pm.ui_s, "log10_ber": worst["log10_ber"], "log10_ber_worst_ppm": worst["ppm"],
            "margin_s": m, "margin_ui": m / pm.ui_s, "sigma_v": sigma, "rj_rms_s": pm.rj_rms_s,
            "openings_s": openings, "eye_centre_s": centre, "tau_c_s": eye.tau_c,
            "window": [int(eye.k[0]), int(eye.k[-1])], "tau_step_s": eye.dt,
            "pulse": pm.sources["pulse_in_v"]["bench"]}
    return out


def report_modes(out):
    """The lower modes' figures as 'name = number' lines (prefix and suffix the mode's name)."""
    for mode, m in out["modes"].items():
        rate = modes.RATE_BPS[mode] / 1e9
        print(f"log10_ber_{mode} = {floored(m['log10_ber']):.4g}")
        print(f"margin_ui_{mode} = {m['margin_ui']:.4g}")
        print(f"margin_ps_{mode} = {1e12 * m['margin_s']:.4g}")
        print(f"# {mode.upper()} ({rate:g} Gb/s, UI {1e12 * m['ui_s']:.0f} ps): log10_ber_{mode} the specification's "
              f"loop (LOOP_CFG.HOLDOFF = 0) at data offset 0, the worse of +-1000 ppm, floored at "
              f"{LOG10_FLOOR:.0f}; margin_ui_{mode} the smaller side at 1e-12, the worst data sampler, the worse "
              f"ppm, in the mode's UI; estimates of the statistical model with Gaussian noise of "
              f"{1e3 * m['sigma_v']:.3g} mV rms at the sampler inputs and Gaussian random jitter of "
              f"{1e12 * m['rj_rms_s']:.3g} ps rms, random data; the pads' pulse: {m['pulse']}")
        print(f"log10_ber_{mode}_worst_ppm = {m['log10_ber_worst_ppm']:.0f}")
        print(f"noise_rms_mv_{mode} = {1e3 * m['sigma_v']:.4g}")
        print(f"rj_rms_ps_{mode} = {1e12 * m['rj_rms_s']:.4g}")
        print(f"eye_window_lo_{mode} = {m['window'][0]}")
        print(f"eye_window_hi_{mode} = {m['window'][1]}")
        print(f"eye_grid_ps_{mode} = {1e12 * m['tau_step_s']:.4g}")
        print(f"eye_centre_{mode}_ps = {1e12 * m['eye_centre_s']:.5g}")
        print(f"eye_crossing_centre_{mode}_ps = {1e12 * m['tau_c_s']:.5g}")
        for name, (a, b) in m["openings_s"].items():
            print(f"eye_opening_1e12_{mode}_{name.lower()}_ps = {1e12 * (b - a):.5g}")
            print(f"eye_opening_1e12_{mode}_{name.lower()}_ui = {(b - a) / m['ui_s']:.4g}")
    for r in out["runs"]:
        mode = r["mode"]
        tag = f"{mode}_{ppm_tag(r['ppm'])}"
        rec = r["record"]
        ui = modes.UI_S[mode]
        print(f"{tag}_offset = {r['offset']}")
        print(f"{tag}_words = {rec['words']}")
        print(f"{tag}_bits = {modes.bits_per_word(mode) * rec['words']}")
        print(f"{tag}_log10_ber = {floored(r['log10_ber']):.4g}")
        print(f"{tag}_margin_ps = {1e12 * r['margin_s']:.4g}")
        print(f"{tag}_margin_ui = {r['margin_s'] / ui:.4g}")
        print(f"{tag}_steps_up = {rec['steps_up']}")
        print(f"{tag}_steps_down = {rec['steps_down']}")
        print(f"{tag}_code_span = {r['code_span']}")
        print(f"{tag}_drift_codes_per_word = {r['drift_codes_per_word']:.4g}")
        print(f"{tag}_drift_expected_codes_per_word = {r['drift_expected_codes_per_word']:.4g}")
        print(f"{tag}_dither_rms_codes = {r['dither_rms_codes']:.4g}")
        print(f"{tag}_dither_pp_codes = {r['dither_pp_codes']:.4g}")
        centre = out["modes"][mode]["eye_centre_s"]
        for d in r["samplers"]:
            s = d["sampler"].lower()
            print(f"{tag}_{s}_log10_ber = {floored(d['log10_ber']):.4g}")
            print(f"{tag}_{s}_left_ps = {1e12 * d['left_s']:.4g}")
            print(f"{tag}_{s}_right_ps = {1e12 * d['right_s']:.4g}")
            print(f"{tag}_{s}_spread_ps = {1e12 * (d['tau_max_s'] - d['tau_min_s']):.4g}")
            print(f"{tag}_{s}_from_centre_ps = {1e12 * (d['tau_mean_s'] - centre):.4g}")


# --- the long runs: every mode in the tracking mode that ships (LOOP_CFG.HOLDOFF = 1), +1000 and -1000 ppm,
# LONG_WORDS words after the mode's settling (SETTLE_WORDS["holdoff"]) on the time-domain lane model (noise,
# the stated random jitter and droop on, seed 1), on each mode's params (model.params.for_mode: the front-end
# transient's pulse summed over the mode's bit). Not in the model bench: six runs of 40,600 words cost 440 to
# 465 CPU s a corner (long_cpu_s of make model-long, build/co/m21_long, 2026-12-21, on a machine loaded to 7 of
# its 8 cores; the whole model bench at tt about 500 there), against the about 120 CPU s a corner that the
# bench could take on for them (it runs at three corners in CI and again in the faults check), so they are
# `make model-long`'s and their figures are recorded in model/README.md. What each run gives (long_report):
# - slips (model.track.slip_record): the 500 MHz cycles at which a data sampler decides another bit than its
#   previous cycle's plus the bits a cycle; 0 means that no bit was decided twice or left out in the run. Beside
#   it the positions' largest spread (the worst data sampler's, max - min) and their largest distance from the
#   eye's centre at 1e-12, in the mode's UI: a slip would spread the folded positions over about a UI;
# - log10_ber: the statistical eye over the run's positions, as the estimate's (the mean of the mode's data
#   samplers', each its own trip point), floored at LOG10_FLOOR; margin_ui: the smaller side at 1e-12, the
#   worst data sampler;
# - edge_max_codes: the edge samplers' largest distance from the crossings in rotator codes (at most
#   LONG_EDGE_MAX_CODES, 8: half of QR's UI, the edge sampler then still on its own crossing's side);
# - released_words: the words of the measured part in which the mode was released (model.loop: a run of
#   RELEASE_RUN decisions the same way), beside the engaged words and the blocked steps.
LONG_WORDS = 40000
LONG_MODES = ("qr", "hr", "fr")
LONG_EDGE_MAX_CODES = 8


def one_long_run(pm, eye, log_ber, ppm, offset, latency, words, seed, mode):
    """One long run of the tracking mode in a mode at ppm: one_run's figures with the slips and the edge
    samplers' distances (model.track's detail), and its CPU seconds."""
    import time
    t0 = time.process_time()
    data = modes.DATA_SAMPLERS[mode]
    tau, rec = track(pm, ppm, latency, words, eye.tau_c, settle_words=SETTLE_WORDS["holdoff"], seed=seed,
                     offset=offset, holdoff=True, mode=mode, detail=True)
    per = []
    lo, hi = eye.tau[0] - tau.min(), eye.tau[-1] - tau.max()
    if lo > 0 or hi < 0:
        raise ValueError(f"{mode} at {ppm:+.0f} ppm: the tracked positions do not fit on the eye's grid")
    deltas = np.arange(np.ceil(lo / 1e-12), np.floor(hi / 1e-12) + 1) * 1e-12
    for i, j in enumerate(data):
        lb = log_ber_positions(log_ber[j], eye.tau, tau[i])
        bath = bathtub(log_ber[j], eye.tau, tau[i], deltas) / LN10
        left, right = margins(deltas, bath, TARGET)
        per.append({"sampler": modes.SAMPLERS[j], "log10_ber": lb / LN10, "left_s": left, "right_s": right,
                    "spread_s": float(np.ptp(tau[i]))})
    codes = np.array(rec["codes"])
    return {"mode": mode, "ppm": ppm, "offset": offset, "record": {k: v for k, v in rec.items() if k != "codes"},
            "samplers": per, "tau_min_s": float(tau.min()), "tau_max_s": float(tau.max()),
            "log10_ber": float(logsumexp([d["log10_ber"] * LN10 for d in per]) - np.log(len(per))) / LN10,
            "margin_s": min(min(d["left_s"], d["right_s"]) for d in per),
            "spread_s": max(d["spread_s"] for d in per), **dither(codes[rec["settle_words"]:], ppm),
            "cpu_s": time.process_time() - t0}


def estimate_long(p, latency, words=LONG_WORDS, offsets=None, seed=1, jobs=1, mode_list=LONG_MODES):
    """The long runs' figures: each mode in mode_list on its params (model.params.for_mode of p) at +1000 and
    -1000 ppm. offsets: {ppm: offset} of QR's data offset (the firmware's centres), else 0; HR and FR at
    offset 0 (as the lower modes' estimates)."""
    out = {"runs": [], "modes": {}, "words": words, "settle_words": SETTLE_WORDS["holdoff"],
           "log10_floor": LOG10_FLOOR}
    eyes, args = {}, []
    for mode in mode_list:
        pm = p if mode == "qr" else mp.for_mode(p, mode)
        eye, log_ber, openings, sigma = mode_eye_figures(pm, mode)
        centre = float(np.mean([0.5 * (a + b) for a, b in openings.values()]))
        eyes[mode] = {"ui_s": pm.ui_s, "eye_centre_s": centre, "sigma_v": sigma, "rj_rms_s": pm.rj_rms_s}
        for ppm in PPMS:
            off = offsets[ppm] if (offsets is not None and mode == "qr") else 0
            args.append((pm, eye, log_ber, ppm, off, latency, words, seed, mode))
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(args))) as pool:
            done = [f.result() for f in [pool.submit(one_long_run, *a) for a in args]]
    else:
        done = [one_long_run(*a) for a in args]
    for r in done:
        e = eyes[r["mode"]]
        r["from_centre_s"] = max(abs(r["tau_min_s"] - e["eye_centre_s"]), abs(r["tau_max_s"] - e["eye_centre_s"]))
    out["runs"] = done
    out["modes"] = eyes
    return out


def long_report(out):
    """The long runs' figures as 'name = number' lines: each run's (long_MODE_pPPM_...), then the worst of all."""
    runs = out["runs"]
    if not runs:
        raise ValueError("no long runs to report")
    for r in runs:
        e = out["modes"][r["mode"]]
        ui = e["ui_s"]
        tag = f"long_{r['mode']}_{ppm_tag(r['ppm'])}"
        rec = r["record"]
        print(f"{tag}_offset = {r['offset']}")
        print(f"{tag}_words = {rec['words']}")
        print(f"{tag}_settle_words = {rec['settle_words']}")
        print(f"{tag}_slips = {rec['slips']}")
        print(f"{tag}_spread_ui = {r['spread_s'] / ui:.4g}")
        print(f"{tag}_from_centre_ui = {r['from_centre_s'] / ui:.4g}")
        print(f"{tag}_log10_ber = {floored(r['log10_ber']):.4g}")
        print(f"{tag}_margin_ui = {r['margin_s'] / ui:.4g}")
        print(f"{tag}_edge_max_codes = {rec['edge_max_codes']:.4g}")
        print(f"{tag}_edge_early_ps = {-1e12 * rec['edge_error_min_s']:.4g}")
        print(f"{tag}_edge_late_ps = {1e12 * rec['edge_error_max_s']:.4g}")
        print(f"{tag}_released_words = {rec['released_words']}")
        print(f"{tag}_engaged_words = {rec['engaged_words']}")
        print(f"{tag}_blocked_steps = {rec['blocked_steps']}")
        print(f"{tag}_dither_pp_codes = {r['dither_pp_codes']:.4g}")
        print(f"{tag}_drift_codes_per_word = {r['drift_codes_per_word']:.4g}")
        print(f"{tag}_drift_expected_codes_per_word = {r['drift_expected_codes_per_word']:.4g}")
        print(f"{tag}_cpu_s = {r['cpu_s']:.1f}")
    worst_ber = max(runs, key=lambda r: r["log10_ber"])
    worst_edge = max(runs, key=lambda r: r["record"]["edge_max_codes"])
    print(f"long_slips = {sum(r['record']['slips'] for r in runs)}")
    print(f"long_spread_ui = {max(r['spread_s'] / out['modes'][r['mode']]['ui_s'] for r in runs):.4g}")
    print(f"long_log10_ber = {floored(worst_ber['log10_ber']):.4g}")
    print(f"long_edge_max_codes = {worst_edge['record']['edge_max_codes']:.4g}")
    print(f"long_edge_within_limit = {int(worst_edge['record']['edge_max_codes'] <= LONG_EDGE_MAX_CODES)}")
    print(f"long_released_words = {sum(r['record']['released_words'] for r in runs)}")
    print(f"long_cpu_s = {sum(r['cpu_s'] for r in runs):.1f}")
    sig = ", ".join(f"{m.upper()} {1e3 * e['sigma_v']:.3g} mV" for m, e in out["modes"].items())
    print(f"# long runs: the tracking mode (LOOP_CFG.HOLDOFF = 1) in {', '.join(m.upper() for m in out['modes'])} at "
          f"+-1000 ppm, {out['words']} words each after {out['settle_words']} of settling, seed 1; long_slips the "
          f"cycles at which a data sampler decided another bit than the one a cycle on (0: none lost or repeated), "
          f"long_edge_max_codes the edge samplers' largest distance from the crossings (at most "
          f"{LONG_EDGE_MAX_CODES}), long_released_words the words released after settling, all runs; the rates "
          f"are estimates of the statistical model with Gaussian noise ({sig} rms at the sampler inputs) and "
          f"{1e12 * next(iter(out['modes'].values()))['rj_rms_s']:.3g} ps rms of random jitter, random data")


# --- the channel as a scikit-rf Network (model.channel): its pads' pulse at 2 Gb/s against the front-end
# transient's (params.pulse_in_v), and whether the lower modes take the Network's pulses.
# Agreement asked for (both pulses on the same 2 ps grid): the peak and the main cursor (the transient pulse's
# value at its own peak's time, and the Network's at that time) within CHECK_CURSOR_REL, the first post-cursor
# (one UI after) within CHECK_POST_V, the peak's time within CHECK_PEAK_S, and the eye's opening at 1e-12 at
# one position (each data sampler, its own trip point) within CHECK_OPENING_REL. The first pre-cursor is
# printed and not judged. The peak's time: the front-end deck converged (the trapezoidal rule at 1 ps, gear at
# 1 ps within 0.5 ps of it) puts its pulse's peak 0.23 ps (tt), 0.39 ps (slow) and 0.43 ps (fast) before the
# Network's; the deck's own 5 ps step puts it another 3.52, 3.95 and 3.04 ps early, so the check reads 3.75,
# 4.34 and 3.46 ps there (hand runs of the deck, schematic, 2026-12-22, build/fe/CORNER_trap1 and
# CORNER_trap5; the front-end deck's header has the runs; the model bench at tt read 3.74 ps, build/co/model_fe).
# CHECK_PEAK_S is that, at most 4.4 ps, with 1.6 ps of margin. The bar was 10 ps while
# the deck ran gear at 4 ps and then the trapezoidal rule at 7 ps, 6.9 to 7.8 ps early (the failure note
# "Model: the front-end deck's 4 ps gear step moves the pads' pulse against the channel's S-parameters").
# The pre-cursor is that same rounding of the pulse's top (about 1 mV at 5 ps); the loop centres on the
# crossings, which the step moves by under 1 ps.
CHECK_CURSOR_REL = 0.01
CHECK_POST_V = 1e-3
CHECK_PEAK_S = 6e-12
CHECK_OPENING_REL = 0.01
# the check's eye: QR's with 9 bits enumerated for QR's 12 (the same for both pulses; the tail carries the
# rest), a quarter of the cost: its openings within 0.35 ps of QR's own window on the transient's pulse at
# tt, slow and fast (the last clean-clone CI run's params against its estimates' openings_s, 2026-12-20)
CHECK_EYE = {"window": (-8, 1)}


def check_openings(q, kw):
    """{sampler: the eye's opening at 1e-12 at one position} of QR's data samplers on params q."""
    eye = StatEye(q, **kw)
    sigma = float(np.hypot(q.fe_noise_v, q.sampler_noise_v))
    lbs = eye.log_ber_many([q.offsets_v[j] for j in DATA], sigma, q.rj_rms_s)
    out = {}
    for j, lb in zip(DATA, lbs):
        a, b = opening(lb / LN10, eye.tau, eye.tau_c)
        out[modes.SAMPLERS[j]] = b - a
    return out


def channel_check(p, pn, eye_kw=None, jobs=1):
    """The 2 Gb/s pulse of the Network (params pn) against the transient's (params p): figures and the reasons
    it does not agree (an empty list: it agrees). eye_kw: StatEye keywords for both eyes (CHECK_EYE); jobs > 1
    runs the two eyes side by side."""
    from model import channel as ch
    dt, ui = p.pulse_dt_s, p.ui_s
    ref = ch.pulse_figures(p.pulse_in_v, dt, ui)
    net = ch.pulse_figures(pn.pulse_in_v, dt, ui, t_main=ref["main_s"])
    fig = {"peak_transient_mv": 1e3 * ref["peak_v"], "peak_network_mv": 1e3 * net["peak_v"],
           "peak_time_transient_ps": 1e12 * ref["peak_s"], "peak_time_network_ps": 1e12 * net["peak_s"],
           "main_transient_mv": 1e3 * ref["main_v"], "main_network_mv": 1e3 * net["main_v"],
           "post1_transient_mv": 1e3 * ref["post1_v"], "post1_network_mv": 1e3 * net["post1_v"],
           "pre1_transient_mv": 1e3 * ref["pre1_v"], "pre1_network_mv": 1e3 * net["pre1_v"],
           "pulse_max_diff_mv": 1e3 * float(np.max(np.abs(np.subtract(pn.pulse_in_v, p.pulse_in_v))))}
    why = []
    for name in ("peak", "main"):
        d = fig[f"{name}_network_mv"] / fig[f"{name}_transient_mv"] - 1
        fig[f"{name}_diff_pct"] = 100 * d
        if abs(d) > CHECK_CURSOR_REL:
            why.append(f"the {name} differs by {100 * d:.2f} % (over {100 * CHECK_CURSOR_REL:g} %)")
    fig["pre1_diff_mv"] = fig["pre1_network_mv"] - fig["pre1_transient_mv"]
    for name in ("post1",):
        d = 1e-3 * (fig[f"{name}_network_mv"] - fig[f"{name}_transient_mv"])
        fig[f"{name}_diff_mv"] = 1e3 * d
        if abs(d) > CHECK_POST_V:
            why.append(f"the {name} cursor differs by {1e3 * d:.2f} mV (over {1e3 * CHECK_POST_V:g} mV)")
    d = 1e-12 * (fig["peak_time_network_ps"] - fig["peak_time_transient_ps"])
    fig["peak_time_diff_ps"] = 1e12 * d
    if abs(d) > CHECK_PEAK_S:
        why.append(f"the peak's time differs by {1e12 * d:.1f} ps (over {1e12 * CHECK_PEAK_S:g} ps)")
    worst = 0.0
    kw = CHECK_EYE if eye_kw is None else eye_kw
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=2) as pool:
            found = list(pool.map(check_openings, (p, pn), (kw, kw)))
    else:
        found = [check_openings(p, kw), check_openings(pn, kw)]
    for tag, widths in zip(("transient", "network"), found):
        for name, w in widths.items():
            fig[f"opening_{name.lower()}_{tag}_ps"] = 1e12 * w
    for j in DATA:
        n = modes.SAMPLERS[j].lower()
        d = fig[f"opening_{n}_network_ps"] / fig[f"opening_{n}_transient_ps"] - 1
        fig[f"opening_{n}_diff_ps"] = fig[f"opening_{n}_network_ps"] - fig[f"opening_{n}_transient_ps"]
        worst = max(worst, abs(d))
        if abs(d) > CHECK_OPENING_REL:
            why.append(f"{n.upper()}'s eye opening at 1e-12 differs by {100 * d:.2f} % (over "
                       f"{100 * CHECK_OPENING_REL:g} %)")
    fig["opening_worst_diff_pct"] = 100 * worst
    return fig, why


def channel_params(p, channel, rx_load, workdir):
    """(Network, load) of `channel` ('bench-ladder': the bench's ladder by .ac in workdir; else a Touchstone
    file) and the receiver load file."""
    from model import channel as ch
    ntw = ch.bench_ladder(workdir) if channel == "bench-ladder" else ch.read_touchstone(channel)
    return ntw, ch.read_load(rx_load)


def report_check(fig, why, used):
    for name, v in fig.items():
        print(f"channel_check_{name} = {v:.5g}")
    print(f"channel_check_agrees = {int(not why)}")
    if why:
        print("# channel check at 2 Gb/s: the Network's pulse does not agree with the front-end transient's ("
              + "; ".join(why) + "): the lower modes keep model.params.for_mode's pulse")
    print(f"# the lower modes' pads' pulse: {used}")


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


def parse_eye(items):
    """{mode: StatEye keywords} from 'MODE:KLO:KHI:STEP_PS' items (the window and grid of a mode's eye)."""
    out = {}
    for item in items or []:
        try:
            mode, lo, hi, step = item.split(":")
            kw = {"window": (int(lo), int(hi)), "tau_step": float(step) * 1e-12}
        except ValueError:
            raise ValueError(f"--eye takes MODE:KLO:KHI:STEP_PS (e.g. hr:-6:1:2), not {item!r}") from None
        if mode not in LOWER_MODES or mode in out or not kw["window"][0] < 0 <= kw["window"][1] \
                or not 0.1e-12 <= kw["tau_step"] <= 10e-12:
            raise ValueError(f"--eye: a lower mode once, a window about bit 0 and a grid of 0.1 to 10 ps, "
                             f"not {item!r}")
        out[mode] = kw
    return out


def lower_mode_params(p, mode_list, channel=None, rx_load=None, channel_dir=None, jobs=1):
    """({mode: Params}, check figures or None, the reasons it disagrees, which pulse is used)."""
    if channel is None:
        return {m: mp.for_mode(p, m) for m in mode_list}, None, [], "model.params.for_mode (the front-end " \
            "transient's pulse summed over the mode's bit)"
    from model import channel as ch
    if rx_load is None or channel_dir is None:
        raise ValueError("--channel needs --rx-load and --channel-dir")
    Path(channel_dir).mkdir(parents=True, exist_ok=True)
    ntw, load = channel_params(p, channel, rx_load, channel_dir)
    fig, why = channel_check(p, ch.params_for_ui(p, ntw, load, p.ui_s, channel), jobs=jobs)
    if why:
        return {m: mp.for_mode(p, m) for m in mode_list}, fig, why, "model.params.for_mode (the Network's " \
            "pulse did not agree at 2 Gb/s)"
    return ({m: ch.params_for_ui(p, ntw, load, modes.UI_S[m], channel) for m in mode_list}, fig, why,
            f"the Network's ({channel}, model.channel) at the mode's UI, which agreed with the transient's at 2 Gb/s")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--loop-latency-words", type=int, required=True)
    ap.add_argument("--words", type=int, default=None,
                    help=f"words tracked after settling (default {WORDS}; the lower modes' MODE_WORDS, 2,000)")
    ap.add_argument("--fw-offset", action="append", default=None,
                    help="TAG:OFFSET (TAG p1000 or m1000), the firmware's centred offset at +1000 and at -1000 ppm "
                         "(both, or none)")
    ap.add_argument("--jobs", type=int, default=1,
                    help="loop runs side by side (processes; the model bench gives 4: two loops at two ppm)")
    ap.add_argument("--long", action="store_true",
                    help=f"the long runs alone: the tracking mode in QR, HR and FR at +-1000 ppm, {LONG_WORDS} words "
                         "each after its settling (--words sets the count; --fw-offset QR's offsets, else 0)")
    ap.add_argument("--modes", help="the lower modes alone (hr, fr or hr,fr): the specification's loop at offset 0 "
                                    "in each; QR's figures are not computed")
    ap.add_argument("--eye", action="append", help="MODE:KLO:KHI:STEP_PS, a lower mode's eye window and grid")
    ap.add_argument("--channel", help="with --modes: 'bench-ladder' or a Touchstone .s4p: the lower modes' pulse "
                                      "from this Network, if its 2 Gb/s pulse agrees with the transient's")
    ap.add_argument("--rx-load", help="the receiver's load (rx_load.txt of bench/model/rx_load.sp)")
    ap.add_argument("--channel-dir", help="a folder for the bench ladder's .ac runs")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        if a.words is not None and a.words < 100:
            raise ValueError(f"--words is at least 100, not {a.words}")
        if a.jobs < 1:
            raise ValueError(f"--jobs is at least 1, not {a.jobs}")
        if a.long:
            if a.modes or a.eye or a.channel:
                raise ValueError("--long takes no --modes, --eye or --channel")
            offsets = parse_offsets(a.fw_offset)
            p = mp.load(a.params)
            out = estimate_long(p, a.loop_latency_words, LONG_WORDS if a.words is None else a.words, offsets,
                                jobs=a.jobs)
        elif a.modes is None:
            if a.eye or a.channel:
                raise ValueError("--eye and --channel go with --modes")
            offsets = parse_offsets(a.fw_offset)
            p = mp.load(a.params)
            out = estimate(p, a.loop_latency_words, WORDS if a.words is None else a.words, offsets, jobs=a.jobs)
        else:
            if a.fw_offset:
                raise ValueError("--fw-offset is QR's: the lower modes run at offset 0")
            mode_list = parse_modes(a.modes)
            eye_kw = parse_eye(a.eye)
            p = mp.load(a.params)
            from model import channel as ch
            try:
                mode_params, fig, why, used = lower_mode_params(p, mode_list, a.channel, a.rx_load, a.channel_dir,
                                                                 a.jobs)
            except ch.ChannelError as e:
                raise ValueError(str(e)) from None
            out = estimate_modes(mode_params, a.loop_latency_words, a.words, jobs=a.jobs, eye_kw=eye_kw)
            out.update(channel_check=fig, channel_disagrees=why, pulse_used=used)
    except (mp.ParamsError, ValueError) as e:
        print(f"estimate: {e}", file=sys.stderr)
        return 1
    if a.long:
        long_report(out)
    elif a.modes is None:
        report(out)
    else:
        if out["channel_check"] is not None:
            report_check(out["channel_check"], out["channel_disagrees"], out["pulse_used"])
        report_modes(out)
    if a.out:
        Path(a.out).write_text(json.dumps(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
