"""Measure the supply benches: delay of rotator plus clk_buf against VDD.

    python bench/measure/supply.py [FOLDER] [--vdd V]
    python bench/measure/supply.py --slices FOLDER_M FOLDER_P [--vdd V]

The row deck (bench/rows/supply.sp; the first form, the bench's post script, run from the project's root
with SIGNOFF_DIR and SIGNOFF_VDD set) writes supply_-1.raw, supply_0.raw and supply_1.raw (the runs at
vdd - dv, vdd and vdd + dv; dv is read from the controls' high level, which is each run's supply) into its
run folder: sixteen codes 0, 4, ..., 60. The model deck (bench/model/supply_gain.sp; the second form, run by
bench/model.tcl) writes supply_gain.raw into each of its two slices' folders, at vdd - dv and vdd + dv:
eight codes 4, 12, ..., 60 (one an octant), and the first code's delay at vdd (the mean of the two).
Both print `name = number` lines and exit 1 on any failure (a missing or garbled file or vector, codes
other than the deck's, a code with no settled edge, supplies that are not vdd -+ dv).

Each raw file holds the two clk_buf outputs v(ycka) (from CK) and v(yckb) (from CKB), v(ph0), v(ph4), the
sixteen control pins and the supply currents i(vddr) (rotator), i(vddb) (the two clk_buf), i(vdds)
(samplers). The delay of a code: the buffer output's rising crossings of half the run's own supply, less the
latest rising zero crossing of v(ph0) - v(ph4), averaged over the edges from SETTLE after the change into the
code to the next change (code 0: from FIRST); modulo the period, unwrapped along the ideal ladder from code 0.
The model deck's codes take their last three edges from 2 ns after the change instead (measure_slices).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rawfile  # noqa: E402
from measure.rotator import (CONTROLS, LSB, PERIOD, MeasureError, code_changes, crossings,  # noqa: E402
                             raw_phase, reference_times, wrap)

CODES = list(range(0, 64, 4))      # the row deck's codes, in order
SETTLE = 10e-9                     # a code's edges count from this long after the change into it
FIRST = 20e-9                      # code 0's edges count from here (after start-up)
OUTPUTS = ("ycka", "yckb")
RUNS = (-1, 0, 1)                  # file tags: vdd - dv, vdd, vdd + dv
# the model deck (bench/model/supply_gain.sp): one code an octant (its middle one), 8 ns a code, two slices;
# a code's last three edges from SLICE_SETTLE after the change into it (the first code: of its whole dwell)
SLICE_CODES = list(range(4, 64, 8))
SLICE_SETTLE = 2e-9
SLICE_EDGES = 3
SLICE_RUNS = (-1, 1)
SLICE_RAW = "supply_gain.raw"


def code_delays(t, out, ph0, ph4, controls, vdd, codes=None, first=FIRST, settle=SETTLE):
    """Delay (s) at each code of `codes` (default CODES) from PH0 to the rising vdd/2 crossings of `out`."""
    codes = CODES if codes is None else list(codes)
    starts, found = code_changes(t, controls, vdd)
    if found != codes:
        raise MeasureError(f"codes {found} are not the bench's {codes}")
    ref = reference_times(t, ph0, ph4)
    rises = crossings(t, out, vdd / 2, rising=True)
    begins = np.concatenate([[first], np.asarray(starts) + settle])
    ends = np.concatenate([starts, [t[-1]]])
    raw = []
    for code, a, b in zip(codes, begins, ends):
        ph = raw_phase(rises[(rises >= a) & (rises < b)], ref)
        ph = ph[np.isfinite(ph)]
        if ph.size == 0:
            raise MeasureError(f"code {code}: no settled rising edge between {a:.4e} and {b:.4e} s")
        raw.append(ph[0] + np.mean(wrap(ph - ph[0])))
    raw = np.array(raw)
    ideal = raw[0] + np.array(codes) * LSB
    return ideal + wrap(raw - ideal)


def mean_current(t, i, t1, t2):
    """Time average of i over [t1, t2] (trapezoid rule on the simulator's points)."""
    k = (t >= t1) & (t <= t2)
    if np.count_nonzero(k) < 2:
        raise MeasureError("no data in the current's window")
    return float(np.trapezoid(i[k], t[k]) / (t[k][-1] - t[k][0]))


def sensitivities(delays, dv):
    """Per code: central slope |d(+dv) - d(-dv)| / (2 dv) in ps/mV, and the two one-sided slopes.

    delays: {-1: array, 0: array, 1: array} (s). Returns (central, lower, upper), each an array over codes,
    as -d(delay)/dV (positive when the delay falls as VDD rises), ps/mV.
    """
    mv = dv * 1e3
    d_m, d_0, d_p = (np.asarray(delays[k]) for k in RUNS)
    central = 1e12 * wrap(d_m - d_p) / (2 * mv)
    lower = 1e12 * wrap(d_m - d_0) / mv
    upper = 1e12 * wrap(d_0 - d_p) / mv
    return central, lower, upper


def run_supply(controls, vdd):
    """The run's supply, V: the median settled high level of the control pins (driven to the die's VDD)."""
    highs = [np.median(v[v > vdd / 2]) for v in (np.asarray(controls[n]) for n in CONTROLS) if np.any(v > vdd / 2)]
    if not highs:
        raise MeasureError("no control pin is ever high")
    return float(np.median(highs))


def supply_step(runs, vdd):
    """(supplies {tag: V}, dv): the three runs' supplies, which must be vdd - dv, vdd, vdd + dv."""
    missing = [tag for tag in RUNS if tag not in runs]
    if missing:
        raise MeasureError(f"runs {missing} are missing (need -1, 0, 1)")
    supplies = {tag: run_supply({n: runs[tag][1][n] for n in CONTROLS}, vdd) for tag in RUNS}
    dv = (supplies[1] - supplies[-1]) / 2
    if abs(supplies[0] - vdd) > 1e-3 or dv < 1e-3 or abs(supplies[1] + supplies[-1] - 2 * supplies[0]) > 2e-4:
        raise MeasureError(f"the runs' supplies {supplies} are not vdd - dv, vdd, vdd + dv about {vdd} V")
    return supplies, dv


def measure(runs, vdd):
    """Figures from {tag: (t, vec)} for tags -1, 0, 1 (vec: names without 'v(...)'/'i(...)').

    The step dv is read from the runs (supply_step), not assumed.
    """
    supplies, dv = supply_step(runs, vdd)
    delays = {out: {} for out in OUTPUTS}
    currents = {}
    for tag in RUNS:
        t, vec = runs[tag]
        v_run = supplies[tag]
        controls = {n: vec[n] for n in CONTROLS}
        for out in OUTPUTS:
            delays[out][tag] = code_delays(t, vec[out], vec["ph0"], vec["ph4"], controls, v_run)
        if tag == 0:
            starts, _ = code_changes(t, controls, v_run)
            t1, t2 = FIRST, starts[0]
            currents = {name: -1e6 * mean_current(t, vec[name], t1, t2) for name in ("vddr", "vddb", "vdds")}
    figures = {}
    worst, worst_lower, worst_upper = 0.0, 0.0, 0.0
    for out in OUTPUTS:
        central, lower, upper = sensitivities(delays[out], dv)
        worst = max(worst, float(np.max(np.abs(central))))
        worst_lower = max(worst_lower, float(np.max(np.abs(lower))))
        worst_upper = max(worst_upper, float(np.max(np.abs(upper))))
        if out == "ycka":
            sens_ck, delay_ck = central, delays[out][0]
    figures["delay_ps_per_mv"] = worst
    figures["supply_step_mv"] = 1e3 * dv
    figures["delay_ps_per_mv_below"] = worst_lower
    figures["delay_ps_per_mv_above"] = worst_upper
    for code, s in zip(CODES, sens_ck):
        figures[f"sens_c{code}_ps_per_mv"] = float(s)
    for code, d in zip(CODES, delay_ck):
        figures[f"delay_c{code}_ps"] = 1e12 * float(d)
    figures["i_rotator_ua"] = currents["vddr"]
    figures["i_clkbuf_ua"] = currents["vddb"] / 2
    figures["i_sampler_ua"] = currents["vdds"] / 2
    return figures


def slice_step(runs, vdd):
    """(supplies {tag: V}, dv) of the model deck's two slices, which must be vdd - dv and vdd + dv."""
    missing = [tag for tag in SLICE_RUNS if tag not in runs]
    if missing:
        raise MeasureError(f"slices {missing} are missing (need -1 and 1)")
    supplies = {tag: run_supply({n: runs[tag][1][n] for n in CONTROLS}, vdd) for tag in SLICE_RUNS}
    dv = (supplies[1] - supplies[-1]) / 2
    if dv < 1e-3 or abs(supplies[1] + supplies[-1] - 2 * vdd) > 1e-3:
        raise MeasureError(f"the slices' supplies {supplies} are not vdd - dv and vdd + dv about {vdd} V")
    return supplies, dv


def code_edges(t, out, ph0, ph4, controls, vdd, codes=SLICE_CODES, settle=SLICE_SETTLE, count=SLICE_EDGES):
    """Per code of `codes`: the phases (s) of the last `count` rising vdd/2 edges of `out` from `settle`
    after the change into the code (the first code: from the start) to the next change, in time order, each
    unwrapped to the ideal ladder from the first code's last edge. Fewer edges than `count` raises."""
    starts, found = code_changes(t, controls, vdd)
    if found != list(codes):
        raise MeasureError(f"codes {found} are not the deck's {list(codes)}")
    ref = reference_times(t, ph0, ph4)
    rises = crossings(t, out, vdd / 2, rising=True)
    begins = np.concatenate([[t[0]], np.asarray(starts) + settle])
    ends = np.concatenate([starts, [t[-1]]])
    edges = []
    for code, a, b in zip(codes, begins, ends):
        ph = raw_phase(rises[(rises >= a) & (rises < b)], ref)
        ph = ph[np.isfinite(ph)]
        if ph.size < count:
            raise MeasureError(f"code {code}: {ph.size} settled rising edges between {a:.4e} and {b:.4e} s, "
                               f"need {count}")
        edges.append(ph[-count:])
    base, first = edges[0][-1], codes[0]
    return [base + (code - first) * LSB + wrap(e - base - (code - first) * LSB) for code, e in zip(codes, edges)]


def settled(edges, least=0.05e-12):
    """The settled value of a code's edge phases p1, p2, p3 (s), which approach it geometrically (the
    converter's AC coupling, one time constant for all): p3 + d2 r / (1 - r), r = d2 / d1, d1 = p2 - p1,
    d2 = p3 - p2 (Aitken's extrapolation). Where the steps are below `least`, do not shrink (0 < r < 0.9)
    or change sign, the edges are taken as settled: their mean."""
    p1, p2, p3 = (float(x) for x in edges[-3:])
    d1, d2 = p2 - p1, p3 - p2
    if abs(d1) < least or abs(d2) < least:
        return (p1 + p2 + p3) / 3
    r = d2 / d1
    if not 0 < r < 0.9:
        return (p1 + p2 + p3) / 3
    return p3 + d2 * r / (1 - r)


def measure_slices(runs, vdd, codes=SLICE_CODES, settle=SLICE_SETTLE):
    """Figures of the model deck from {tag: (t, vec)} for tags -1 and 1 (its two slices).

    Per code (CK side): sens_cN_ps_per_mv, the mean over the code's last three edges of (phase(-dv) -
    phase(+dv)) / (2 dv), positive when the delay falls as VDD rises (the settling tail after a change is
    the same in both slices and cancels). delay_ps_per_mv: the largest |sens| over the codes and both
    outputs. delay_cN_ps for the first code alone (CK side), which settles from the operating point over its
    long first dwell: the mean of the two slices' settled delays (settled: the three edges' geometric limit;
    the mean: the delay at vdd to second order). A jump of eight codes leaves a slower tail that three
    edges cannot extrapolate (at slow up to 16 ps off), so the other codes give no delay. Currents: the mean
    of the two slices' over the first code's dwell from 2 ns.
    """
    supplies, dv = slice_step(runs, vdd)
    edges = {out: {} for out in OUTPUTS}
    currents = {name: [] for name in ("vddr", "vddb", "vdds")}
    for tag in SLICE_RUNS:
        t, vec = runs[tag]
        v_run = supplies[tag]
        controls = {n: vec[n] for n in CONTROLS}
        for out in OUTPUTS:
            edges[out][tag] = code_edges(t, vec[out], vec["ph0"], vec["ph4"], controls, v_run, codes, settle)
        starts, _ = code_changes(t, controls, v_run)
        for name in currents:
            currents[name].append(-1e6 * mean_current(t, vec[name], settle, starts[0]))
    mv = dv * 1e3
    figures = {"supply_step_mv": mv}
    worst = 0.0
    for out in OUTPUTS:
        sens = np.array([1e12 * float(np.mean(wrap(m - p))) / (2 * mv)
                         for m, p in zip(edges[out][-1], edges[out][1])])
        worst = max(worst, float(np.max(np.abs(sens))))
        if out == "ycka":
            sens_ck = sens
            d_m, d_p = settled(edges[out][-1][0]), settled(edges[out][1][0])
            delay_first = d_m + float(wrap(d_p - d_m)) / 2
    figures["delay_ps_per_mv"] = worst
    for code, v in zip(codes, sens_ck):
        figures[f"sens_c{code}_ps_per_mv"] = float(v)
    figures[f"delay_c{codes[0]}_ps"] = 1e12 * delay_first
    figures["i_rotator_ua"] = float(np.mean(currents["vddr"]))
    figures["i_clkbuf_ua"] = float(np.mean(currents["vddb"])) / 2
    figures["i_sampler_ua"] = float(np.mean(currents["vdds"])) / 2
    return figures


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure the supply bench's raw files.")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--slices", nargs=2, metavar=("FOLDER_M", "FOLDER_P"),
                    help="the model deck's two slices (vdd - dv, vdd + dv), each with supply_gain.raw")
    ap.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    a = ap.parse_args(argv)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("supply: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
        return 1
    names = ([f"v({n})" for n in OUTPUTS + ("ph0", "ph4")] + [f"v({n})" for n in CONTROLS]
             + ["i(vddr)", "i(vddb)", "i(vdds)"])
    try:
        runs = {}
        if a.slices:
            for tag, folder in zip(SLICE_RUNS, a.slices):
                t, vec = rawfile.read_raw(Path(folder) / SLICE_RAW, names)
                runs[tag] = (t, {k[2:-1]: v for k, v in vec.items()})
            figures = measure_slices(runs, vdd)
        else:
            for tag in RUNS:
                t, vec = rawfile.read_raw(Path(a.folder) / f"supply_{tag}.raw", names)
                runs[tag] = (t, {k[2:-1]: v for k, v in vec.items()})
            figures = measure(runs, vdd)
    except (MeasureError, rawfile.RawFileError, OSError) as exc:
        print(f"supply: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
