"""The data samplers' sampling margin at given codes: each instant against the eye's crossings.

For the comparison of the model with the transistor lane (the specification's model_agreement row), both sides
compute the same figure from their own waveforms with margin_from_instants():
- the eye's crossings: the zero crossings of the sampler inputs' differential, folded on the UI about their
  circular mean phase m: phi_c = fold(t_c - m) in [-UI/2, UI/2); the crossing band is [min phi_c, max phi_c];
- a data sampler's instant (its clock edge plus the sampler's aperture) folded the same way, phi_s in [0, UI)
  after m; left distance = phi_s - max phi_c, right distance = UI + min phi_c - phi_s;
- a sampler's margin is the smaller of the two, over all its instants in the window; the figure is the worst of
  the four data samplers, in seconds and in UI.
model_margin() gives it on the model (no noise, no random jitter; the lane's frame, with the droop record),
at explicit codes.
"""
import numpy as np

from model import codemap
from model.lane import LaneModel, pattern_crossings

NAMES = ("D0", "D1", "D2", "D3")


def circular_mean(t, ui):
    """The circular mean phase of times t on a circle of one UI, in [0, UI)."""
    return float((np.angle(np.mean(np.exp(2j * np.pi * np.asarray(t) / ui))) / (2 * np.pi) * ui) % ui)


def margin_from_instants(instants, crossings, ui):
    """{'samplers': [per sampler dict], 'worst_s', 'worst_ui', 'worst_sampler', 'band_s'} (see the module).

    instants: a list of four arrays (D0..D3) of sampling instants (s); crossings: zero crossing times (s)."""
    crossings = np.asarray(crossings, float)
    if len(instants) != 4:
        raise ValueError("four data samplers' instants, D0..D3")
    if crossings.size < 2:
        raise ValueError("the eye has fewer than two crossings")
    m = circular_mean(crossings, ui)
    phi_c = (crossings - m + 0.5 * ui) % ui - 0.5 * ui
    lo, hi = float(phi_c.min()), float(phi_c.max())
    out = []
    for name, t in zip(NAMES, instants):
        t = np.asarray(t, float)
        if t.size == 0:
            raise ValueError(f"no instants for {name}")
        phi_s = (t - m) % ui
        left = phi_s - hi
        right = ui + lo - phi_s
        out.append({"sampler": name, "left_s": float(left.min()), "right_s": float(right.min()),
                    "margin_s": float(np.minimum(left, right).min()), "phase_s": float(np.mean(phi_s))})
    worst = min(out, key=lambda d: d["margin_s"])
    return {"samplers": out, "worst_s": worst["margin_s"], "worst_ui": worst["margin_s"] / ui,
            "worst_sampler": worst["sampler"], "band_s": hi - lo, "crossing_mean_s": m}


def model_margin(params, code, offset, window=(20e-9, 168e-9), droop=True):
    """The model's sampling margin at edge code `code` and data offset `offset` (the lane's frame, ppm 0, no
    noise, no jitter): crossings of PRBS7 from bench/tx.py's start over `window`, the data samplers' instants
    (clock edge + aperture + supply gain x droop) of every 500 MHz cycle whose instants fall in the window."""
    lane = LaneModel(params, ppm=0.0, noise=False, rj_rms_s=0.0, droop=droop)
    ui = params.ui_s
    # crossings of the repeating PRBS7 in the lane's frame: bit n starts at tx_t0 + n UI
    tc, _ = pattern_crossings(lane.fe, lane.bits, ui)
    first = int(np.floor((window[0] - params.tx_t0_s) / (127 * ui))) - 1
    last = int(np.ceil((window[1] - params.tx_t0_s) / (127 * ui))) + 1
    allc = np.concatenate([params.tx_t0_s + tc + n * 127 * ui for n in range(first, last + 1)])
    allc = allc[(allc >= window[0]) & (allc < window[1])]
    codes = codemap.rotator_codes(code, offset)
    u = lane._unwrapped(codes)
    n0 = int(np.floor(window[0] / codemap.PERIOD_S)) - 1
    n1 = int(np.ceil(window[1] / codemap.PERIOD_S)) + 1
    inst = [[] for _ in NAMES]
    for n in range(n0, n1):
        t = lane.clock_edges(u, n)
        t = t + params.supply_gain_s_per_v * lane.droop_at(t)
        for i, j in enumerate((1, 3, 5, 7)):
            if window[0] <= t[j] < window[1]:
                inst[i].append(t[j])
    return margin_from_instants(inst, allc, ui)
