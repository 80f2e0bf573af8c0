"""Measure the supply benches: delay of rotator plus clk_buf against VDD.

    python bench/measure/supply.py [FOLDER] [--vdd V]
    python bench/measure/supply.py --slices FOLDER_M FOLDER_P [--vdd V]

Both decks run the same method: two slices, one at vdd - dv and one at vdd + dv (dv is read from the
controls' high level, which is each run's supply), the same codes at the same times in both, and the gain of
a code is the central difference of its edges' phases between the slices. The row deck
(bench/rows/supply.sp; the first form, the bench's post script, run from the project's root with SIGNOFF_DIR
and SIGNOFF_VDD set) writes supply_-1.raw and supply_1.raw into its run folder: sixteen codes 0, 4, ..., 60.
The model deck (bench/model/supply_gain.sp; the second form, run by bench/model.tcl) writes supply_gain.raw
into each of its two slices' folders: eight codes 4, 12, ..., 60 (one an octant). Both print `name = number`
lines and exit 1 on any failure (a missing or garbled file or vector, codes other than the deck's, a code
with fewer settled edges than it needs, supplies that are not vdd -+ dv).

Each raw file holds the two clk_buf outputs v(ycka) (from CK) and v(yckb) (from CKB), v(ph0), v(ph4), the
sixteen control pins and the supply currents i(vddr) (rotator), i(vddb) (the two clk_buf), i(vdds)
(samplers). An edge's phase: the buffer output's rising crossing of half the run's own supply, less the
latest rising zero crossing of v(ph0) - v(ph4); modulo the period, unwrapped along the ideal ladder from the
first code. A code is read from its last edge (row: ROW_EDGES, model: SLICE_EDGES) from SETTLE (row) or
SLICE_SETTLE (model) after the change into it to LATENCY after the next change; the first code, which starts the run,
from the last FIRST_EDGES of its whole dwell, which also give its delay at vdd (measure_pair).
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

OUTPUTS = ("ycka", "yckb")
FIRST_EDGES = 3                    # the first code: its last three edges (settled() needs three)
CURRENT_FROM = 2e-9                # the supply currents: whole periods of the first code's dwell from here
# the row deck (bench/rows/supply.sp): sixteen codes, 6 ns a code; a code's last edge from 4 ns after the
# change into it (the window is one period wide, so it holds one edge wherever the code's edge falls)
CODES = list(range(0, 64, 4))
SETTLE = 4e-9
ROW_EDGES = 1
RUNS = (-1, 1)                     # file tags: vdd - dv, vdd + dv (supply_-1.raw, supply_1.raw)
# the model deck (bench/model/supply_gain.sp): one code an octant (its middle one), 4 ns a code, two slices;
# a code's last edge from SLICE_SETTLE after the change into it
SLICE_CODES = list(range(4, 64, 8))
SLICE_SETTLE = 2e-9
SLICE_EDGES = 1
SLICE_RUNS = RUNS
SLICE_RAW = "supply_gain.raw"
# a control change reaches the clock outputs no sooner than this (the rotator's own delay is several hundred
# ps), so an edge up to LATENCY after the next change still belongs to the code before it: a code whose
# settled edge lands right at the next change (a window one period wide) keeps it
LATENCY = 0.1e-9


def mean_current(t, i, t1, t2):
    """Time average of i over [t1, t2] (trapezoid rule on the simulator's points)."""
    k = (t >= t1) & (t <= t2)
    if np.count_nonzero(k) < 2:
        raise MeasureError("no data in the current's window")
    return float(np.trapezoid(i[k], t[k]) / (t[k][-1] - t[k][0]))


def run_supply(controls, vdd):
    """The run's supply, V: the median settled high level of the control pins (driven to the die's VDD)."""
    highs = [np.median(v[v > vdd / 2]) for v in (np.asarray(controls[n]) for n in CONTROLS) if np.any(v > vdd / 2)]
    if not highs:
        raise MeasureError("no control pin is ever high")
    return float(np.median(highs))


def slice_step(runs, vdd):
    """(supplies {tag: V}, dv) of the two slices (tags -1 and 1), which must be vdd - dv and vdd + dv."""
    missing = [tag for tag in RUNS if tag not in runs]
    if missing:
        raise MeasureError(f"slices {missing} are missing (need -1 and 1)")
    supplies = {tag: run_supply({n: runs[tag][1][n] for n in CONTROLS}, vdd) for tag in RUNS}
    dv = (supplies[1] - supplies[-1]) / 2
    if dv < 1e-3 or abs(supplies[1] + supplies[-1] - 2 * vdd) > 1e-3:
        raise MeasureError(f"the slices' supplies {supplies} are not vdd - dv and vdd + dv about {vdd} V")
    return supplies, dv


def code_edges(t, out, ph0, ph4, controls, vdd, codes=SLICE_CODES, settle=SLICE_SETTLE, count=SLICE_EDGES,
               first_count=FIRST_EDGES):
    """Per code of `codes`: the phases (s) of the last `count` rising vdd/2 edges of `out` from `settle`
    after the change into the code to LATENCY after the next change (the first code: its last `first_count`
    edges from the start), in time order, each unwrapped to the ideal ladder from the first code's last
    edge. Fewer edges than that raises."""
    starts, found = code_changes(t, controls, vdd)
    if found != list(codes):
        raise MeasureError(f"codes {found} are not the deck's {list(codes)}")
    ref = reference_times(t, ph0, ph4)
    rises = crossings(t, out, vdd / 2, rising=True)
    begins = np.concatenate([[t[0]], np.asarray(starts) + settle])
    ends = np.concatenate([np.asarray(starts) + LATENCY, [t[-1]]])
    edges = []
    for k, (code, a, b) in enumerate(zip(codes, begins, ends)):
        need = first_count if k == 0 else count
        ph = raw_phase(rises[(rises >= a) & (rises < b)], ref)
        ph = ph[np.isfinite(ph)]
        if ph.size < need:
            raise MeasureError(f"code {code}: {ph.size} settled rising edges between {a:.4e} and {b:.4e} s, "
                               f"need {need}")
        edges.append(ph[-need:])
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


def measure_pair(runs, vdd, codes, settle, count):
    """Figures from {tag: (t, vec)} for tags -1 and 1 (the two slices; vec: names without 'v(...)'/'i(...)').

    Per code (CK side): sens_cN_ps_per_mv, the mean over the code's edges read (code_edges) of (phase(-dv)
    - phase(+dv)) / (2 dv), positive when the delay falls as VDD rises (the settling after a change is the
    same in both slices and cancels to first order). delay_ps_per_mv: the largest |sens| over the codes and
    both outputs. delay_cN_ps for the first code alone (CK side), which settles from the operating point over
    its dwell: the mean of the two slices' settled delays (settled: the three edges' geometric limit; the
    mean: the delay at vdd to second order). A code reached by a jump settles more slowly than its short
    dwell, so the other codes give no delay. Currents: the mean of the two slices' over the whole periods of
    the first code's dwell from CURRENT_FROM (a part period would weigh its edges' current pulses unevenly:
    3 % on the clk_buf's current). The step dv is read from the runs (slice_step), not assumed.
    """
    supplies, dv = slice_step(runs, vdd)
    edges = {out: {} for out in OUTPUTS}
    currents = {name: [] for name in ("vddr", "vddb", "vdds")}
    for tag in RUNS:
        t, vec = runs[tag]
        v_run = supplies[tag]
        controls = {n: vec[n] for n in CONTROLS}
        for out in OUTPUTS:
            edges[out][tag] = code_edges(t, vec[out], vec["ph0"], vec["ph4"], controls, v_run, codes, settle,
                                         count)
        starts, _ = code_changes(t, controls, v_run)
        t1 = CURRENT_FROM
        t2 = t1 + PERIOD * np.floor((starts[0] - t1) / PERIOD + 1e-6)
        for name in currents:
            currents[name].append(-1e6 * mean_current(t, vec[name], t1, t2))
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


def measure(runs, vdd):
    """The row deck's figures (sixteen codes 0, 4, ..., 60) from its two slices {-1: (t, vec), 1: (t, vec)}."""
    return measure_pair(runs, vdd, CODES, SETTLE, ROW_EDGES)


def measure_slices(runs, vdd, codes=SLICE_CODES, settle=SLICE_SETTLE):
    """The model deck's figures (eight codes 4, 12, ..., 60) from its two slices, as measure_pair."""
    return measure_pair(runs, vdd, codes, settle, SLICE_EDGES)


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
