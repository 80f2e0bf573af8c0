"""The waveform at giquart's sampler inputs: a linear channel to the pads, then rx_inbuf as a limiter.

The front end is modelled as a Hammerstein-Wiener chain, each part from a block simulation at the corner:
- pads (rx_inbuf's input), linear in the symbols a_k = +-1 (channel, pads, termination, buffer input):
      x(t) = c + sum_k a_k p(t - t_k),   p(t) = (s(t) - s(t - UI)) / 2
  with s the pads' response to one transmitter step from -1 to +1 (t = 0 at the bit's start), c the level of a
  balanced pattern;
- rx_inbuf's static transfer curve u = f(x) (a DC sweep with the sampler loads), which limits a long run;
- rx_inbuf's output dynamics, one pole with a delay: y(t) = integral_0^inf f(x(t - D - s)) exp(-s/tau) ds / tau.
The pole and delay are fitted to a transistor run of a pattern (bench/model/fit_frontend.py), which also
gives the error of the whole chain against that run.
"""
import numpy as np


# pads()'s work arrays are kept up to this many elements each (the lane model's call: 16 instants x the kernel's
# 83 points x about 25 bits, 33,000; the statistical eye's grids are larger and get arrays of their own)
WORK_MAX = 1 << 17


class FrontEnd:
    """x(t) at the pads and y(t) at the sampler inputs for bits starting at t_k with symbols a_k."""

    def __init__(self, params, kernel_step_s=None):
        self.dt = params.pulse_dt_s
        self.pulse = np.asarray(params.pulse_in_v, float)
        self.c = params.pulse_in_dc_v
        self.span = (len(self.pulse) - 1) * self.dt
        # the pulse's interval ends p_i and p_(i+1) at index i + 1, for i = 0 .. len - 2, with 0 at both ends of
        # each table (the intervals before the pulse and from its last point on): pads()
        zero = np.zeros(1)
        self._p_lo = np.concatenate([zero, self.pulse[:-1], zero])
        self._p_hi = np.concatenate([zero, self.pulse[1:], zero])
        self._buf = None
        self.fx = np.asarray(params.buf_in_v, float)
        self.fy = np.asarray(params.buf_out_v, float)
        self.tau = params.buf_tau_s
        self.delay = params.buf_delay_s
        self.ui = params.ui_s
        # y(t) = sum_j w_j f(x(t - D - s_j)): the exact weights of the exponential kernel for u linear between
        # the points s_j = j h, over 7 tau, normalised to a DC gain of 1 (kernel_weights)
        h = kernel_step_s if kernel_step_s else min(self.tau / 5.0, 5e-12)
        if self.tau < 1e-13:
            self.s, self.w = np.zeros(1), np.ones(1)
        else:
            n = int(np.ceil(7.0 * self.tau / h))
            self.s = np.arange(n + 1) * h
            self.w = kernel_weights(self.tau, h, n)

    def bits_needed(self):
        """How many bits before an instant contribute to x there (the pulse's span in UI, rounded up)."""
        return int(np.ceil(self.span / self.ui)) + 1

    def pads(self, t, tk, a):
        """x at times t (any shape) from bits starting at tk (1-D) with symbols a (+-1): c + sum_k a_k p(t - t_k).

        p is the pulse linearly interpolated between its points, p(s) = p_i (1 - f) + p_(i+1) f at s = (i + f) dt,
        and 0 outside [0, span). The two ends of each interval come from the tables _p_lo and _p_hi, indexed by
        i + 1 with the index clipped to the tables' ends, which hold 0: the same figures, to the last bit, as a
        mask of the intervals inside the pulse (what this function did before), in about half the passes over
        the arrays (the lane model calls it at each CLK250 edge)."""
        t = np.asarray(t, float)
        tk = np.asarray(tk, float)
        shape = (t.size, tk.size)
        d, i0, lo, hi, idx = self._work(shape)
        np.subtract(t.reshape(-1, 1), tk.reshape(1, -1), out=d)
        d /= self.dt
        np.floor(d, out=i0)
        idx[...] = i0                             # whole numbers: the cast is exact
        idx += 1
        frac = np.subtract(d, i0, out=d)
        self._p_lo.take(idx, mode="clip", out=lo)
        self._p_hi.take(idx, mode="clip", out=hi)
        lo *= np.subtract(1.0, frac, out=i0)
        hi *= frac
        lo += hi
        return (self.c + lo @ np.asarray(a, float)).reshape(t.shape)

    def _work(self, shape):
        """Work arrays of `shape` for pads(): four float and one index array, C-ordered views of buffers kept
        by the front end for the lane model's small calls (up to WORK_MAX elements; a larger call gets its own),
        so that each CLK250 edge allocates none."""
        n = shape[0] * shape[1]
        if n > WORK_MAX:
            return [np.empty(shape) for _ in range(4)] + [np.empty(shape, np.intp)]
        if self._buf is None or self._buf[0].size < n:
            size = max(n, 2 * (self._buf[0].size if self._buf is not None else 0), 1024)
            self._buf = [np.empty(min(size, WORK_MAX)) for _ in range(4)] + [np.empty(min(size, WORK_MAX), np.intp)]
        return [b[:n].reshape(shape) for b in self._buf]

    def limit(self, x):
        """u = f(x), rx_inbuf's static transfer curve (held flat beyond the swept range)."""
        return np.interp(x, self.fx, self.fy)

    def out(self, t, tk, a, near_s=8e-9):
        """y at times t: the pole-filtered, delayed f(x) of the bits (tk, a).

        The bits that started less than near_s before an instant are summed at every point of the filter's
        kernel; the older ones (the pulse's slow tail) once, at the kernel's mean lag t - D - tau, and held over
        the kernel (they change by well under a millivolt across it)."""
        t = np.asarray(t, float)
        tk = np.asarray(tk, float)
        a = np.asarray(a, float)
        tt = (t.reshape(-1, 1) - self.delay) - self.s.reshape(1, -1)
        lo = t.min() - self.delay - self.s[-1] - near_s
        keep = tk <= t.max()
        tk, a = tk[keep], a[keep]
        near = tk >= lo
        x = self.pads(tt, tk[near], a[near])
        if np.any(~near):
            far = self.pads(t - self.delay - self.tau, tk[~near], a[~near]) - self.c
            x = x + far.reshape(-1, 1)
        u = self.limit(x)
        return (u @ self.w).reshape(t.shape)

    def out_uniform(self, t0, dt, count, tk, a):
        """y on a uniform grid t0 + i dt (i < count), by the same relation, with the filter run as a recursion.

        For waveforms of many points (the statistical eye, the margin): x on the grid, u = f(x), then the
        exact one-pole recursion for a piecewise-linear u, y delayed by D.
        """
        pre = int(np.ceil(8.0 * self.tau / dt)) + 2
        grid = t0 - self.delay + (np.arange(count + pre) - pre) * dt
        u = self.limit(self.pads(grid, tk, a))
        return one_pole(u, dt, self.tau)[pre:]


