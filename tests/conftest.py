"""Put bench/ on sys.path so that tests import the measurement package as `measure`; synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parents[1] / "bench"
sys.path.insert(0, str(BENCH))


def nrz_waveform(bits, t0, ui, jitter, swing=1.0, edge=None):
    """Piecewise-linear NRZ: bit k is +swing or -swing, nominally from t0 + k*ui to t0 + (k+1)*ui.

    The change from bit k-1 to bit k is a linear ramp of `edge` seconds (default 0.1 UI) centred on
    t0 + (k + jitter[k]) * ui, so it crosses 0 exactly there. Returns (t, v) at the ramps' corners.
    """
    edge = 0.1 * ui if edge is None else edge
    level = [swing if b else -swing for b in bits]
    t, v = [t0 - 0.5 * ui], [level[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            c = t0 + (k + jitter[k]) * ui
            t += [c - edge / 2, c + edge / 2]
            v += [level[k - 1], level[k]]
    t.append(t0 + (len(bits) + 0.5) * ui)
    v.append(level[-1])
    return np.array(t), np.array(v)


def slot_jitter(bits, ranges, seed=1, start=0):
    """Jitter in UI of each bit boundary k, uniform in ranges[k % len(ranges)].

    Both ends of each range are reached, at the first two changes of the bits at or after bit `start`.
    """
    n, rng = len(ranges), np.random.default_rng(seed)
    lo = np.array([r[0] for r in ranges])[np.arange(len(bits)) % n]
    hi = np.array([r[1] for r in ranges])[np.arange(len(bits)) % n]
    jitter = lo + (hi - lo) * rng.uniform(size=len(bits))
    changes = [k for k in range(max(start, 1), len(bits)) if bits[k] != bits[k - 1]]
    for s in range(n):
        at_s = [k for k in changes if k % n == s]
        jitter[at_s[0]], jitter[at_s[1]] = lo[s], hi[s]
    return jitter
