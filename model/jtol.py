"""Jitter tolerance of giquart's loop on the model: sinusoidal jitter on the transmitter, the tracked positions,
the statistical eye, and a search over the jitter's amplitude at each frequency.

Frame (model/lane.py): bit k of the transmitter starts at its frame's time s_k plus
    J(s_k) = A/2 UI sin(2 pi f (s_k - t_first) + phase),
A in UI peak to peak of the mode's UI. The loop (model.loop, the specification's loop: LOOP_CFG.HOLDOFF = 0)
tracks on the time-domain lane (model/track.py), which gives each data sampler's position tau against the
jittered start of the bit it decides, and that bit's jitter phase psi.

The eye (model/stateye.py) is the decided bit's: bit 0 starts at 0. Its neighbours also move with the jitter:
bit k of the window starts at
    k UI + d_k(psi),   d_k(psi) = A/2 UI (sin(psi + 2 pi f k UI) - sin(psi)),
which is what JitterEye enumerates (the tail outside the window is left at its unjittered cursors, as the base
eye takes it at the eye's centre). d_k grows with f k UI: it is about A/2 UI 2 pi f k UI cos(psi) while
2 pi f k UI is small, so below about 10 MHz the neighbours hardly move against the decided bit. The positions
are binned by psi (PHASE_BINS bins), each bin's positions on the eye of its bin's centre phase.

The estimate at an amplitude (estimate_point): the lane's log10 BER as bench/model/estimate.py takes it, the
mean over the mode's data samplers (each with its own trip point, the noise and the random jitter), the worst of
+1000 and -1000 ppm and of the seeds (each run its own fixed seed and its own start phase of the jitter), for
one of the two loops: the specification's (holdoff False, LOOP_CFG.HOLDOFF = 0) or the tracking mode that the
firmware sets after lock and that ships (holdoff True: model.track's keyword, passed on unchanged). Common
random numbers: every amplitude tried at a frequency takes the same runs, (ppm, seed, start phase), and a run's
noise and random jitter come from its seed alone (model.lane draws the same numbers a call whatever the
amplitude), so two amplitudes differ by the jitter alone.

The amplitudes tried (search): two significant figures (0.34, 0.35, 1.1, 12, ...), so that each point is its
bracket, the largest passing and the smallest failing amplitude tried, exactly as printed.

Expected slope: the specification's loop moves at most one code (31.25 ps) a word (8 ns): 3,906 ppm. A word
steps only when early or late lead by more than three, so a pattern's word with three or fewer transitions
gives none, and the loop's slew in a mode is 3,906 ppm x the fraction of words that can step (slew_ppm: PRBS7
gives 0.976 in QR, 0.661 in HR, and in FR, whose count carries over words, a step for each four transitions,
0.425). Against a +-1000 ppm offset the loop follows the jitter while its slope, pi A f UI (s per s) at the most,
stays below slew - 1000 ppm, so at low frequencies
    A_pp(f) ~ (slew_ppm - 1000) 1e-6 / (pi f UI)     (UI pp; -20 dB a decade),
a little above it where the error that builds while the slope is over the slew stays inside the eye, and at
high frequencies the loop no longer follows and the tolerance flattens to the eye's own margin.
"""
import copy
import math
import numbers

import numpy as np
from scipy.special import logsumexp, ndtr

from model import modes
from model.stateye import LN10, StatEye, gaussian_convolve_log, log_ber_positions
from model.track import track

CODE_S = 31.25e-12
WORD_S = 8e-9
SLEW_ONE_CODE_A_WORD_PPM = CODE_S / WORD_S * 1e6      # 3,906.25 ppm
PHASE_BINS = 8
TARGET = -12.0
LOG10_FLOOR = -30.0       # estimates below are "below 1e-30": equal for the monotonic check
GRID_MARGIN_S = 40e-12    # a bin's eye spans its positions and this each side (20 sigma of 2 ps of jitter)


