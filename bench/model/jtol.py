"""Jitter tolerance of each data-rate mode on the model: the largest sinusoidal jitter (UI pp) at each frequency
for which the statistical estimate stays at or below 1e-12 (model/jtol.py).

    python bench/model/jtol.py PARAMS.json [--out DIR] [--jobs N] [--modes qr,hr,fr] [--freqs-mhz 0.1,...]
        [--loop-latency-words L] [--full]
    python bench/model/jtol.py --short PARAMS.json [--loop-latency-words L]

PARAMS.json: a model bench run's params (the quarter rate's; model.params.for_mode gives each mode's). The loop
is the specification's (LOOP_CFG.HOLDOFF = 0; the tracking mode switches itself off above about 1,100 ppm
anyway), its latency the logic's (rtl/giquart_logic.sv's statement 'latency_words = N', or given).

At each mode and frequency: runs at +1000 and -1000 ppm, each its own fixed seed and start phase of the jitter
(RUNS: seeds 1, 2, 3 at start phases 0, 2 pi/3, 4 pi/3 from 1 MHz up; below 1 MHz, where a run of three
periods already sweeps every phase and the loop follows deterministically, seed 1 at phase 0 alone), each
tracking run_length_words (three jitter periods, at least 400 words) after 200 words of settling. The estimate
(model.jtol.estimate_point): the worst run's lane log10 BER (the mean of the mode's data samplers'); from
NEIGHBOURS_FROM_HZ up the eye's neighbours move with the jitter (JitterEye, 8 phase bins). Search: from the
slew line's amplitude plus 0.25 UI, times or divided by 1.25 to a bracket, then geometric bisection to
RESOLUTION (2 %); the tolerance is the largest amplitude that passed, and a point at CHECKS (0.95) x it is
evaluated after the search (a fail there is listed as a pass above a fail). A failing point's runs stop at the first
run above 1e-12 (its value then a lower bound; --full runs them all), the run that was worst at the last
point first. Extra searches at 10 and 50 MHz with the other eye (COMPARE) show where the neighbours start to
matter. Every point's estimate is monotonic-checked (model.jtol.monotonic_violations) and any violation listed.

Writes DIR/jtol.json and DIR/jtol.txt (the table) and prints the table, the wall and CPU time. Processes side by
side (--jobs): each search is sequential in one process and depends on nothing else, so the results do not
depend on --jobs. --short: QR at 10 MHz alone, the sweep's three seeds and start phases, printing jtol_uipp_10mhz = N (the model
bench's figure; where the estimate is above 1e-12 at every amplitude tried, no figure and exit 2). A bad
argument or params file exits 1 with a message.
"""
import os

# one thread a process (numpy's BLAS would otherwise spread each process over the machine's cores)
for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import re  # noqa: E402
import resource  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ProcessPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import jtol, modes  # noqa: E402
from model import params as mp  # noqa: E402

FREQS_MHZ = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 7.0, 10.0, 14.0, 20.0, 50.0)
PPMS = (1000.0, -1000.0)
RUNS_FULL = ((1, 0.0), (2, 2 * math.pi / 3), (3, 4 * math.pi / 3))   # (seed, start phase) pairs
RUNS_LOW = ((1, 0.0),)
LOW_BELOW_HZ = 1e6
NEIGHBOURS_FROM_HZ = 20e6
COMPARE = {10e6: True, 50e6: False}     # frequency: the eye of the extra search (neighbours moved or not)
RESOLUTION = 0.02
FACTOR = 1.25
START_ABOVE_SLEW_UI = 0.25
SETTLE_WORDS = 200
SHORT_FREQ_HZ = 10e6
SHORT_RUNS = RUNS_FULL   # the sweep's own runs at 10 MHz: three seeds at three start phases, each ppm
CHECKS = (0.95,)         # a point at 0.95 x the tolerance found, checked after each search


