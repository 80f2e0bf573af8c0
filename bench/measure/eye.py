"""Horizontal eye opening of a differential waveform, at threshold 0 and at a sampler's threshold.

Zero crossings are timed by linear interpolation between the simulator's points. With the bit clock
(t0, ui), t0 being a nominal bit boundary (where crossings belong), each crossing folds to the phase
((t - t0) / ui) mod 1. The opening is the largest circular gap between the folded phases, in UI.

Per slot: the crossings fold modulo a frame of `slots` UIs (4 for the quarter-rate frame) to phases in
[0, slots) UI; slot s is the bit between boundaries s and s + 1, and its opening is the gap between the
last crossing before its centre s + 0.5 and the first crossing after it, circularly in the frame.

At a threshold vth (a sampler's sensitivity, +20 mV or -20 mV): each bit's value is the sign of v at the
middle of its slot's opening at 0 V; a sampler with offset vth decides bit k right at phase p (UI from the
bit's start boundary) when (v - vth) has that sign there. Slot s's opening at vth is the longest run of
phases in which every bit of the slot is decided right, so a bit that never reaches vth closes its slot
(0 UI), as does a threshold beyond the swing. At vth = 0 this is the crossing opening above.
"""

from collections import namedtuple

import numpy as np

Eye = namedtuple("Eye", "opening slot_openings worst worst_slot crossings")
ThresholdEye = namedtuple("ThresholdEye", "threshold slot_openings worst worst_slot bits")


def zero_crossings(t, v, window=None):
    """Times where v changes sign (>= 0 counts as positive), inside window (t1, t2) if given."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    pos = v >= 0
    i = np.nonzero(pos[:-1] != pos[1:])[0]
    times = t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    if window is not None:
        times = times[(times >= window[0]) & (times <= window[1])]
    return times


def fold_gaps(crossings, t0, ui):
    """Crossing phases folded modulo one UI (sorted), and the circular gap after each, in UI."""
    phase = np.sort(np.mod((np.asarray(crossings, float) - t0) / ui, 1.0))
    if phase.size == 0:
        raise ValueError("no crossing to fold")
    return phase, np.append(np.diff(phase), phase[0] + 1.0 - phase[-1])


def opening(crossings, t0, ui):
    """Largest circular gap between crossing phases folded modulo one UI, in UI."""
    return float(fold_gaps(crossings, t0, ui)[1].max())


def boundary(crossings, ui):
    """A nominal bit boundary: the centre of the crossings' cluster, half a UI from the largest gap's middle."""
    if len(crossings) == 0:
        raise ValueError("no crossing to fold")
    base = float(np.min(crossings))
    phase, gaps = fold_gaps(crossings, base, ui)
    k = int(np.argmax(gaps))
    middle = phase[k] + gaps[k] / 2
    return base + (middle + 0.5) % 1.0 * ui


def slot_openings(crossings, t0, ui, slots=4):
    """Opening of each UI slot of a frame of `slots` UIs, in UI (list, slot 0 first)."""
    phase = np.sort(np.mod((np.asarray(crossings) - t0) / ui, slots))
    if phase.size == 0:
        raise ValueError("no crossing to fold")
    result = []
    for s in range(slots):
        k = np.searchsorted(phase, s + 0.5)
        after = phase[k] if k < phase.size else phase[0] + slots
        before = phase[k - 1] if k > 0 else phase[-1] - slots
        result.append(float(after - before))
    return result


def measure_eye(t, v, t0, ui, slots=4, window=None, min_crossings=32):
    """Eye(opening, slot_openings, worst, worst_slot, crossings) of a differential waveform v(t).

    t0 None takes the boundary from the crossings themselves (boundary()).
    Raises if the waveform has no crossing or fewer than min_crossings inside the window.
    """
    times = zero_crossings(t, v, window)
    if times.size == 0:
        raise ValueError("the waveform never crosses 0")
    if times.size < min_crossings:
        raise ValueError(f"{times.size} zero crossings, need at least {min_crossings} to measure an eye")
    if t0 is None:
        t0 = boundary(times, ui)
    per_slot = slot_openings(times, t0, ui, slots)
    worst = int(np.argmin(per_slot))
    return Eye(opening(times, t0, ui), per_slot, per_slot[worst], worst, int(times.size))


def _longest_positive_run(p, m):
    """Length of the longest interval where m(p) > 0, m linear between the grid points p; 0 if none."""
    pos = m > 0
    if not pos.any():
        return 0.0
    edges = np.diff(np.concatenate([[0], pos.astype(int), [0]]))
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    best = 0.0
    for a, b in zip(starts, ends):
        # each end moves out to where m crosses 0 between the last positive and the first non-positive point
        lo = p[a] if a == 0 else p[a] - (p[a] - p[a - 1]) * m[a] / (m[a] - m[a - 1])
        hi = p[b] if b == len(p) - 1 else p[b] + (p[b + 1] - p[b]) * m[b] / (m[b] - m[b + 1])
        best = max(best, float(hi - lo))
    return best


def threshold_openings(t, v, t0, ui, vth, slots=4, window=None, min_crossings=32, step=0.002):
    """ThresholdEye(threshold, slot_openings, worst, worst_slot, bits) of v(t) at threshold vth.

    t0 None takes the bit boundary from the 0 V crossings (boundary()); the bits are those whose
    interval from half a UI before to half a UI after their own lies inside the window. Each bit's value
    is the sign of v at the middle of its slot's 0 V opening; the margin of slot s at phase p is the
    least of value_k * (v(t_k + p*ui) - vth) over its bits k, on a grid of `step` UI from -0.5 to 1.5 UI,
    and the slot's opening is the longest run of positive margin (ends interpolated). A threshold beyond
    the swing gives 0 UI. Raises like measure_eye when the 0 V crossings are too few to place the bits,
    or when a slot holds no whole bit.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise ValueError("no waveform to measure")
    measure_eye(t, v, t0, ui, slots, window, min_crossings)      # raises when the 0 V crossings are too few
    times = zero_crossings(t, v, window)
    if t0 is None:
        t0 = boundary(times, ui)
    lo, hi = (t[0], t[-1]) if window is None else window
    # the middle of each slot's 0 V opening, as a phase from the slot's start boundary
    phase = np.sort(np.mod((times - t0) / ui, slots))
    middle = []
    for s in range(slots):
        k = np.searchsorted(phase, s + 0.5)
        after = phase[k] if k < phase.size else phase[0] + slots
        before = phase[k - 1] if k > 0 else phase[-1] - slots
        middle.append((after + before) / 2 - s)
    first = int(np.ceil((lo - t0) / ui + 0.5))
    last = int(np.floor((hi - t0) / ui - 1.5))
    grid = np.arange(-0.5, 1.5 + step / 2, step)
    result, count = [], 0
    for s in range(slots):
        ks = np.array([k for k in range(first, last + 1) if k % slots == s])
        if ks.size == 0:
            raise ValueError(f"slot {s} holds no whole bit inside the window")
        count += ks.size
        value = np.sign(np.interp(t0 + (ks + middle[s]) * ui, t, v))
        value[value == 0] = 1.0
        wave = np.interp(t0 + (ks[:, None] + grid[None, :]) * ui, t, v)
        margin = np.min(value[:, None] * (wave - vth), axis=0)
        result.append(_longest_positive_run(grid, margin))
    worst = int(np.argmin(result))
    return ThresholdEye(float(vth), result, result[worst], worst, count)
