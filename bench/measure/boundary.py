"""Measure the boundary bench (bench/rows/boundary.sp): the excursion of the rotator's clock edges at each
octant boundary crossing.

    python bench/measure/boundary.py [RAWFILE] [--vdd V] [--changes PATH]

Run as the bench's post script (from the project's root, with SIGNOFF_DIR and SIGNOFF_VDD set), it reads
$SIGNOFF_DIR/boundary.raw, prints `name = number` lines, writes each crossing's place against the clock
edges and its excursions to $SIGNOFF_DIR/boundary_changes.csv, and exits 1 on any failure (a missing or
garbled raw file or vector, a word that decodes to no code, a crossing out of the logic's order, a boundary
and direction crossed at fewer than MIN_LANDINGS places, a dwell with no settled edge).

The excursion is bench/measure/rotator.py's (its functions, not a copy): the control words are decoded
from the pins (rotator.control_words), the clock edges found by rotator.glitches, each dwell's settled
phase is the mean raw phase of its rising edges from SETTLE after the word into it (MOVE_SETTLE after a
move's word) to the next word (rotator.dwell_phases), and a step's excursion is how far its edges, from its first
word to the next step's, lie beyond the range from the settled phase before its first word to that after
its last (rotator.excursions). A step is a boundary crossing (two words in the logic's order, parsed as
rotator.parse_steps parses them) or a move (one word between two codes; the bench's way to the next
boundary is two such words, not judged).
"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import rawfile  # noqa: E402
from measure import rotator as R  # noqa: E402

SETTLE = R.SETTLE            # 4 ns: a code's edges count from this long after the word into it
MOVE_SETTLE = 8e-9           # after a move's word (several codes in one word)
ALIAS_SETTLE = R.ALIAS_SETTLE
MIN_LANDINGS = 4             # each boundary and direction must be crossed at this many places or more
BOUNDARIES = 8


class MeasureError(R.MeasureError):
    """The bench's waveforms cannot be measured as the bench defines."""


def parse(states):
    """Steps of a run: R.Step(first, last, old, new) and whether each is a boundary crossing.

    A boundary crossing is two words through the boundary's intermediate word in the logic's order
    (b - 1 -> (b - 1 selectors, b cells) -> b, or b -> the same word -> b - 1); a move is one word between two
    codes. Anything else raises.
    """
    if not states or not states[0][1]:
        raise MeasureError("the run does not start at a code")
    steps, crossing = [], []
    j, n = 0, len(states) - 1
    while j < n:
        (a, a_exact), (b, b_exact) = states[j], states[j + 1]
        if not a_exact:
            raise MeasureError(f"word {j}: starts from an intermediate word")
        if b_exact:
            if a == b:
                raise MeasureError(f"word {j}: {a} -> {b} is no step")
            steps.append(R.Step(j, j, a, b))
            crossing.append(False)
            j += 1
            continue
        if j + 2 > n or not states[j + 2][1]:
            raise MeasureError(f"word {j}: the intermediate word of boundary {b} is not followed by a code")
        c = states[j + 2][0]
        below = (b - 1) % R.CODES
        if not ((a == below and c == b) or (a == b and c == below)):
            raise MeasureError(f"words {j}, {j + 1}: {a} -> (boundary {b}) -> {c} is not a boundary crossing "
                               "in the logic's order")
        steps.append(R.Step(j, j + 1, a, c))
        crossing.append(True)
        j += 2
    return steps, crossing


def settles(states):
    """The settle time of the dwell after each word: ALIAS_SETTLE into an intermediate word, MOVE_SETTLE
    after a move, SETTLE otherwise."""
    out = []
    for j in range(len(states) - 1):
        (a, a_exact), (b, b_exact) = states[j], states[j + 1]
        if not b_exact:
            out.append(ALIAS_SETTLE)
        elif a_exact:
            out.append(MOVE_SETTLE)
        else:
            out.append(SETTLE)
    return np.array(out)


