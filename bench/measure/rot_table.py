"""Measure the model's rotator table (bench/model/rot_table.sp): CK and CKB phase per code, INL, DNL,
code-0 delay, glitches and the edge excursions at the octant boundaries.

    python bench/measure/rot_table.py [RAWFILE] [--vdd V] [--csv PATH]

Run by bench/model.tcl on the run folder of its run `rotator`: reads rot_table.raw, prints `name = number`
lines, writes the table to rot_table.csv beside it (read it back with read_table; bench/model/build_params.py
does) and the control words with their step's excursions to rot_table_words.csv, and exits 1 on any failure (a
missing or garbled raw file or vector, a word order or code sequence other than the deck's, a code with no
settled edge).

Definitions, as the deck's header gives them (the functions are bench/measure/rotator.py's):
- reference: the rising zero crossings of v(ph0) - v(ph4); clock edges: full swing 10 % to 90 % of VDD,
  timed at the last 50 % crossing;
- the sweep: code 0, then up 1..63 and the wrap to 0, each octant boundary in two words in the logic's order
  (rotator.parse_steps); anything else fails;
- a code's phase: the mean of the CK (CKB) rising edges from SETTLE after each word into the code (from
  SETTLE_SECOND after a boundary's second word, the selector's change, whose kick settles more slowly) to the
  next word, less the latest reference crossing, unwrapped along the ideal ladder; code 0 from its dwell after the
  wrap (reached by a +1 step like every other code), its dwell before the first word (from one period before
  that word) giving c0_repeat_ps;
- inl_deg, dnl_deg: rotator.linearity of the one sweep (the mean removed, the wrap step in the DNL);
- excursions: rotator.excursions (each step's edges, from its first word to the next step, against the range
  from its old code's settled phase to its new code's) and rotator.boundary_figures;
- idd_rotator_ma: the mean of -i(vdd) from the first word to the end.
"""

import argparse
import csv
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rawfile  # noqa: E402
from measure import rotator as R  # noqa: E402
from measure.rotator import CODES, PERIOD, MeasureError  # noqa: E402

SETTLE = 2e-9            # a code's edges count from this long after a word into it (the deck's window)
SETTLE_SECOND = 6e-9     # and from this long after a boundary's second word (the selector's change)
CHECK_FROM = 10e-9       # glitches are counted from here (the first word is at or after 20 ns)
SEQUENCE = [0] + list(range(1, CODES)) + [0]
HEADER = ["code", "ck_rise_s", "ckb_rise_s"]
META = ("period_s", "delay_c0_s", "ph0_s", "idd_a")


def measure(t, vec, vdd):
    """(figures, table, rows, events) from the waveforms (vec: name -> values without 'v(...)').

    table: {"period", "delay_c0", "ph0", "idd", "ck", "ckb"}, ck and ckb arrays of 64 by code (s), as
    read_table returns it; rows one a word (index, old, new, time, its step's CK and CKB excursion).
    """
    t = np.asarray(t, float)
    events, ck_edges, ckb_edges, bump = R.glitches(t, vec["ck"], vec["ckb"], vdd, start=CHECK_FROM)
    starts, states = R.control_words(t, {n: vec[n] for n in R.CONTROLS}, vdd)
    sequence, steps = R.parse_steps(states, sequenced=True)
    if sequence != SEQUENCE:
        raise MeasureError(f"code sequence {sequence[:8]}... is not the table's sweep up 0..63 and 0")
    first = starts[0] - PERIOD
    ck_g, ckb_g, ref, groups = R.step_figures(t, vec, vdd, starts, states, ck_edges, ckb_edges, first, SETTLE,
                                              settle_second=SETTLE_SECOND)
    exact = R.exact_dwells(states)
    ck_all, ckb_all = ck_g[exact], ckb_g[exact]
    exc_ck = R.excursions(ck_edges, ref, starts, t[-1], steps, *R.step_ranges(ck_all, sequence))
    exc_ckb = R.excursions(ckb_edges, ref, starts, t[-1], steps, *R.step_ranges(ckb_all, sequence))
    # code dwells: 0 (code 0 before the first word), 1..63, 64 (code 0 after the wrap)
    ck = np.concatenate([[ck_all[64]], ck_all[1:64]])
    ckb = np.concatenate([[ckb_all[64]], ckb_all[1:64]])
    inl, dnl, _, _, _ = R.linearity(ck, ck)
    ckb_inl, ckb_dnl, _, _, _ = R.linearity(ckb, ckb)
    exc, named = R.boundary_figures(steps, exc_ck, exc_ckb)
    keep = t >= starts[0]
    if "vdd_current" not in vec:
        raise MeasureError("no supply current i(vdd)")
    idd = -float(np.trapezoid(np.asarray(vec["vdd_current"])[keep], t[keep]) / (t[keep][-1] - t[keep][0]))
    delay = float(ck[0] % PERIOD)
    figures = {
        "inl_deg": inl,
        "dnl_deg": dnl,
        "delay_c0_ps": 1e12 * delay,
        "code_step_glitches": len(events),
        "ckb_inl_deg": ckb_inl,
        "ckb_dnl_deg": ckb_dnl,
        "ck_ckb_skew_ps": 1e12 * float(np.max(np.abs(ckb - ck - PERIOD / 2))),
        "c0_repeat_ps": 1e12 * float(R.wrap(ck_all[64] - ck_all[0])),
        "code_changes": len(steps),
        "control_words": len(starts),
        "boundary_two_word": sum(s.last > s.first for s in steps),
        "edges_checked": len(ck_edges) + len(ckb_edges),
        "bump_max_v": bump,
        "idle_selector_shift_ps": 1e12 * R.idle_selector_shift(states, groups, ck_g, ckb_g),
        "idd_rotator_ma": 1e3 * idd,
    }
    figures.update(exc)
    figures.update(named)
    table = {"period": PERIOD, "delay_c0": delay, "ph0": float(ref[0] % PERIOD), "idd": idd,
             "ck": ck, "ckb": ckb}
    rows = [(j, states[j][0], states[j + 1][0], float(starts[j]), float(exc_ck[k]), float(exc_ckb[k]))
            for k, s in enumerate(steps) for j in range(s.first, s.last + 1)]
    return figures, table, rows, events


