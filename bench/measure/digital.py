"""Sample logic outputs at their clock.

A rising clock edge is an upward crossing of vdd/2, timed by linear interpolation between the two time
points around it. An edge counts once the clock has been below vdd/4 since the previous edge, so that
ringing around vdd/2 on one edge gives one edge. Each output is sampled (linear interpolation) at
edge + fraction * period after each rising edge, period being the median spacing of the edges unless
given; a sample above vdd/2 is 1, below is 0, and one strictly between vdd/4 and 3*vdd/4 is garbled and
raises GarbledSample with its time and name.
"""

import numpy as np


class GarbledSample(ValueError):
    """A logic sample between 0.25*vdd and 0.75*vdd, or a clock without edges."""


def rising_edges(t, clock, vdd):
    """Times of the rising crossings of vdd/2 by the clock."""
    t, v = np.asarray(t, float), np.asarray(clock, float)
    mid, low = vdd / 2, vdd / 4
    up = np.nonzero((v[:-1] < mid) & (v[1:] >= mid))[0]
    below = np.nonzero(v < low)[0]
    edges, last = [], -1
    for i in up:
        # armed only if the clock went below vdd/4 after the previous accepted edge (or ever, for the first)
        k = np.searchsorted(below, last + 1)
        if k < below.size and below[k] <= i:
            edges.append(t[i] + (mid - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            last = i
    return np.array(edges)


def sample_outputs(t, clock, outputs, vdd, fraction=0.5, window=None, period=None):
    """Sample outputs (name -> values, in column order) at their clock.

    Returns (bits, edges): bits is an int array cycles x outputs of 0/1, edges the rising clock edge of
    each cycle kept. A cycle is kept when its sampling point lies inside the data and inside window
    (t1, t2) if given.
    """
    t = np.asarray(t, float)
    edges = rising_edges(t, clock, vdd)
    if edges.size == 0:
        raise GarbledSample("the clock has no rising edge")
    if period is None:
        if edges.size < 2:
            raise GarbledSample(f"the clock has {edges.size} rising edges, need at least 2 to time it")
        period = float(np.median(np.diff(edges)))
    when = edges + fraction * period
    t1, t2 = (t[0], t[-1]) if window is None else (max(window[0], t[0]), min(window[1], t[-1]))
    keep = (when >= t1) & (when <= t2)
    edges, when = edges[keep], when[keep]
    bits = np.zeros((edges.size, len(outputs)), dtype=int)
    for col, (name, values) in enumerate(outputs.items()):
        v = np.interp(when, t, np.asarray(values, float))
        bad = np.nonzero((v > 0.25 * vdd) & (v < 0.75 * vdd))[0]
        if bad.size:
            k = bad[0]
            raise GarbledSample(f"{name} = {v[k]:.3f} V at t = {when[k]:.4e} s is neither 0 nor 1")
        bits[:, col] = v > vdd / 2
    return bits, edges