def measure(t, vec, vdd, min_landings=MIN_LANDINGS):
    """Every figure of the bench from the waveforms (vec: name -> values without 'v(...)'), and the rows.

    Returns (figures, rows, events): figures in print order; rows one a crossing (index, old, new, time of its
    first word, its offset after the latest CK rise, the distance to the nearest CK or CKB edge, CK and CKB
    excursion, s); events the glitch events.
    """
    t = np.asarray(t, float)
    events, ck_edges, ckb_edges, _ = R.glitches(t, vec["ck"], vec["ckb"], vdd)
    starts, states = R.control_words(t, {n: vec[n] for n in R.CONTROLS}, vdd)
    steps, crossing = parse(states)
    if not any(crossing):
        raise MeasureError("the run crosses no octant boundary")
    ref = R.reference_times(t, vec["ph0"], vec["ph4"])
    wait = settles(states)
    # every dwell before or after a crossing must have settled edges (those between a move's words, or in a
    # crossing's intermediate word, need not)
    required = sorted({s.first for s, c in zip(steps, crossing) if c}
                      | {s.last + 1 for s, c in zip(steps, crossing) if c})
    ck_ph = R.dwell_phases(ck_edges, ref, starts, t[-1], None, R.CHECK_FROM, wait, required)
    ckb_ph = R.dwell_phases(ckb_edges, ref, starts, t[-1], None, R.CHECK_FROM, wait, required)
    before = [s.first for s in steps]
    after = [s.last + 1 for s in steps]

    def ranges(ph):
        # a move's range is not judged (its dwells need not settle): any finite value stands in
        lo, hi = ph[before].copy(), ph[after].copy()
        judged = np.array(crossing)
        lo[~judged & ~np.isfinite(lo)] = 0.0
        hi[~judged & ~np.isfinite(hi)] = 0.0
        return lo, hi
    exc_ck = R.excursions(ck_edges, ref, starts, t[-1], steps, *ranges(ck_ph))
    exc_ckb = R.excursions(ckb_edges, ref, starts, t[-1], steps, *ranges(ckb_ph))

    ck_rise = np.array([e.time for e in ck_edges if e.rising])
    all_edges = np.sort([e.time for e in ck_edges + ckb_edges])
    figures = {"boundary_excursion_ps": 0.0, "boundary_excursion_ck_ps": 0.0, "boundary_excursion_ckb_ps": 0.0}
    named, places, rows, nearest = {}, {}, [], []
    for k, s in enumerate(steps):
        if not crossing[k]:
            continue
        when = starts[s.first]
        i = np.searchsorted(ck_rise, when) - 1
        after_rise = float(when - ck_rise[i]) if i >= 0 else float("nan")
        dist = float(np.min(np.abs(all_edges - when)))
        ck, ckb = 1e12 * exc_ck[k], 1e12 * exc_ckb[k]
        figures["boundary_excursion_ck_ps"] = max(figures["boundary_excursion_ck_ps"], ck)
        figures["boundary_excursion_ckb_ps"] = max(figures["boundary_excursion_ckb_ps"], ckb)
        name = f"boundary_excursion_{s.old}_{s.new}_ps"
        named[name] = max(named.get(name, 0.0), ck, ckb)
        places.setdefault(name, []).append(after_rise)
        rows.append((k, s.old, s.new, float(when), after_rise, dist, float(exc_ck[k]), float(exc_ckb[k])))
        nearest.append(dist)
    figures["boundary_excursion_ps"] = max(figures["boundary_excursion_ck_ps"],
                                           figures["boundary_excursion_ckb_ps"])
    if len(named) != 2 * BOUNDARIES:
        raise MeasureError(f"{len(named)} boundary crossings by name, the bench makes {2 * BOUNDARIES} "
                           "(eight boundaries, up and down)")
    # landing places: distinct offsets after the latest CK rise, a code (31.25 ps) apart or more
    landings = {}
    for name, offs in places.items():
        offs = np.sort(np.asarray(offs) % R.PERIOD)
        keep = [offs[0]] if offs.size else []
        for x in offs[1:]:
            if x - keep[-1] >= R.LSB:
                keep.append(x)
        if len(keep) > 1 and keep[0] + R.PERIOD - keep[-1] < R.LSB:
            keep.pop()
        landings[name] = len(keep)
    fewest = min(landings.values())
    if fewest < min_landings:
        worst = min(landings, key=landings.get)
        raise MeasureError(f"{worst}: crossed at {fewest} places in the period, the bench needs "
                           f"{min_landings} or more")
    figures.update({
        "crossings": int(sum(crossing)),
        "moves": int(len(steps) - sum(crossing)),
        "control_words": len(starts),
        "landings_min": fewest,
        "crossing_edge_min_ps": 1e12 * min(nearest),
        "glitches": len(events),
        "edges_checked": len(ck_edges) + len(ckb_edges),
    })
    figures.update(dict(sorted(named.items(), key=lambda kv: (int(kv[0].split("_")[2]),
                                                              int(kv[0].split("_")[3])))))
    return figures, rows, events


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure the boundary bench's raw file.")
    here = os.environ.get("SIGNOFF_DIR", ".")
    ap.add_argument("rawfile", nargs="?", default=os.path.join(here, "boundary.raw"))
    ap.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    ap.add_argument("--changes", default=None, help="default: boundary_changes.csv beside the raw file")
    a = ap.parse_args(argv)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("boundary: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
        return 1
    folder = Path(a.rawfile).parent
    try:
        names = ["v(ck)", "v(ckb)", "v(ph0)", "v(ph4)"] + [f"v({n})" for n in R.CONTROLS]
        t, vec = rawfile.read_raw(a.rawfile, names)
        vec = {k[2:-1]: v for k, v in vec.items()}
        figures, rows, events = measure(t, vec, vdd)
        R.write_changes(a.changes or folder / "boundary_changes.csv", rows, title="boundary crossings",
                        writer="bench/measure/boundary.py", first="step")
    except (R.MeasureError, rawfile.RawFileError, OSError) as exc:
        print(f"boundary: {exc}", file=sys.stderr)
        return 1
    for e in events:
        print(f"glitch: {e.kind} on {e.signal} at {e.time * 1e9:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