def logic_latency(root=ROOT):
    """The loop latency the logic states once as 'latency_words = N' (rtl/giquart_logic.sv)."""
    text = (root / "rtl" / "giquart_logic.sv").read_text()
    found = re.findall(r"latency_words = ([0-9]+)", text)
    if len(found) != 1:
        raise ValueError(f"rtl/giquart_logic.sv must state its loop latency once as 'latency_words = N' "
                         f"(found {len(found)})")
    return int(found[0])


def run_list(freq_hz, pairs=None):
    pairs = pairs if pairs is not None else (RUNS_LOW if freq_hz < LOW_BELOW_HZ else RUNS_FULL)
    return [(ppm, seed, ph) for seed, ph in pairs for ppm in PPMS]


def a_max(freq_hz, mode):
    """The largest amplitude the lane takes (pi A f UI below 1), with a margin, and at most 50 UI."""
    return min(50.0, 0.9 / (math.pi * freq_hz * modes.UI_S[mode]))


def search_task(me, freq_hz, neighbours, runs, latency, full=False, resolution=RESOLUTION):
    """One mode's search at one frequency; returns its record (JSON-ready)."""
    t0 = time.process_time()
    mode = me.mode
    cache = {}
    order = list(runs)
    words = jtol.run_length_words(freq_hz)
    details = []

    def fn(a):
        est = jtol.estimate_point(me, a, freq_hz, order, latency, settle_words=SETTLE_WORDS, words=words,
                                  neighbours=neighbours, cache=cache,
                                  stop_above=None if (full or neighbours) else jtol.TARGET)
        details.append({k: est[k] for k in ("amplitude_ui_pp", "log10_ber", "worst_ppm", "worst_seed",
                                            "worst_start_phase_rad", "complete")}
                       | {"runs": [{k: r[k] for k in ("ppm", "seed", "start_phase_rad", "log10_ber",
                                                        "samplers_log10_ber", "tau_min_s", "tau_max_s")}
                                   for r in est["runs"]]})
        worst = (est["worst_ppm"], est["worst_seed"], est["worst_start_phase_rad"])
        order.sort(key=lambda r: r != worst)      # the worst run first at the next point
        return est["log10_ber"], est["complete"]

    slew_line = jtol.expected_uipp(freq_hz, mode)
    top = a_max(freq_hz, mode)
    a0 = min(slew_line + START_ABOVE_SLEW_UI, top)
    res = jtol.search(fn, a0, resolution=resolution, factor=FACTOR, a_min=1e-3, a_max=top, checks=CHECKS)
    bits = words * modes.bits_per_word(mode)
    return {"mode": mode, "freq_hz": freq_hz, "neighbours": neighbours, "tolerance_ui_pp": res["tolerance"],
            "fail_ui_pp": res["fail"], "points": res["points"], "monotonic": res["monotonic"],
            "violations": res["violations"], "resolution": resolution, "expected_ui_pp": slew_line,
            "expected_nominal_ui_pp": jtol.expected_uipp(freq_hz, mode, slew=jtol.SLEW_ONE_CODE_A_WORD_PPM),
            "ratio": None if res["tolerance"] is None else res["tolerance"] / slew_line,
            "slew_ppm": jtol.slew_ppm(mode), "words": words, "settle_words": SETTLE_WORDS,
            "runs": [list(r) for r in runs], "bits_per_run": bits, "bits_per_point": bits * len(runs),
            "a0_ui_pp": a0, "a_max_ui_pp": top, "details": details, "cpu_s": time.process_time() - t0}


def safe_search_task(me, freq_hz, neighbours, runs, latency, full=False):
    """search_task, with a search that raises recorded as an error (the sweep then fails at its end, after
    writing every other result)."""
    try:
        return search_task(me, freq_hz, neighbours, runs, latency, full)
    except Exception as e:      # noqa: BLE001 - recorded and failed on, never passed over
        words = jtol.run_length_words(freq_hz)
        return {"mode": me.mode, "freq_hz": freq_hz, "neighbours": neighbours, "error": f"{type(e).__name__}: {e}",
                "tolerance_ui_pp": None, "fail_ui_pp": None, "points": [], "monotonic": False, "violations": [],
                "resolution": RESOLUTION, "expected_ui_pp": jtol.expected_uipp(freq_hz, me.mode),
                "expected_nominal_ui_pp": None, "ratio": None, "slew_ppm": jtol.slew_ppm(me.mode),
                "words": words, "settle_words": SETTLE_WORDS, "runs": [list(r) for r in runs],
                "bits_per_run": words * modes.bits_per_word(me.mode),
                "bits_per_point": words * modes.bits_per_word(me.mode) * len(runs), "details": [], "cpu_s": 0.0}