# --- the expected slope
def slew_fraction(mode, bits=None):
    """The fraction of words in which the loop steps when every transition votes the same way (the clock
    behind or ahead by more than the dither): a word whose transitions among its pairs (the bit before the
    word's first pair counted) pass the mode's threshold (model.loop.THRESHOLDS: QR more than three, HR and FR
    any). bits: the sent pattern (0/1), repeated; PRBS7 by default. Taken over 254 words
    (127 words hold every alignment of the 127-bit pattern on a word)."""
    from bench.measure.prbs import prbs7
    modes.check(mode)
    n = modes.bits_per_word(mode)
    if bits is None:
        pat = np.array(prbs7(127), int)
    else:
        pat = np.asarray(list(bits), int)
        if pat.size == 0 or not np.all((pat == 0) | (pat == 1)):
            raise ValueError("a bit pattern is a non-empty list of 0/1")
    words = 254
    seq = pat[np.arange(n * (words + 1) + 1) % len(pat)]
    from model.loop import THRESHOLDS
    steps = 0
    for w in range(1, words + 1):
        seg = seq[n * w - 1:n * w + n]
        tr = int(np.sum(seg[1:] != seg[:-1]))
        if tr > THRESHOLDS[mode]:
            steps += 1
    return steps / words


def slew_ppm(mode, bits=None):
    """The loop's fastest mean slew in a mode (ppm): one code a word times slew_fraction."""
    return SLEW_ONE_CODE_A_WORD_PPM * slew_fraction(mode, bits)


def expected_uipp(freq_hz, mode, ppm=1000.0, slew=None):
    """The slew limit's tolerance (UI pp of the mode's UI): (slew - |ppm|) 1e-6 / (pi f UI); slew defaults to
    slew_ppm(mode). Raises where the offset alone uses the whole slew."""
    if isinstance(freq_hz, bool) or not isinstance(freq_hz, numbers.Real) or not freq_hz > 0:
        raise ValueError(f"a frequency is a number > 0 Hz, not {freq_hz!r}")
    s = slew_ppm(mode) if slew is None else float(slew)
    if s <= abs(ppm):
        raise ValueError(f"the slew {s:g} ppm does not exceed the offset {ppm:g} ppm")
    return (s - abs(ppm)) * 1e-6 / (math.pi * freq_hz * modes.UI_S[modes.check(mode)])


def margin_factor(freq_hz, mode, margin_s, ppm=1000.0, slew=None):
    """1 + e: how far above the slew line the tolerance lies where the error that builds while the jitter's
    slope is over the slew may reach margin_s (s) before it turns back. With A = A_slew (1 + e) the slope
    pi A f UI cos(theta) less the slew's headroom S = (slew - |ppm|) 1e-6 is positive for |theta| < theta0,
    cos(theta0) = 1 / (1 + e), and the error it builds is
        E = S / (2 pi f) 2 (sqrt(2 e + e^2) - arccos(1 / (1 + e)))   (about S / (2 pi f) 4 sqrt(2) / 3 e^1.5);
    E = margin_s is solved for e by bisection. A first-order picture: the loop at its slew, the eye a fixed
    margin each way, the error's recovery and the loop's dither aside."""
    if not margin_s > 0:
        raise ValueError(f"the margin is above 0 s, not {margin_s!r}")
    s = (slew_ppm(mode) if slew is None else float(slew)) - abs(ppm)
    if s <= 0:
        raise ValueError("the offset takes the whole slew")
    scale = s * 1e-6 / (2 * math.pi * float(freq_hz))

    def err(e):
        return scale * 2 * (math.sqrt(2 * e + e * e) - math.acos(1 / (1 + e)))

    lo, hi = 0.0, 1.0
    while err(hi) < margin_s:
        hi *= 2
        if hi > 1e6:
            raise ValueError("no amplitude builds that margin")
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if err(mid) < margin_s else (lo, mid)
    return 1 + 0.5 * (lo + hi)


