"""Measure the supply bench (bench/rows/supply.sp): delay of rotator plus clk_buf against VDD.

    python bench/measure/supply.py [FOLDER] [--vdd V]

Run as the bench's post script (from the project's root, with SIGNOFF_DIR and SIGNOFF_VDD set), it reads
supply_-1.raw, supply_0.raw and supply_1.raw (the runs at vdd - dv, vdd and vdd + dv; dv is read from the
controls' high level, which is each run's supply) from the run folder,
prints `name = number` lines and exits 1 on any failure (a missing or garbled file or vector, codes other
than the bench's, a code with no settled edge).

Each raw file holds the two clk_buf outputs v(ycka) (from CK) and v(yckb) (from CKB), v(ph0), v(ph4), the
sixteen control pins and the supply currents i(vddr) (rotator), i(vddb) (the two clk_buf), i(vdds)
(samplers). The delay of a code: the buffer output's rising crossings of half the run's own supply, less the
latest rising zero crossing of v(ph0) - v(ph4), averaged over the edges from SETTLE after the change into the
code to the next change; modulo the period, unwrapped along the ideal ladder from code 0.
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

CODES = list(range(0, 64, 4))      # the bench's codes, in order
SETTLE = 10e-9                     # a code's edges count from this long after the change into it
FIRST = 30e-9                      # code 0's edges count from here (after start-up)
OUTPUTS = ("ycka", "yckb")
RUNS = (-1, 0, 1)                  # file tags: vdd - dv, vdd, vdd + dv


def code_delays(t, out, ph0, ph4, controls, vdd):
    """Delay (s) at each code of CODES from PH0 to the rising vdd/2 crossings of `out`."""
    starts, found = code_changes(t, controls, vdd)
    if found != CODES:
        raise MeasureError(f"codes {found} are not the bench's {CODES}")
    ref = reference_times(t, ph0, ph4)
    rises = crossings(t, out, vdd / 2, rising=True)
    begins = np.concatenate([[FIRST], np.asarray(starts) + SETTLE])
    ends = np.concatenate([starts, [t[-1]]])
    raw = []
    for code, a, b in zip(CODES, begins, ends):
        ph = raw_phase(rises[(rises >= a) & (rises < b)], ref)
        ph = ph[np.isfinite(ph)]
        if ph.size == 0:
            raise MeasureError(f"code {code}: no settled rising edge between {a:.4e} and {b:.4e} s")
        raw.append(ph[0] + np.mean(wrap(ph - ph[0])))
    raw = np.array(raw)
    ideal = raw[0] + np.array(CODES) * LSB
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


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure the supply bench's raw files.")
    ap.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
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