def mode_eye(params, mode):
    me = jtol.ModeEye(mp.for_mode(params, mode), mode)
    me.eye._y = None          # the eye's waveforms are rebuilt where needed: not shipped between processes
    return me


def sweep(params, modes_list, freqs_hz, latency, jobs=1, full=False):
    tasks = []
    for m in modes_list:
        for f in freqs_hz:
            tasks.append((m, f, f >= NEIGHBOURS_FROM_HZ, "sweep"))
            if f in COMPARE and COMPARE[f] != (f >= NEIGHBOURS_FROM_HZ):
                tasks.append((m, f, COMPARE[f], "compare"))
    # the long searches first (the lowest frequencies' long runs, the moved neighbours' eyes)
    cost = {t: (jtol.run_length_words(t[1]) + SETTLE_WORDS) * len(run_list(t[1])) * (3 if t[2] else 1)
            for t in tasks}
    order = sorted(tasks, key=lambda t: -cost[t])
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            eyes = dict(zip(modes_list, pool.map(mode_eye, [params] * len(modes_list), modes_list)))
            futs = {t: pool.submit(safe_search_task, eyes[t[0]], t[1], t[2], run_list(t[1]), latency, full)
                    for t in order}
            done = {t: f.result() for t, f in futs.items()}
    else:
        eyes = {m: mode_eye(params, m) for m in modes_list}
        done = {t: safe_search_task(eyes[t[0]], t[1], t[2], run_list(t[1]), latency, full) for t in order}
    results = []
    for t in tasks:
        r = done[t]
        r["role"] = t[3]
        results.append(r)
    add_margin_line(results)
    return results


def add_margin_line(results):
    """Each result's slew line raised by the error the eye's margin absorbs (model.jtol.margin_factor), the
    margin taken as half the mode's tolerance at the sweep's highest frequency (where the loop no longer
    follows): expected_margin_ui_pp and ratio_margin (tolerance over it)."""
    for m in {r["mode"] for r in results}:
        rs = [r for r in results if r["mode"] == m and r["role"] == "sweep"]
        top = max(rs, key=lambda r: r["freq_hz"])
        if top["tolerance_ui_pp"] is None:
            continue
        margin_s = 0.5 * top["tolerance_ui_pp"] * modes.UI_S[m]
        for r in results:
            if r["mode"] != m:
                continue
            r["margin_s"] = margin_s
            r["expected_margin_ui_pp"] = r["expected_ui_pp"] * jtol.margin_factor(r["freq_hz"], m, margin_s)
            r["ratio_margin"] = (None if r["tolerance_ui_pp"] is None
                                 else r["tolerance_ui_pp"] / r["expected_margin_ui_pp"])


def fmt(v, spec=".3g"):
    return "-" if v is None else format(v, spec)


