"""The spacing of a quarter-rate receiver's eight sampling instants, from its sampler clocks.

The eight samplers E0 D0 E1 D1 E2 D2 E3 D3 are clocked 250 ps apart in that order on a 2 ns period (the
giquart block list: each rotator's CK and CKB, each through its own clk_buf). A sampler's instant is a rising
VDD/2 crossing of its CLK pin (digital.rising_edges). For each rising edge of the first clock inside the
window, each clock's first rising edge at or after it gives that clock's delay behind the first (0 for the
first, less than one period for the others); a clock's delay is the mean of those over the window. The
spacing of neighbour k is delay(k + 1) - delay(k), and of the last, period - delay(last): eight spacings that
sum to one period. instant_skew_ps is the largest |spacing - period / 8|; instant_spacing_min_ps and
instant_spacing_max_ps are the extremes. The clocks must be given in their nominal order: clocks in another
order give spacings far from a period's eighth (one negative or near a period), which the figure shows.
"""

import numpy as np

if __package__ in (None, ""):
    import sys
    from pathlib import Path
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import digital  # noqa: E402

PERIOD = 2e-9


def instant_spacing(t, clocks, vdd, window, period=PERIOD):
    """(skew s, spacings s, delays s) of the clocks (a list of waveforms, in their nominal order) over
    window (t1, t2). Raises ValueError for fewer than two clocks or a clock with no edge after one of the
    first clock's edges in the window."""
    if len(clocks) < 2:
        raise ValueError(f"{len(clocks)} clocks: need at least two")
    t1, t2 = window
    edges = [digital.rising_edges(t, c, vdd) for c in clocks]
    first = edges[0][(edges[0] >= t1) & (edges[0] <= t2 - period)]
    if first.size == 0:
        raise ValueError(f"the first clock has no rising edge from {t1:.4e} to {t2 - period:.4e} s")
    delays = [0.0]
    for k, e in enumerate(edges[1:], start=1):
        d = []
        for t0 in first:
            j = np.searchsorted(e, t0)
            if j >= e.size or e[j] - t0 >= period:
                raise ValueError(f"clock {k} has no rising edge within a period after {t0:.4e} s")
            d.append(e[j] - t0)
        delays.append(float(np.mean(d)))
    delays = np.array(delays)
    spacings = np.append(np.diff(delays), period - delays[-1])
    skew = float(np.max(np.abs(spacings - period / len(clocks))))
    return skew, spacings, delays
