"""Jitter tolerance of each data-rate mode and of both loops on the model: at each frequency the bracket of
sinusoidal jitter (UI pp) at which the statistical estimate stays at or below 1e-12 (model/jtol.py).

    python bench/model/jtol.py PARAMS.json [--out DIR] [--jobs N] [--modes qr,hr,fr] [--loops ship,spec]
        [--freqs-mhz 0.1,...] [--loop-latency-words L] [--full] [--compare]
    python bench/model/jtol.py --short PARAMS.json [--loops ship[,spec]] [--loop-latency-words L]

PARAMS.json: a model bench run's params (the quarter rate's; model.params.for_mode gives each mode's). The
loops (--loops): 'ship', the tracking mode that the firmware sets after lock (model.track(..., holdoff=True),
LOOP_CFG.HOLDOFF = 1, the second-order loop, its frequency path settled on the offset during the settling
words), and 'spec', the specification's loop
(holdoff=False, LOOP_CFG.HOLDOFF = 0); the latency is the logic's (rtl/giquart_logic.sv's statement
'latency_words = N', or given).

At each loop, mode and frequency: RUNS, seed 1 at jitter start phase 0 and seed 2 at pi, each at +1000 and
-1000 ppm (4 runs a point), the same runs at every amplitude tried (common random numbers: a run's noise and
random jitter come from its seed, so two amplitudes differ by the jitter alone). Each run tracks
run_words(f) words, at least PERIODS_HIGH (10) jitter periods from 1 MHz up, PERIODS_LOW (3) below, and at
least MIN_WORDS (400), after SETTLE_WORDS (600) of settling from the reference code (the tracking mode's frequency
path learns the +-1000 ppm offset in some 200 words, so that the measured words are the mode's). The estimate
(model.jtol.estimate_point): the worst run's lane log10 BER (the mean of the mode's data samplers'); from
NEIGHBOURS_FROM_HZ up the eye's neighbours move with the jitter (JitterEye, 8 phase bins). Search
(model.jtol.search): two-figure amplitudes, from a start (both loops: the specification's slew line plus
0.25 UI) times or divided by FACTOR until the verdict changes, then bisection on the two-figure grid; it stops,
by count, when the two ends are adjacent two-figure values or after MAX_POINTS amplitudes, and then checks CHECKS (0.95) x the passing end. Each point is its bracket:
the largest passing and the smallest failing amplitude tried (the curve's point the passing end); a fail below
the passing end (an inverted bracket) is listed with the monotonic check's violations. A failing point's runs
stop at the first run above 1e-12 (its value then a lower bound; --full runs them all), the run that was worst
at the last point first. --compare adds searches at 10 and 50 MHz with the other eye (COMPARE).

Writes DIR/jtol.json and DIR/jtol.txt (the table) and prints the table, the wall and CPU time. Processes side by
side (--jobs): each search is sequential in one process and depends on nothing else, so the results do not
depend on --jobs. --short: QR at 10 MHz alone, the sweep's runs there, the loops of --loops (default 'ship'):
jtol_uipp_10mhz (the tracking mode, the model bench's figure) and, with 'spec', jtol_uipp_10mhz_spec; where
the estimate is above 1e-12 at every amplitude tried, no figure for that loop and exit 2. A bad argument or
params file exits 1 with a message.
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

FREQS_MHZ = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0, 50.0)
PPMS = (1000.0, -1000.0)
RUNS = ((1, 0.0), (2, math.pi))      # (seed, start phase) pairs, each at both ppm
LOOPS = {"ship": True, "spec": False}   # the loop's name: model.track's holdoff
LOOP_NAMES = {"ship": "the tracking mode (LOOP_CFG.HOLDOFF = 1, the loop that ships)",
              "spec": "the specification's loop (LOOP_CFG.HOLDOFF = 0)"}
HIGH_FROM_HZ = 1e6
PERIODS_HIGH = 10        # jitter periods a run from 1 MHz up
PERIODS_LOW = 3          # below 1 MHz (a run of three periods passes every phase of the jitter)
MIN_WORDS = 400
NEIGHBOURS_FROM_HZ = 20e6
COMPARE = {10e6: True, 50e6: False}     # frequency: the eye of the extra search (neighbours moved or not)
FACTOR = 1.25
MAX_POINTS = 14          # the search's count: amplitudes tried before the check
START_ABOVE_SLEW_UI = 0.25
SETTLE_WORDS = 600
SHORT_FREQ_HZ = 10e6
CHECKS = (0.95,)         # a point at 0.95 x the passing end, checked after each search


def logic_latency(root=ROOT):
    """The loop latency the logic states once as 'latency_words = N' (rtl/giquart_logic.sv)."""
    text = (root / "rtl" / "giquart_logic.sv").read_text()
    found = re.findall(r"latency_words = ([0-9]+)", text)
    if len(found) != 1:
        raise ValueError(f"rtl/giquart_logic.sv must state its loop latency once as 'latency_words = N' "
                         f"(found {len(found)})")
    return int(found[0])


def run_words(freq_hz):
    """Words tracked a run after settling: PERIODS_HIGH jitter periods from HIGH_FROM_HZ up, PERIODS_LOW below,
    at least MIN_WORDS."""
    periods = PERIODS_HIGH if freq_hz >= HIGH_FROM_HZ else PERIODS_LOW
    return jtol.run_length_words(freq_hz, periods=periods, min_words=MIN_WORDS)


def run_list(freq_hz=None, pairs=RUNS):
    """(ppm, seed, start phase) of each run: every (seed, phase) pair at both ppm; the same at every amplitude
    and every frequency."""
    return [(ppm, seed, ph) for seed, ph in pairs for ppm in PPMS]


def a_max(freq_hz, mode):
    """The largest amplitude the lane takes (pi A f UI below 1), with a margin, and at most 50 UI."""
    return min(50.0, 0.9 / (math.pi * freq_hz * modes.UI_S[mode]))


def start_ui_pp(freq_hz, mode, loop):
    """Where a search starts (only that: the bracket does not depend on it where the estimate rises with the
    amplitude): both loops at the specification's slew line plus START_ABOVE_SLEW_UI, at most a_max. The
    tracking mode starts there too: released (twelve decisions the same way in a row), it steps on every
    decision as the specification's loop does, and that is what it does at the large amplitudes of the low
    frequencies. Its old start, a quarter of this (at least 0.3 UI pp), was for the hold-off loop, whose rate
    gate handed the large slopes to the specification's loop with a lag; on the second-order loop it would
    cost six or seven passing amplitudes on the way up (in QR at 0.2 MHz the shipped loop passes 9.3 and fails
    9.9 UI pp against a slew line of 8.96, at 1 MHz passes 2.0 and fails 2.2 against 1.79: the probe
    build/co/probe_start, the model on the slow params of the clean-clone CI run of e1d6441)."""
    loop_name(loop)
    return min(jtol.expected_uipp(freq_hz, mode) + START_ABOVE_SLEW_UI, a_max(freq_hz, mode))


def loop_name(loop):
    if loop not in LOOPS:
        raise ValueError(f"a loop is one of {tuple(LOOPS)}, not {loop!r}")
    return loop


def search_task(me, freq_hz, neighbours, runs, latency, loop="ship", full=False, tracker=None):
    """One loop's and mode's search at one frequency; returns its record (JSON-ready)."""
    t0 = time.process_time()
    mode = me.mode
    holdoff = LOOPS[loop_name(loop)]
    cache = {}
    order = list(runs)
    words = run_words(freq_hz)
    details = []

    def fn(a):
        est = jtol.estimate_point(me, a, freq_hz, order, latency, settle_words=SETTLE_WORDS, words=words,
                                  neighbours=neighbours, cache=cache, holdoff=holdoff, tracker=tracker,
                                  stop_above=None if (full or neighbours) else jtol.TARGET)
        details.append({k: est[k] for k in ("amplitude_ui_pp", "log10_ber", "worst_ppm", "worst_seed",
                                            "worst_start_phase_rad", "complete")}
                       | {"runs": [{k: r[k] for k in ("ppm", "seed", "start_phase_rad", "log10_ber",
                                                        "samplers_log10_ber", "tau_min_s", "tau_max_s",
                                                        "engaged_words", "blocked_steps", "words")}
                                   for r in est["runs"]]})
        worst = (est["worst_ppm"], est["worst_seed"], est["worst_start_phase_rad"])
        order.sort(key=lambda r: r != worst)      # the worst run first at the next point
        return est["log10_ber"], est["complete"]

    slew_line = jtol.expected_uipp(freq_hz, mode)
    top = a_max(freq_hz, mode)
    a0 = start_ui_pp(freq_hz, mode, loop)
    res = jtol.search(fn, a0, factor=FACTOR, a_min=1e-3, a_max=top, max_points=MAX_POINTS, checks=CHECKS)
    bits = words * modes.bits_per_word(mode)
    engaged = None
    at_pass = [d for d in details if d["amplitude_ui_pp"] == res["pass_ui_pp"]]
    if at_pass and all(r["words"] for r in at_pass[0]["runs"]):
        engaged = min(r["engaged_words"] / r["words"] for r in at_pass[0]["runs"])
    return {"loop": loop, "holdoff": holdoff, "mode": mode, "freq_hz": freq_hz, "neighbours": neighbours,
            "pass_ui_pp": res["pass_ui_pp"], "fail_ui_pp": res["fail_ui_pp"], "inverted": res["inverted"],
            "conservative_ui_pp": res["conservative_ui_pp"], "bracket": jtol.bracket_text(res["pass_ui_pp"],
                                                                                         res["fail_ui_pp"]),
            "stop": res["stop"], "max_points": MAX_POINTS, "factor": FACTOR, "checks": list(CHECKS),
            "points": res["points"], "monotonic": res["monotonic"], "violations": res["violations"],
            "expected_ui_pp": slew_line,
            "expected_nominal_ui_pp": jtol.expected_uipp(freq_hz, mode, slew=jtol.SLEW_ONE_CODE_A_WORD_PPM),
            "ratio": None if res["pass_ui_pp"] is None else res["pass_ui_pp"] / slew_line,
            "engaged_fraction_at_pass": engaged,
            "slew_ppm": jtol.slew_ppm(mode), "words": words, "settle_words": SETTLE_WORDS,
            "periods_per_run": words * jtol.WORD_S * freq_hz,
            "runs": [list(r) for r in runs], "bits_per_run": bits, "bits_per_point": bits * len(runs),
            "a0_ui_pp": a0, "a_max_ui_pp": top, "details": details, "cpu_s": time.process_time() - t0}


def safe_search_task(me, freq_hz, neighbours, runs, latency, loop, full=False):
    """search_task, with a search that raises recorded as an error (the sweep then fails at its end, after
    writing every other result)."""
    try:
        return search_task(me, freq_hz, neighbours, runs, latency, loop, full)
    except Exception as e:      # noqa: BLE001 - recorded and failed on, never passed over
        words = run_words(freq_hz)
        return {"loop": loop, "holdoff": LOOPS.get(loop), "mode": me.mode, "freq_hz": freq_hz,
                "neighbours": neighbours, "error": f"{type(e).__name__}: {e}", "pass_ui_pp": None,
                "fail_ui_pp": None, "inverted": False, "conservative_ui_pp": None, "bracket": "error",
                "stop": "error", "points": [], "monotonic": False, "violations": [],
                "expected_ui_pp": jtol.expected_uipp(freq_hz, me.mode), "expected_nominal_ui_pp": None,
                "ratio": None, "engaged_fraction_at_pass": None, "slew_ppm": jtol.slew_ppm(me.mode),
                "words": words, "settle_words": SETTLE_WORDS, "periods_per_run": words * jtol.WORD_S * freq_hz,
                "runs": [list(r) for r in runs], "bits_per_run": words * modes.bits_per_word(me.mode),
                "bits_per_point": words * modes.bits_per_word(me.mode) * len(runs), "details": [], "cpu_s": 0.0}


def mode_eye(params, mode):
    me = jtol.ModeEye(mp.for_mode(params, mode), mode)
    me.eye._y = None          # the eye's waveforms are rebuilt where needed: not shipped between processes
    return me


def sweep(params, loops, modes_list, freqs_hz, latency, jobs=1, full=False, compare=False):
    """Every loop's, mode's and frequency's search (and with compare the other eye's at COMPARE), each its
    record with its role ('sweep' or 'compare'), in the order of loops, modes and frequencies."""
    loops = [loop_name(lp) for lp in loops]
    tasks = []
    for lp in loops:
        for m in modes_list:
            for f in freqs_hz:
                tasks.append((lp, m, f, f >= NEIGHBOURS_FROM_HZ, "sweep"))
                if compare and f in COMPARE and COMPARE[f] != (f >= NEIGHBOURS_FROM_HZ):
                    tasks.append((lp, m, f, COMPARE[f], "compare"))
    # the long searches first (the lowest frequencies' long runs, the moved neighbours' eyes)
    cost = {t: (run_words(t[2]) + SETTLE_WORDS) * (3 if t[3] else 1) for t in tasks}
    order = sorted(tasks, key=lambda t: -cost[t])
    runs = run_list()
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs) as pool:
            eyes = dict(zip(modes_list, pool.map(mode_eye, [params] * len(modes_list), modes_list)))
            futs = {t: pool.submit(safe_search_task, eyes[t[1]], t[2], t[3], runs, latency, t[0], full)
                    for t in order}
            done = {t: f.result() for t, f in futs.items()}
    else:
        eyes = {m: mode_eye(params, m) for m in modes_list}
        done = {t: safe_search_task(eyes[t[1]], t[2], t[3], runs, latency, t[0], full) for t in order}
    results = []
    for t in tasks:
        r = done[t]
        r["role"] = t[4]
        results.append(r)
    return results


def fmt(v, spec=".3g"):
    return "-" if v is None else format(v, spec)


def table(results, loops, modes_list, freqs_hz):
    lines = ["# jitter tolerance at log10 BER <= -12, the model's statistical estimate: each point its bracket, "
             "the largest passing / the smallest failing amplitude tried (UI pp of each mode's UI, two significant "
             "figures); the curve's point is the passing end",
             "# exp: the specification's loop's slew line (slew_ppm - 1000) / (pi f UI); ratio = passing end / exp; "
             "eng: the tracking mode's words with the hold-off engaged at the passing end (the least of its runs); "
             "N: the eye's neighbours moved by the jitter; !: a fail below the passing end (inverted)"]
    by = {(r["loop"], r["mode"], r["freq_hz"], r["role"]): r for r in results}
    for lp in loops:
        lines.append(f"## {lp}: {LOOP_NAMES[lp]}")
        lines.append(f"{'f_MHz':>7} " + " ".join(f"{m + ' pass / fail':>16} {m + '_exp':>8} {m + '_ratio':>8} "
                                                  f"{m + '_eng':>6}" for m in modes_list))
        for f in freqs_hz:
            cells = []
            for m in modes_list:
                r = by[(lp, m, f, "sweep")]
                br = r["bracket"] + ("N" if r["neighbours"] else " ") + ("!" if r["inverted"] else " ")
                eng = r.get("engaged_fraction_at_pass")
                cells.append(f"{br:>16} {fmt(r['expected_ui_pp'], '.4g'):>8} {fmt(r['ratio'], '.3f'):>8} "
                             f"{fmt(eng, '.2f') if lp == 'ship' else '':>6}")
            lines.append(f"{f / 1e6:>7g} " + " ".join(cells))
    compares = [r for r in results if r["role"] == "compare"]
    if compares:
        lines.append("# the eye with and without the neighbours moved (UI pp, bracket)")
    for r in compares:
        other = by.get((r["loop"], r["mode"], r["freq_hz"], "sweep"))
        lines.append(f"compare {r['loop']} {r['mode']} {r['freq_hz'] / 1e6:g} MHz: "
                     f"{'with' if r['neighbours'] else 'without'} {r['bracket']}, "
                     f"{'with' if other['neighbours'] else 'without'} {other['bracket']}")
    for m in modes_list:
        lines.append(f"# {m}: the specification's loop's slew {jtol.slew_ppm(m):.0f} ppm ({jtol.slew_fraction(m):.3f} "
                     f"of one code a word, {jtol.SLEW_ONE_CODE_A_WORD_PPM:.0f} ppm)")
    bad = [r for r in results if not r["monotonic"]]
    for r in bad:
        for v in r["violations"]:
            side = ("a pass above a fail" if v[1] > jtol.TARGET >= v[3] else
                    "both above the target" if v[3] > jtol.TARGET else "both at or below the target")
            lines.append(f"non-monotonic: {r['loop']} {r['mode']} {r['freq_hz'] / 1e6:g} MHz "
                         f"({'with' if r['neighbours'] else 'without'} neighbours): {v[0]:.4g} UI pp gives "
                         f"{v[1]:.4g}, {v[2]:.4g} UI pp gives {v[3]:.4g} ({side})")
    lines.append(f"non_monotonic_searches = {len(bad)}")
    lines.append(f"inverted_brackets = {sum(1 for r in results if r['inverted'])}")
    counted = [r for r in results if r["stop"] == "count"]
    for r in counted:
        lines.append(f"stopped by count ({r['max_points']} amplitudes) before adjacent ends: {r['loop']} {r['mode']} "
                     f"{r['freq_hz'] / 1e6:g} MHz: {r['bracket']}")
    errors = [r for r in results if "error" in r]
    for r in errors:
        lines.append(f"error: {r['loop']} {r['mode']} {r['freq_hz'] / 1e6:g} MHz "
                     f"({'with' if r['neighbours'] else 'without'} neighbours): {r['error']}")
    lines.append(f"failed_searches = {len(errors)}")
    for r in results:
        lines.append(f"# {r['loop']} {r['mode']} {r['freq_hz'] / 1e6:g} MHz {r['role']}: {len(r['points'])} points "
                     f"(stop: {r['stop']}), {len(r['runs'])} runs a point of {r['words']} words "
                     f"({r['periods_per_run']:.3g} jitter periods, {r['bits_per_run']} bits) after "
                     f"{r['settle_words']}, bits a point {r['bits_per_point']}, cpu {r['cpu_s']:.0f} s")
    return "\n".join(lines)


def parse_list(text, name, cast=float):
    try:
        vals = [cast(x.strip()) for x in text.split(",") if x.strip()]
    except ValueError:
        raise ValueError(f"--{name} is a comma-separated list, not {text!r}") from None
    if not vals:
        raise ValueError(f"--{name} is empty")
    return vals


def short(p, loops, latency, full, cpu0):
    """The model bench's figures at 10 MHz, QR: jtol_uipp_10mhz (the tracking mode) and, where asked,
    jtol_uipp_10mhz_spec; exit 2 where a loop's estimate is above 1e-12 at every amplitude tried."""
    me = mode_eye(p, "qr")
    rc = 0
    for lp in loops:
        tag = "" if lp == "ship" else "_" + lp
        r = search_task(me, SHORT_FREQ_HZ, SHORT_FREQ_HZ >= NEIGHBOURS_FROM_HZ, run_list(), latency, lp, full)
        what = (f"QR, 10 MHz sinusoidal jitter on the transmitter, {LOOP_NAMES[lp]} at +-1000 ppm (seeds 1 and 2 "
                f"at jitter start phases 0 and 180 degrees, {run_words(SHORT_FREQ_HZ)} words a run after {SETTLE_WORDS}, "
                "as the sweep)")
        if r["pass_ui_pp"] is None:
            # a result, not a failed run: the lane's estimate is above 1e-12 even at the smallest amplitude
            # (the eye closed at 1e-12 without jitter, as under a broken clock): no tolerance; exit 2
            print(f"# jtol_uipp_10mhz{tag}: none: the estimate is above 1e-12 at every amplitude tried, down to "
                  f"{min(pt[0] for pt in r['points']):.3g} UI pp ({what})")
            print(f"jtol_points_10mhz{tag} = {len(r['points'])}")
            rc = 2
            continue
        print(f"jtol_uipp_10mhz{tag} = {jtol.sig2_text(r['pass_ui_pp'])}")
        print(f"jtol_fail_uipp_10mhz{tag} = {jtol.sig2_text(r['fail_ui_pp'])}")
        print(f"jtol_points_10mhz{tag} = {len(r['points'])}")
        print(f"jtol_monotonic_10mhz{tag} = {int(r['monotonic'] and not r['inverted'])}")
        if lp == "ship":
            print(f"jtol_engaged_10mhz = {fmt(r['engaged_fraction_at_pass'], '.3f')}")
        print(f"# jtol_uipp_10mhz{tag}: {what}: the largest two-figure amplitude (UI pp) tried at which the model's "
              f"statistical estimate stays at or below 1e-12, jtol_fail_uipp_10mhz{tag} the smallest failing one "
              f"(stop: {r['stop']}; bench/model/jtol.py)")
        print(f"jtol_bits_per_point_10mhz{tag} = {run_words(SHORT_FREQ_HZ) * 16 * len(run_list())}")
    print(f"jtol_cpu_s{'' if loops == ['ship'] else '_' + '_'.join(loops)} = {time.process_time() - cpu0:.1f}")
    return rc


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--short", action="store_true", help="QR at 10 MHz alone: jtol_uipp_10mhz")
    ap.add_argument("--out", help="folder for jtol.json and jtol.txt")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--modes", default=",".join(modes.MODES))
    ap.add_argument("--loops", default=None, help="ship,spec (the sweep's default; --short: ship)")
    ap.add_argument("--freqs-mhz", default=",".join(f"{f:g}" for f in FREQS_MHZ))
    ap.add_argument("--loop-latency-words", type=int, default=None)
    ap.add_argument("--full", action="store_true", help="every run at every point (no stop at a failing run)")
    ap.add_argument("--compare", action="store_true", help="the other eye's searches at 10 and 50 MHz too")
    a = ap.parse_args(argv)
    wall0, cpu0 = time.time(), time.process_time()
    try:
        if a.jobs < 1:
            raise ValueError(f"--jobs is at least 1, not {a.jobs}")
        loops = [loop_name(x) for x in parse_list(a.loops or ("ship" if a.short else "ship,spec"), "loops", str)]
        if len(set(loops)) != len(loops):
            raise ValueError(f"--loops names a loop twice: {a.loops!r}")
        p = mp.load(a.params)
        latency = logic_latency() if a.loop_latency_words is None else a.loop_latency_words
        if latency < 0:
            raise ValueError(f"--loop-latency-words is at least 0, not {latency}")
        if a.short:
            return short(p, loops, latency, a.full, cpu0)
        modes_list = [modes.check(m) for m in parse_list(a.modes, "modes", str)]
        freqs = [f * 1e6 for f in parse_list(a.freqs_mhz, "freqs-mhz")]
        if any(not f > 0 for f in freqs):
            raise ValueError("--freqs-mhz: every frequency is above 0")
        if not a.out:
            raise ValueError("--out is needed for the sweep")
        results = sweep(p, loops, modes_list, freqs, latency, a.jobs, a.full, a.compare)
    except (mp.ParamsError, ValueError, OSError) as e:
        print(f"jtol: {e}", file=sys.stderr)
        return 1
    wall = time.time() - wall0
    ch = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - cpu0 + ch.ru_utime + ch.ru_stime
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "jtol.json").write_text(json.dumps({"params": str(a.params), "latency_words": latency, "jobs": a.jobs,
                                               "wall_s": wall, "cpu_s": cpu, "full": a.full, "loops": loops,
                                               "modes": modes_list, "freqs_hz": freqs,
                                               "neighbours_from_hz": NEIGHBOURS_FROM_HZ, "results": results}) + "\n")
    text = table(results, loops, modes_list, freqs)
    text += f"\nwall_s = {wall:.0f}\ncpu_s = {cpu:.0f}\njobs = {a.jobs}\nparams = {a.params}\nlatency_words = {latency}"
    (out / "jtol.txt").write_text(text + "\n")
    print(text)
    if any("error" in r for r in results):
        print("jtol: a search failed (its error above); the other results are written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