def table(results, modes_list, freqs_hz):
    lines = ["# jitter tolerance (UI pp of each mode's UI) at log10 BER <= -12, the model's statistical estimate;",
             "# exp: the slew line (slew_ppm - 1000) / (pi f UI); ratio = tolerance / exp; r_m = tolerance / (exp x "
             "margin_factor): the slew line raised by the error the eye's margin (half the tolerance at the highest "
             "frequency) absorbs; N: the eye's neighbours moved by the jitter",
             f"{'f_MHz':>7} " + " ".join(f"{m + '_uipp':>9} {m + '_exp':>8} {m + '_ratio':>8} {m + '_r_m':>7}"
                                          for m in modes_list)]
    by = {(r["mode"], r["freq_hz"], r["role"]): r for r in results}
    for f in freqs_hz:
        cells = []
        for m in modes_list:
            r = by[(m, f, "sweep")]
            tol = ("error" if "error" in r else fmt(r["tolerance_ui_pp"], ".4g")) + ("N" if r["neighbours"] else " ")
            cells.append(f"{tol:>9} {fmt(r['expected_ui_pp'], '.4g'):>8} {fmt(r['ratio'], '.3f'):>8} "
                         f"{fmt(r.get('ratio_margin'), '.3f'):>7}")
        lines.append(f"{f / 1e6:>7g} " + " ".join(cells))
    lines.append("# the eye with and without the neighbours moved (UI pp)")
    for f in sorted(COMPARE):
        if f not in freqs_hz:
            continue
        for m in modes_list:
            pair = {by[k]["neighbours"]: by[k] for k in ((m, f, "sweep"), (m, f, "compare")) if k in by}
            if len(pair) == 2:
                a, b = pair[False]["tolerance_ui_pp"], pair[True]["tolerance_ui_pp"]
                lines.append(f"compare {m} {f / 1e6:g} MHz: without {fmt(a, '.4g')}, with {fmt(b, '.4g')}"
                             + (f" ({100 * (b / a - 1):+.1f} %)" if a and b else ""))
    for m in modes_list:
        ms = next((r["margin_s"] for r in results if r["mode"] == m and "margin_s" in r), None)
        lines.append(f"# {m}: slew {jtol.slew_ppm(m):.0f} ppm ({jtol.slew_fraction(m):.3f} of one code a word, "
                     f"{jtol.SLEW_ONE_CODE_A_WORD_PPM:.0f} ppm); margin for r_m "
                     f"{fmt(None if ms is None else 1e12 * ms, '.4g')} ps")
    bad = [r for r in results if not r["monotonic"]]
    for r in bad:
        for v in r["violations"]:
            side = ("a pass above a fail" if v[1] > jtol.TARGET >= v[3] else
                    "both above the target" if v[3] > jtol.TARGET else "both at or below the target")
            lines.append(f"non-monotonic: {r['mode']} {r['freq_hz'] / 1e6:g} MHz ({'with' if r['neighbours'] else 'without'}"
                         f" neighbours): {v[0]:.4g} UI pp gives {v[1]:.4g}, {v[2]:.4g} UI pp gives {v[3]:.4g} ({side})")
    lines.append(f"non_monotonic_searches = {len(bad)}")
    errors = [r for r in results if "error" in r]
    for r in errors:
        lines.append(f"error: {r['mode']} {r['freq_hz'] / 1e6:g} MHz ({'with' if r['neighbours'] else 'without'} "
                     f"neighbours): {r['error']}")
    lines.append(f"failed_searches = {len(errors)}")
    for r in results:
        lines.append(f"# {r['mode']} {r['freq_hz'] / 1e6:g} MHz {r['role']}: {len(r['points'])} points, "
                     f"{len(r['runs'])} runs a point of {r['words']} words ({r['bits_per_run']} bits) after "
                     f"{r['settle_words']}, bits a point {r['bits_per_point']}, fail at {fmt(r['fail_ui_pp'], '.4g')}, "
                     f"cpu {r['cpu_s']:.0f} s")
    return "\n".join(lines)