# --- the eye with its neighbours moved by the jitter
class JitterEye(StatEye):
    """A StatEye whose window bits start at k UI + d_k(psi) (the module's relation), on a part of the base
    eye's grid. Made from a base eye (of()), which it copies: the same centre tau_c, grid step, window and
    tail. Its voltage error rates are summed in linear terms (floored at 1e-300), which equals the base
    eye's log-domain sum wherever the rate is above that."""

    @classmethod
    def of(cls, base, sj_ui_pp, freq_hz, phase_rad, lo_s=None, hi_s=None):
        for name, v in (("sj_ui_pp", sj_ui_pp), ("freq_hz", freq_hz), ("phase_rad", phase_rad)):
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not np.isfinite(v):
                raise ValueError(f"{name} is a finite number, not {v!r}")
        if sj_ui_pp < 0 or freq_hz <= 0:
            raise ValueError("the jitter's amplitude is >= 0 and its frequency > 0")
        eye = copy.copy(base)
        eye.__class__ = cls
        ui = base.ui
        theta = 2 * np.pi * freq_hz * base.k * ui
        eye.shift_s = 0.5 * sj_ui_pp * ui * (np.sin(phase_rad + theta) - np.sin(phase_rad))
        keep = np.ones(len(base.tau), bool)
        if lo_s is not None:
            keep &= base.tau >= lo_s
        if hi_s is not None:
            keep &= base.tau <= hi_s
        idx = np.nonzero(keep)[0]
        if len(idx) < 2:
            raise ValueError("the grid's part holds fewer than two points")
        eye.tau = base.tau[idx[0]:idx[-1] + 1].copy()
        eye._y = None
        return eye

    def _pads(self):
        fe = self.fe
        pre = int(np.ceil(8 * fe.tau / self.dt)) + 2
        grid = self.tau[0] - fe.delay + (np.arange(len(self.tau) + pre) - pre) * self.dt
        tp = np.arange(len(fe.pulse)) * fe.dt
        P = np.stack([np.interp(grid - k * self.ui - d, tp, fe.pulse, left=0.0, right=0.0)
                      for k, d in zip(self.k, self.shift_s)])
        return fe.c + self.patterns @ P, pre

    def log_ber_voltage_many(self, offsets, sigma):
        if sigma <= 0:
            raise ValueError("the noise sigma must be positive for an error rate")
        offsets = np.atleast_1d(np.asarray(offsets, float))
        acc = [np.zeros(len(self.tau)) for _ in offsets]
        for r, w in zip(self.tail_levels, self.tail_probs):
            y = self.waveforms(r)
            for i, v in enumerate(offsets):
                acc[i] += w * ndtr(-self.a0[:, None] * (y - v) / sigma).sum(axis=0)
        n = len(self.patterns)
        return [np.log(np.maximum(a / n, 1e-300)) for a in acc]


# --- one run and the estimate at one amplitude
def run_length_words(freq_hz, periods=3, min_words=400):
    """Words tracked after settling: at least `periods` of the jitter and at least min_words."""
    return max(int(math.ceil(periods / (freq_hz * WORD_S))), int(min_words))


class ModeEye:
    """One mode's base eye and its data samplers' error rates (as bench/model/estimate.py takes them)."""

    def __init__(self, params, mode):
        self.mode = modes.check(mode)
        self.p = params
        self.data = modes.DATA_SAMPLERS[mode]
        self.eye = StatEye(params)
        self.sigma = float(np.hypot(params.fe_noise_v, params.sampler_noise_v))
        self.offsets = [params.offsets_v[j] for j in self.data]
        self.log_ber = self.eye.log_ber_many(self.offsets, self.sigma, params.rj_rms_s)

    def lane_log10(self, per_sampler_ln):
        return float(logsumexp(per_sampler_ln) - np.log(len(per_sampler_ln))) / LN10

    def plain(self, tau):
        """ln BER of each data sampler over its positions, on the base eye."""
        return [log_ber_positions(lb, self.eye.tau, t) for lb, t in zip(self.log_ber, tau)]

    def bin_eyes(self, sj_ui_pp, freq_hz, taus, phases, bins=PHASE_BINS):
        """{bin: ln BER of each data sampler on the bin's eye grid, the grid} for the positions of all runs
        (taus, phases: lists of arrays), each bin's eye at its centre phase over its positions' range."""
        out = {}
        b_all = [np.floor(ph / (2 * np.pi) * bins).astype(int) % bins for ph in phases]
        for b in range(bins):
            vals = np.concatenate([t[bb == b] for t, bb in zip(taus, b_all)])
            if vals.size == 0:
                continue
            psi = (b + 0.5) * 2 * np.pi / bins
            je = JitterEye.of(self.eye, sj_ui_pp, freq_hz, psi, vals.min() - GRID_MARGIN_S,
                              vals.max() + GRID_MARGIN_S)
            lbs = [gaussian_convolve_log(lb, je.dt, self.p.rj_rms_s)
                   for lb in je.log_ber_voltage_many(self.offsets, self.sigma)]
            out[b] = (lbs, je.tau)
        return out

    def binned(self, tau, phase, eyes, bins=PHASE_BINS):
        """ln BER of each data sampler over its positions, each on the eye of its position's phase bin."""
        b_of = np.floor(phase / (2 * np.pi) * bins).astype(int) % bins
        per = []
        for i in range(len(tau)):
            parts = []
            for b in np.unique(b_of[i]):
                m = b_of[i] == b
                lbs, grid = eyes[int(b)]
                parts.append(log_ber_positions(lbs[i], grid, tau[i][m]) + np.log(m.sum()))
            per.append(float(logsumexp(parts) - np.log(tau[i].size)))
        return per


