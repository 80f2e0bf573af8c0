"""Horizontal eye opening of a differential waveform, threshold 0.

Zero crossings are timed by linear interpolation between the simulator's points. With the bit clock
(t0, ui), t0 being a nominal bit boundary (where crossings belong), each crossing folds to the phase
((t - t0) / ui) mod 1. The opening is the largest circular gap between the folded phases, in UI.

Per slot: the crossings fold modulo a frame of `slots` UIs (4 for the quarter-rate frame) to phases in
[0, slots) UI; slot s is the bit between boundaries s and s + 1, and its opening is the gap between the
last crossing before its centre s + 0.5 and the first crossing after it, circularly in the frame.
"""

from collections import namedtuple

import numpy as np

Eye = namedtuple("Eye", "opening slot_openings worst worst_slot crossings")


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
