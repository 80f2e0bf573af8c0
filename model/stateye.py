"""giquart's statistical eye: the ISI distribution at each sampling phase, error rates, contour and bathtub.

Frame: the decided bit is bit 0, sent over [0, UI) at the transmitter; tau is the sampling instant after its
start. Symbols a_k = +-1 are random and independent (every pattern equally likely: PRBS7 holds fewer long runs,
so random data is the harder case for the limiter and the tail).

Relations:
- Window: the bits k = k_lo .. k_hi around bit 0 (the cursors that move the crossings) are enumerated, all
  2^W patterns; for each, y_p(tau) is the front end's output (model/frontend.py: x = c + sum_k a_k p(tau - kT)
  at the pads, u = f(x), y = one pole and delay of u), on a uniform tau grid.
- Tail: the cursors outside the window, r = sum_{k outside} a_k p(tau_c - kT) at the eye's centre tau_c, have the
  distribution of a sum of independent +-p_k (a discrete convolution on a voltage grid, exact to the grid). r is
  taken as constant over the sampling window (the tail's cursors change slowly), added at the pads before the
  limiter: y_{p,r}(tau). Its levels are rebinned to `tail_levels` with their probabilities.
- Noise: Gaussian, sigma the rms of the termination, buffer and sampler noise; a sampler with trip point v_os
  errs on bit 0 with probability Q(a_0 (y - v_os) / sigma), Q(z) = P(N(0,1) > z):
      BER_v(tau) = 2^-W sum_p sum_r w_r Q(a_0,p (y_{p,r}(tau) - v_os) / sigma).
- Random jitter, Gaussian of rms sigma_t on the sampling instant: BER(tau) = integral BER_v(tau + u) phi(u / sigma_t)
  du / sigma_t (a convolution on the tau grid, in logs; the Gaussian uncut over the grid).
- Sampling positions (quantised code, rotator INL, loop dither, supply-to-phase gain x droop): a histogram h of
  the data sampler's tau from the time-domain lane model's tracking run (model/track.py):
      BER = sum_tau' h(tau') BER(tau');  bathtub BER(delta) = sum h(tau') BER(tau' + delta).
Everything is in natural logs (scipy.special.log_ndtr, logsumexp), so rates far below 1e-300 stay finite.
"""
import numpy as np
from scipy.special import log_ndtr, logsumexp

from model.frontend import FrontEnd, one_pole

LN10 = np.log(10.0)


def log_q(z):
    """ln Q(z) = ln P(N(0,1) > z)."""
    return log_ndtr(-np.asarray(z, float))


def tail_distribution(cursors, step=0.25e-3):
    """(levels, probabilities) of r = sum_i a_i c_i with a_i = +-1 independent and equally likely.

    A discrete convolution of two-point distributions on a grid of `step` volts: each cursor is rounded to the
    grid (an error of at most step/2 a cursor). Levels with probability below 1e-300 are dropped.
    """
    c = np.round(np.abs(np.asarray(cursors, float)) / step).astype(int)
    n = int(c.sum())
    pmf = np.zeros(2 * n + 1)
    pmf[n] = 1.0
    for ci in c:
        if ci == 0:
            continue
        pmf = 0.5 * (np.roll(pmf, ci) + np.roll(pmf, -ci))
    levels = (np.arange(2 * n + 1) - n) * step
    keep = pmf > 1e-300
    return levels[keep], pmf[keep]


def rebin(levels, probs, count):
    """The distribution on `count` equal bins over its support, each at its mean level with its whole mass."""
    if len(levels) <= count:
        return levels, probs
    edges = np.linspace(levels[0], levels[-1] + 1e-15, count + 1)
    idx = np.clip(np.searchsorted(edges, levels, side="right") - 1, 0, count - 1)
    mass = np.bincount(idx, probs, count)
    mean = np.bincount(idx, probs * levels, count)
    ok = mass > 0
    return mean[ok] / mass[ok], mass[ok]