def estimate_point(me, sj_ui_pp, freq_hz, runs, latency, settle_words=200, words=None, neighbours=False,
                   bins=PHASE_BINS, cache=None, stop_above=None, holdoff=False, tracker=None):
    """The estimate at one amplitude: {log10_ber (the worst run's lane log10 BER), complete, runs: [...]}.

    runs: (ppm, seed, start phase rad) of each tracking run, taken in the order given; a search passes the same
    runs at every amplitude (common random numbers). holdoff: the loop, False the specification's
    (LOOP_CFG.HOLDOFF = 0), True the tracking mode that ships (model.track's keyword). neighbours: whether the
    eye's window bits move with the jitter (JitterEye, binned by phase; every run is tracked first, the bins'
    eyes span all their positions) or not (the base eye). cache: a dict of tracking runs by (amplitude,
    frequency, ppm, seed, phase, words, settling, loop), shared between calls of one search (the positions do
    not depend on the eye). stop_above (base eye only): stop at the first run whose estimate is above it; the
    point is then not complete and its log10_ber is a lower bound of the worst run's (it is above stop_above
    all the same). tracker: track's stand-in for tests (the same arguments and return); model.track.track by
    default."""
    if not isinstance(holdoff, bool):
        raise ValueError(f"holdoff is True or False, not {holdoff!r}")
    if not runs:
        raise ValueError("an estimate needs at least one run")
    if words is None:
        words = run_length_words(freq_hz)
    p, mode = me.p, me.mode
    run_track = track if tracker is None else tracker

    def tracked(ppm, seed, ph):
        key = (float(sj_ui_pp), float(freq_hz), float(ppm), int(seed), float(ph), int(words), int(settle_words),
               holdoff)
        if cache is not None and key in cache:
            return cache[key]
        tau, rec = run_track(p, ppm, latency, words, me.eye.tau_c, settle_words=settle_words, seed=seed,
                             mode=mode, holdoff=holdoff,
                             lane_kwargs={"sj": (float(sj_ui_pp), float(freq_hz), float(ph))})
        item = (tau, rec["sj_phase_rad"], {k: rec.get(k) for k in ("steps_up", "steps_down", "words",
                                                                    "settle_words", "engaged_words",
                                                                    "blocked_steps")})
        if cache is not None:
            cache[key] = item
        return item

    def result(run, item, per):
        (ppm, seed, ph), (tau, _, rec) = run, item
        return {"ppm": ppm, "seed": seed, "start_phase_rad": ph, "log10_ber": me.lane_log10(per),
                "samplers_log10_ber": [x / LN10 for x in per], "tau_min_s": float(tau.min()),
                "tau_max_s": float(tau.max()), "words": rec["words"], "settle_words": rec["settle_words"],
                "steps_up": rec["steps_up"], "steps_down": rec["steps_down"],
                "engaged_words": rec["engaged_words"], "blocked_steps": rec["blocked_steps"]}

    out = []
    if neighbours:
        items = [tracked(*r) for r in runs]
        eyes = me.bin_eyes(sj_ui_pp, freq_hz, [t for t, _, _ in items], [ph for _, ph, _ in items], bins)
        for r, it in zip(runs, items):
            out.append(result(r, it, me.binned(it[0], it[1], eyes, bins)))
    else:
        for r in runs:
            it = tracked(*r)
            out.append(result(r, it, me.plain(it[0])))
            if stop_above is not None and out[-1]["log10_ber"] > stop_above:
                break
    worst = max(out, key=lambda r: r["log10_ber"])
    return {"amplitude_ui_pp": float(sj_ui_pp), "log10_ber": worst["log10_ber"], "worst_ppm": worst["ppm"],
            "worst_seed": worst["seed"], "worst_start_phase_rad": worst["start_phase_rad"],
            "complete": len(out) == len(runs), "holdoff": holdoff, "runs": out}