def write_table(path, table):
    """Write the table as CSV (see read_table)."""
    with open(path, "w", newline="") as f:
        f.write("# rotator table: written by bench/measure/rot_table.py from the model's rotator table run "
                "(generated, not edited)\n")
        f.write(f"# period_s = {table['period']:.9e}\n")
        f.write(f"# delay_c0_s = {table['delay_c0']:.9e}\n")
        f.write(f"# ph0_s = {table['ph0']:.9e}\n")
        f.write(f"# idd_a = {table['idd']:.9e}\n")
        w = csv.writer(f)
        w.writerow(HEADER)
        for c in range(CODES):
            w.writerow([c, f"{table['ck'][c]:.9e}", f"{table['ckb'][c]:.9e}"])


def read_table(path):
    """Read rot_table.csv (from the run folder of the model bench's run `rotator`) into a dict.

    Returns {"period": T, "delay_c0": D, "ph0": P, "idd": I, "ck": a, "ckb": b}: a and b NumPy arrays of 64
    floats by code, in seconds:
    - ck[c]: the settled phase of CK's rising edge (VDD/2 crossing) at code c, reached by a +1 step, from the
      rising zero crossing of the bench phase PH0 (v(ph0) - v(ph4), at the rotator's pin), unwrapped along
      the ideal ladder from code 0, so ck[c] is about D + c*T/64 (it may exceed T);
    - ckb[c]: the same for CKB's rising edge, about ck[c] + T/2;
    - T: the period (2 ns); D: code 0's CK phase modulo T; P: PH0's first rising crossing at the rotator's
      pin modulo T (the deck's time frame, the lane's); I: the deck's mean supply current (A).
    A missing file, a missing or extra row or column, or a value that does not parse raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table file")
    meta, body = {}, []
    with open(path, newline="") as f:
        for line in f.read().splitlines():
            if line.startswith("#"):
                name, sep, value = line[1:].partition("=")
                if sep:
                    meta[name.strip()] = value.strip()
            elif line.strip():
                body.append(line)
    reader = csv.reader(body)
    header = next(reader, None)
    if header != HEADER:
        raise MeasureError(f"{path}: header {header} is not {','.join(HEADER)}")
    out = {"ck": np.full(CODES, np.nan), "ckb": np.full(CODES, np.nan)}
    seen = set()
    for number, row in enumerate(reader, 2):
        try:
            if len(row) != 3:
                raise ValueError(f"{len(row)} fields")
            code, ck, ckb = int(row[0]), float(row[1]), float(row[2])
            if not 0 <= code < CODES or code in seen:
                raise ValueError(f"code {row[0]}")
            if not (np.isfinite(ck) and np.isfinite(ckb)):
                raise ValueError("a value is not finite")
        except ValueError as exc:
            raise MeasureError(f"{path}: data row {number}: {exc}") from None
        seen.add(code)
        out["ck"][code], out["ckb"][code] = ck, ckb
    if len(seen) != CODES:
        raise MeasureError(f"{path}: {len(seen)} rows, need {CODES} (one a code)")
    try:
        values = {name: float(meta[name]) for name in META}
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: needs {', '.join(f'# {m} = ...' for m in META)}") from None
    if not all(np.isfinite(v) for v in values.values()):
        raise MeasureError(f"{path}: a header value is not finite")
    out.update(period=values["period_s"], delay_c0=values["delay_c0_s"], ph0=values["ph0_s"],
               idd=values["idd_a"])
    return out


def write_words(path, rows):
    with open(path, "w", newline="") as f:
        f.write("# rotator table words: written by bench/measure/rot_table.py (generated, not edited)\n")
        w = csv.writer(f)
        w.writerow(["word", "old", "new", "time_s", "excursion_ck_s", "excursion_ckb_s"])
        for row in rows:
            w.writerow([row[0], row[1], row[2]] + [f"{x:.6e}" for x in row[3:]])


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure the model's rotator table run.")
    here = os.environ.get("SIGNOFF_DIR", ".")
    ap.add_argument("rawfile", nargs="?", default=os.path.join(here, "rot_table.raw"))
    ap.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    ap.add_argument("--csv", default=None, help="default: rot_table.csv beside the raw file")
    a = ap.parse_args(argv)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("rot_table: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
        return 1
    folder = Path(a.rawfile).parent
    try:
        names = ["v(ck)", "v(ckb)", "v(ph0)", "v(ph4)"] + [f"v({n})" for n in R.CONTROLS] + ["i(vdd)"]
        t, vec = rawfile.read_raw(a.rawfile, names)
        vec = {("vdd_current" if k == "i(vdd)" else k[2:-1]): v for k, v in vec.items()}
        figures, table, rows, events = measure(t, vec, vdd)
        write_table(a.csv or folder / "rot_table.csv", table)
        write_words(folder / "rot_table_words.csv", rows)
    except (MeasureError, rawfile.RawFileError, OSError) as exc:
        print(f"rot_table: {exc}", file=sys.stderr)
        return 1
    for e in events:
        print(f"glitch: {e.kind} on {e.signal} at {e.time * 1e9:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