def gaussian_convolve_log(log_f, dt, sigma, cut=None):
    """ln of (f * phi_sigma)(t) on a uniform grid, f given as ln f; the grid's ends are held (f taken constant
    beyond them). phi uncut: it spans the whole grid (every point sees every other and the held ends beyond),
    unless cut (in sigmas) is given. A cut Gaussian hides the jitter's tail: with phi on +-8 sigma the rate at
    the eye's centre came from the voltage noise alone (a log10 near -13,000), where the uncut one gives a
    few hundred; either is far below anything the model's Gaussian tails can vouch for."""
    log_f = np.asarray(log_f, float)
    if sigma <= 0:
        return log_f.copy()
    half = len(log_f) - 1 if cut is None else int(np.ceil(cut * sigma / dt))
    u = np.arange(-half, half + 1) * dt
    log_w = -0.5 * (u / sigma) ** 2
    log_w -= logsumexp(log_w)
    padded = np.concatenate([np.full(half, log_f[0]), log_f, np.full(half, log_f[-1])])
    n = len(log_f)
    idx = np.arange(n)[:, None] + np.arange(2 * half + 1)[None, :]
    return logsumexp(padded[idx] + log_w[None, ::-1], axis=1)


class StatEye:
    """The statistical eye of one corner's front end (Params), for a data sampler deciding bit 0.

    window: (k_lo, k_hi), the bits enumerated (k = 0 the decided bit, k < 0 earlier bits); tau_step the grid;
    the grid spans [tau_c - span, tau_c + span] around the eye's centre tau_c (found from the step's crossing).
    """

    def __init__(self, params, window=(-10, 1), tau_step=2e-12, span=None, tail_levels=21, tail_step=0.25e-3):
        self.p = params
        self.fe = FrontEnd(params)
        self.ui = params.ui_s
        self.k = np.arange(window[0], window[1] + 1)
        if not (self.k[0] < 0 <= self.k[-1]):
            raise ValueError("the window must hold bit 0 and an earlier bit")
        self.dt = tau_step
        self.cross = self.step_crossing()
        self.tau_c = self.cross + 0.5 * self.ui
        span = self.ui if span is None else span
        self.tau = self.tau_c + np.arange(-int(round(span / tau_step)), int(round(span / tau_step)) + 1) * tau_step
        # the tail: every cursor of the stored pulse outside the window, at the centre
        n_bits = self.fe.bits_needed()
        k_all = np.arange(-n_bits, 4)
        outside = k_all[(k_all < self.k[0]) | (k_all > self.k[-1])]
        cursors = np.interp(self.tau_c - outside * self.ui - self.fe.delay, np.arange(len(self.fe.pulse)) * self.fe.dt,
                            self.fe.pulse, left=0.0, right=0.0)
        self.tail_cursors = cursors
        lv, pr = tail_distribution(cursors, tail_step)
        self.tail_levels, self.tail_probs = rebin(lv, pr, tail_levels)
        self.patterns = 1 - 2 * ((np.arange(2 ** len(self.k))[:, None] >> np.arange(len(self.k))[None, :]) & 1)
        self.a0 = self.patterns[:, list(self.k).index(0)]
        self._y = None

    def step_crossing(self):
        """tau where the output crosses 0 after one step from -1 (bits k < 0) to +1 (k >= 0): the eye's crossing."""
        n = self.fe.bits_needed() + 4
        k = np.arange(-n, n)
        a = np.where(k >= 0, 1.0, -1.0)
        dt = 0.5e-12
        t0 = -0.2e-9
        count = int(3 * self.ui / dt)
        y = self.fe.out_uniform(t0, dt, count, k * self.ui, a)
        i = np.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
        if len(i) == 0:
            raise ValueError("the step response does not cross 0 within 1.5 UI")
        i = i[0]
        return t0 + dt * (i + y[i] / (y[i] - y[i + 1]))

    def _pads(self):
        """x[p, grid] at the pads for each window pattern (no tail), and the grid's pre-roll."""
        fe = self.fe
        pre = int(np.ceil(8 * fe.tau / self.dt)) + 2
        grid = self.tau[0] - fe.delay + (np.arange(len(self.tau) + pre) - pre) * self.dt
        tp = np.arange(len(fe.pulse)) * fe.dt
        P = np.stack([np.interp(grid - k * self.ui, tp, fe.pulse, left=0.0, right=0.0) for k in self.k])
        return fe.c + self.patterns @ P, pre

    def waveforms(self, r):
        """y[p, tau]: the output for window pattern p with the tail at level r (volts at the pads)."""
        if self._y is None:
            self._y = self._pads()
        x, pre = self._y
        return one_pole_rows(self.fe.limit(x + r), self.dt, self.fe.tau)[:, pre:]

    def log_ber_voltage_many(self, offsets, sigma):
        """ln BER_v(tau) on the grid for each trip point in `offsets` (one pass over the waveforms)."""
        if sigma <= 0:
            raise ValueError("the noise sigma must be positive for an error rate")
        offsets = np.atleast_1d(np.asarray(offsets, float))
        parts = [[] for _ in offsets]
        for r, w in zip(self.tail_levels, self.tail_probs):
            y = self.waveforms(r)
            for i, v in enumerate(offsets):
                z = self.a0[:, None] * (y - v) / sigma
                parts[i].append(logsumexp(log_q(z), axis=0) + np.log(w))
        n = len(self.k) * np.log(2.0)
        return [logsumexp(np.stack(pt), axis=0) - n for pt in parts]

    def log_ber_voltage(self, offset, sigma):
        """ln BER_v(tau) on the grid: ISI, tail and Gaussian noise, for a sampler with trip point `offset`."""
        return self.log_ber_voltage_many([offset], sigma)[0]

    def log_ber_many(self, offsets, sigma, rj):
        """ln BER(tau) for each trip point: log_ber_voltage_many convolved with the random jitter's Gaussian."""
        return [gaussian_convolve_log(lb, self.dt, rj) for lb in self.log_ber_voltage_many(offsets, sigma)]

    def log_ber(self, offset, sigma, rj):
        """ln BER(tau): log_ber_voltage convolved with the random jitter's Gaussian."""
        return gaussian_convolve_log(self.log_ber_voltage(offset, sigma), self.dt, rj)

    def contour(self, sigma, rj, volts):
        """log10 BER over (threshold v, tau): BER(tau, v) = sum_p,r w Q(a0 (y - v) / sigma), then the jitter."""
        out = np.empty((len(volts), len(self.tau)))
        for i, v in enumerate(volts):
            out[i] = self.log_ber(v, sigma, rj) / LN10
        return out