# --- the amplitudes tried: two significant figures
# The grid's index i counts two-figure values up from 1.0 (index 0): mantissa m = 10 + i mod 90 (10..99) times
# 10^(i div 90 - 1), so ... 0.98 0.99 1.0 1.1 ... 9.9 10 11 ...; neighbours on it are 1 % (99 to 100) to 10 %
# (10 to 11) apart.
def sig2_index(a):
    """The grid index of a > 0 rounded to two significant figures."""
    if isinstance(a, bool) or not isinstance(a, numbers.Real) or not np.isfinite(a) or not a > 0:
        raise ValueError(f"an amplitude is a finite number > 0, not {a!r}")
    e = math.floor(math.log10(a))
    m = round(a / 10.0 ** (e - 1))
    if m >= 100:
        e, m = e + 1, 10
    elif m < 10:            # log10's rounding just below a power of ten
        e, m = e - 1, 99
    return 90 * e + (m - 10)


def sig2_value(i):
    """The two-figure amplitude of grid index i (the float nearest its decimal, e.g. 0.34)."""
    if isinstance(i, bool) or not isinstance(i, numbers.Integral):
        raise ValueError(f"a grid index is an integer, not {i!r}")
    e, m = divmod(int(i), 90)
    return float(f"{m + 10}e{e - 1}")


def sig2(a):
    """a rounded to two significant figures."""
    return sig2_value(sig2_index(a))