def kernel_weights(tau, h, n):
    """Weights w_0..w_n with sum_j w_j u_j = integral_0^{n h} u(s) exp(-s/tau) ds / tau for u linear between the
    points s_j = j h, normalised to sum 1. With e = exp(-h/tau), a segment from s_j holds
    A_j = e^j (1 - e) and B_j = e^j (tau/h (1 - e) - e): u_j (A_j - B_j) + u_{j+1} B_j."""
    e = np.exp(-h / tau)
    ej = e ** np.arange(n)
    A = ej * (1 - e)
    B = ej * (tau / h * (1 - e) - e)
    w = np.zeros(n + 1)
    w[:-1] += A - B
    w[1:] += B
    return w / w.sum()


def one_pole(u, dt, tau):
    """y' = (u - y) / tau for a piecewise-linear u on a grid of dt, exactly, from y[0] = u[0].

    y[n+1] = u[n+1] + (y[n] - u[n]) e + (u[n] - u[n+1]) (1 - e) tau / dt,  e = exp(-dt / tau).
    """
    u = np.asarray(u, float)
    if tau < 1e-15:
        return u.copy()
    e = np.exp(-dt / tau)
    g = (1.0 - e) * tau / dt
    y = np.empty_like(u)
    y[0] = u[0]
    # a first-order recursion y[n+1] = e y[n] + b[n]; scipy's lfilter runs it in C
    b = u[1:] - e * u[:-1] + (u[:-1] - u[1:]) * g
    from scipy.signal import lfilter
    y[1:], _ = lfilter([1.0], [1.0, -e], b, zi=[e * y[0]])
    return y