def parse_list(text, name, cast=float):
    try:
        vals = [cast(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise ValueError(f"--{name} is a comma-separated list, not {text!r}") from None
    if not vals:
        raise ValueError(f"--{name} is empty")
    return vals


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--short", action="store_true", help="QR at 10 MHz alone: jtol_uipp_10mhz")
    ap.add_argument("--out", help="folder for jtol.json and jtol.txt")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--modes", default=",".join(modes.MODES))
    ap.add_argument("--freqs-mhz", default=",".join(f"{f:g}" for f in FREQS_MHZ))
    ap.add_argument("--loop-latency-words", type=int, default=None)
    ap.add_argument("--full", action="store_true", help="every run at every point (no stop at a failing run)")
    a = ap.parse_args(argv)
    wall0, cpu0 = time.time(), time.process_time()
    try:
        if a.jobs < 1:
            raise ValueError(f"--jobs is at least 1, not {a.jobs}")
        p = mp.load(a.params)
        latency = logic_latency() if a.loop_latency_words is None else a.loop_latency_words
        if latency < 0:
            raise ValueError(f"--loop-latency-words is at least 0, not {latency}")
        if a.short:
            me = mode_eye(p, "qr")
            r = search_task(me, SHORT_FREQ_HZ, SHORT_FREQ_HZ >= NEIGHBOURS_FROM_HZ, run_list(SHORT_FREQ_HZ, SHORT_RUNS),
                            latency, a.full)
            if r["tolerance_ui_pp"] is None:
                # a result, not a failed run: the lane's estimate is above 1e-12 even at the smallest amplitude
                # (the eye closed at 1e-12 without jitter, as under a broken clock): no tolerance; exit 2
                print(f"# jtol_uipp_10mhz: none: the estimate is above 1e-12 at every amplitude tried, down to "
                      f"{min(pt[0] for pt in r['points']):.3g} UI pp (QR, 10 MHz, the specification's loop, "
                      "+-1000 ppm)")
                print(f"jtol_points_10mhz = {len(r['points'])}")
                print(f"jtol_cpu_s = {time.process_time() - cpu0:.1f}")
                return 2
            print(f"jtol_uipp_10mhz = {r['tolerance_ui_pp']:.4g}")
            print(f"jtol_fail_uipp_10mhz = {fmt(r['fail_ui_pp'], '.4g')}")
            print(f"jtol_expected_uipp_10mhz = {r['expected_ui_pp']:.4g}")
            print(f"jtol_points_10mhz = {len(r['points'])}")
            print(f"jtol_monotonic_10mhz = {int(r['monotonic'])}")
            print(f"jtol_bits_per_point_10mhz = {r['bits_per_point']}")
            print("# jtol_uipp_10mhz: QR, 10 MHz sinusoidal jitter on the transmitter, the specification's loop at "
                  "+-1000 ppm (seeds 1, 2, 3 at start phases 0, 120, 240 degrees, as the sweep), the largest amplitude (UI pp, 2 % resolution) at which the "
                  "model's statistical estimate stays at or below 1e-12 (bench/model/jtol.py)")
            print(f"jtol_cpu_s = {time.process_time() - cpu0:.1f}")
            return 0
        modes_list = [modes.check(m) for m in parse_list(a.modes, "modes", str)]
        freqs = [f * 1e6 for f in parse_list(a.freqs_mhz, "freqs-mhz")]
        if any(not f > 0 for f in freqs):
            raise ValueError("--freqs-mhz: every frequency is above 0")
        if not a.out:
            raise ValueError("--out is needed for the sweep")
        results = sweep(p, modes_list, freqs, latency, a.jobs, a.full)
    except (mp.ParamsError, ValueError, OSError) as e:
        print(f"jtol: {e}", file=sys.stderr)
        return 1
    wall = time.time() - wall0
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - cpu0 + ch.ru_utime + ch.ru_stime
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "jtol.json").write_text(json.dumps({"params": str(a.params), "latency_words": latency, "jobs": a.jobs,
                                               "wall_s": wall, "cpu_s": cpu, "full": a.full,
                                               "neighbours_from_hz": NEIGHBOURS_FROM_HZ, "results": results}) + "\n")
    text = table(results, modes_list, freqs)
    text += f"\nwall_s = {wall:.0f}\ncpu_s = {cpu:.0f}\njobs = {a.jobs}\nparams = {a.params}\nlatency_words = {latency}"
    (out / "jtol.txt").write_text(text + "\n")
    print(text)
    if any("error" in r for r in results):
        print("jtol: a search failed (its error above); the other results are written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