def search(fn, a0, target=TARGET, factor=1.25, a_min=1e-3, a_max=50.0, max_points=14, checks=()):
    """The jitter amplitude's bracket at one frequency: the largest passing and the smallest failing amplitude
    tried (pass: fn(a) <= target), every amplitude tried a two-figure value (sig2).

    Method: from a0 (rounded) up by `factor` while it passes, or down while it fails (each step at least one
    grid step), until the verdict changes, then bisection on the grid (the two-figure value nearest the
    bracket's geometric mean, kept strictly inside it). Stopping rule, by count: the bracket's ends are
    adjacent on the grid (no two-figure amplitude lies between them), or max_points amplitudes have been
    tried (stop 'count'), or a_max passed ('a_max') or a_min failed ('a_min'), whichever comes first; then a
    check at each fraction in checks of the passing end (rounded; not counted in max_points, skipped where
    tried already), where a fail below the passing end shows (the bisection alone never meets one).

    fn(a) -> the estimate (log10 BER), or (estimate, complete) where a failing estimate may be a lower bound
    (complete False: the runs stopped at the first one above the target). Returns {pass_ui_pp (the largest
    passing amplitude tried, the curve's point; None where nothing passed), fail_ui_pp (the smallest failing
    one; None where nothing failed), inverted (a fail below the passing end), conservative_ui_pp (the largest
    pass below every fail), stop, points [(a, value, complete)] in the order tried, monotonic, violations}: the
    estimate, floored at LOG10_FLOOR, must not fall where the amplitude rises; each pair that does is listed
    (monotonic_violations), never dropped."""
    for name, v in (("a0", a0), ("factor", factor), ("a_min", a_min), ("a_max", a_max)):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not np.isfinite(v) or v <= 0:
            raise ValueError(f"{name} is a finite number > 0, not {v!r}")
    if isinstance(max_points, bool) or not isinstance(max_points, numbers.Integral) or max_points < 2:
        raise ValueError(f"max_points is a whole number of at least 2, not {max_points!r}")
    if factor <= 1 or not a_min <= a0 <= a_max:
        raise ValueError("factor > 1 and a_min <= a0 <= a_max are needed")
    for c in checks:
        if isinstance(c, bool) or not isinstance(c, numbers.Real) or not 0 < c < 1:
            raise ValueError(f"a check is a fraction of the passing end in (0, 1), not {c!r}")
    i_min, i_max = sig2_index(a_min), sig2_index(a_max)
    if sig2_value(i_min) < a_min:
        i_min += 1
    if sig2_value(i_max) > a_max:
        i_max -= 1
    if i_min > i_max:
        raise ValueError(f"no two-figure amplitude lies in [{a_min:g}, {a_max:g}]")
    points = []
    verdict = {}

    def ev(i):
        a = sig2_value(i)
        got = fn(a)
        v, complete = (got if isinstance(got, tuple) else (got, True))
        v = float(v)
        if not np.isfinite(v) and v != -np.inf:
            raise ValueError(f"the estimate at {a:g} is {v}")
        if not complete and v <= target:
            raise ValueError(f"an incomplete estimate ({v:g} at {a:g}) must be a failing one")
        points.append((a, v, bool(complete)))
        verdict[i] = v <= target
        return verdict[i]

    def grow(i):
        return max(i + 1, sig2_index(sig2_value(i) * factor))

    def shrink(i):
        return min(i - 1, sig2_index(sig2_value(i) / factor))

    lo = hi = None
    stop = None
    i = min(max(sig2_index(a0), i_min), i_max)
    if ev(i):
        lo = i
        while hi is None and stop is None:
            if lo >= i_max:
                stop = "a_max"
            elif len(points) >= max_points:
                stop = "count"
            else:
                i = min(grow(lo), i_max)
                if ev(i):
                    lo = i
                else:
                    hi = i
    else:
        hi = i
        while lo is None and stop is None:
            if hi <= i_min:
                stop = "a_min"
            elif len(points) >= max_points:
                stop = "count"
            else:
                i = max(shrink(hi), i_min)
                if ev(i):
                    lo = i
                else:
                    hi = i
    if stop is None:
        while True:
            if hi - lo <= 1:
                stop = "adjacent"
                break
            if len(points) >= max_points:
                stop = "count"
                break
            mid = sig2_index(math.sqrt(sig2_value(lo) * sig2_value(hi)))
            mid = min(max(mid, lo + 1), hi - 1)
            if ev(mid):
                lo = mid
            else:
                hi = mid
    if lo is not None:
        for c in checks:
            j = sig2_index(sig2_value(lo) * c)
            j = min(j, lo - 1)
            if j >= i_min and j not in verdict:
                ev(j)
    passed = [sig2_value(j) for j, ok in verdict.items() if ok]
    failed = [sig2_value(j) for j, ok in verdict.items() if not ok]
    p_end = max(passed) if passed else None
    f_end = min(failed) if failed else None
    below = [a for a in passed if f_end is None or a < f_end]
    viol = monotonic_violations(points)
    return {"pass_ui_pp": p_end, "fail_ui_pp": f_end,
            "inverted": p_end is not None and f_end is not None and f_end < p_end,
            "conservative_ui_pp": max(below) if below else None, "stop": stop, "max_points": int(max_points),
            "factor": float(factor), "points": points, "monotonic": not viol, "violations": viol}


def sig2_text(v):
    """v to two significant figures as text: 0.34, 1.0, 18; '-' for None."""
    if v is None:
        return "-"
    v = sig2(v)
    return f"{v:.{max(0, 1 - math.floor(math.log10(v)))}f}"


def bracket_text(pass_ui_pp, fail_ui_pp):
    """A point as its bracket, two significant figures: '0.34 / 0.35' (pass / fail), '-' for an end not
    found."""
    return f"{sig2_text(pass_ui_pp)} / {sig2_text(fail_ui_pp)}"


def monotonic_violations(points, floor=LOG10_FLOOR, target=TARGET):
    """Pairs (a1, v1, a2, v2) with a1 < a2 where the estimate fell as the amplitude rose: a pass (v2 <= target)
    above a fail (v1 > target) always; else max(v1, floor) > max(v2, floor) where the higher point's value is
    complete (an incomplete failing value is only a lower bound, so two fails of which the higher is
    incomplete are not compared). points: (a, v) or (a, v, complete)."""
    pts = sorted((p[0], p[1], p[2] if len(p) > 2 else True) for p in points)
    out = []
    for i in range(len(pts)):
        for j in range(i + 1, len(pts)):
            (a1, v1, _), (a2, v2, c2) = pts[i], pts[j]
            if not a2 > a1:
                continue
            if v1 > target >= v2 or (c2 and max(v1, floor) > max(v2, floor)):
                out.append((a1, v1, a2, v2))
    return out