def one_pole_rows(u, dt, tau):
    """one_pole along the last axis of a 2-D array (each row from its own first value)."""
    from scipy.signal import lfilter
    u = np.asarray(u, float)
    if tau < 1e-15:
        return u.copy()
    e = np.exp(-dt / tau)
    g = (1.0 - e) * tau / dt
    b = u[:, 1:] - e * u[:, :-1] + (u[:, :-1] - u[:, 1:]) * g
    y = np.empty_like(u)
    y[:, 0] = u[:, 0]
    y[:, 1:], _ = lfilter([1.0], [1.0, -e], b, axis=1, zi=(e * u[:, :1]))
    return y


def log_ber_positions(log_ber, tau, positions, weights=None, delta=0.0):
    """ln of sum_i w_i BER(positions_i + delta): the error rate over a histogram of sampling positions.

    log_ber on the grid tau (uniform); positions outside the grid raise (widen the grid)."""
    pos = np.asarray(positions, float) + delta
    if pos.min() < tau[0] or pos.max() > tau[-1]:
        raise ValueError(f"a sampling position ({pos.min():.4g}..{pos.max():.4g} s) lies outside the eye's grid "
                         f"({tau[0]:.4g}..{tau[-1]:.4g} s)")
    w = np.full(len(pos), 1.0 / len(pos)) if weights is None else np.asarray(weights, float) / np.sum(weights)
    lb = np.interp(pos, tau, log_ber)
    return float(logsumexp(lb + np.log(w)))


def bathtub(log_ber, tau, positions, deltas):
    """ln BER(delta) for each shift delta of all positions (the bathtub around the tracked position)."""
    return np.array([log_ber_positions(log_ber, tau, positions, delta=d) for d in deltas])


def margins(deltas, log10_bath, target=-12.0):
    """(left, right): how far the positions can move each way before log10 BER exceeds target.

    The open interval of deltas around 0 where log10 BER <= target, its ends by linear interpolation; both 0
    where BER at delta = 0 is already above target. deltas must be increasing and hold 0."""
    d = np.asarray(deltas, float)
    b = np.asarray(log10_bath, float)
    i0 = int(np.argmin(np.abs(d)))
    if abs(d[i0]) > 1e-18 or b[i0] > target:
        return 0.0, 0.0
    right = None
    for i in range(i0, len(d) - 1):
        if b[i + 1] > target:
            right = d[i] + (target - b[i]) * (d[i + 1] - d[i]) / (b[i + 1] - b[i])
            break
    left = None
    for i in range(i0, 0, -1):
        if b[i - 1] > target:
            left = d[i] + (target - b[i]) * (d[i - 1] - d[i]) / (b[i - 1] - b[i])
            break
    if right is None or left is None:
        raise ValueError("the bathtub does not reach the target within the shifts given: widen them")
    return -left, right
