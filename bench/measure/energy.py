"""Energy drawn by the IP from its supply over a window, and per bit.

Sign convention: i is the current of a 0 V sense source in series with the die VDD, written
`Vmeas <board side> <die side> 0`, so that ngspice's i(vmeas) is positive into the die; v is the die
supply, v(VDD) - v(VSS) at the die. The power p = v * i is integrated by the trapezoid rule on the
simulator's own time points, with p linearly interpolated at the window ends:

    E = integral from t1 to t2 of v(t) i(t) dt,    E_bit = E / ((t2 - t1) / ui).

Energy drawn must be positive: zero or negative energy (a sign-swapped or missing current) raises.
"""

import numpy as np


def supply_energy(t, v, i, t1, t2):
    """Energy in J drawn between t1 and t2 (t1 < t2, both inside the data)."""
    t = np.asarray(t, float)
    p = np.asarray(v, float) * np.asarray(i, float)
    if not t[0] <= t1 < t2 <= t[-1]:
        raise ValueError(f"window {t1:.4e}..{t2:.4e} s is empty or outside the data ({t[0]:.4e}..{t[-1]:.4e} s)")
    inside = (t > t1) & (t < t2)
    tw = np.concatenate(([t1], t[inside], [t2]))
    pw = np.concatenate(([np.interp(t1, t, p)], p[inside], [np.interp(t2, t, p)]))
    energy = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    if not energy > 0:
        raise ValueError(f"energy drawn is {energy:.4e} J, not positive: check the sense current's sign")
    return energy


def energy_per_bit(t, v, i, t1, t2, ui):
    """Energy in J per bit over the window: supply_energy / ((t2 - t1) / ui)."""
    return supply_energy(t, v, i, t1, t2) / ((t2 - t1) / ui)
