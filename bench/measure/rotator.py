"""Measure the rotator bench (bench/rows/rotator.sp): per-code phases, INL, DNL, code-0 delay, glitches,
and the excursion of each clock edge at a code change.

    python bench/measure/rotator.py [RAWFILE] [--vdd V] [--csv PATH] [--changes PATH]

Run as the bench's post script (from the project's root, with SIGNOFF_DIR and SIGNOFF_VDD set), it reads
$SIGNOFF_DIR/rotator.raw, prints `name = number` lines, writes the per-code phases to
$SIGNOFF_DIR/rotator_phases.csv (read them back with read_phases) and each control word's place against the
clock edges, with its excursions, to $SIGNOFF_DIR/rotator_changes.csv, and exits 1 on any failure (a missing
or garbled raw file or vector, a code sequence or word order other than the bench's, a code with no settled
edge).

The raw file holds v(ck), v(ckb), v(ph0), v(ph4) and the sixteen control pins v(se0..3), v(so0..3),
v(w0..7) of one rotator. Definitions (the deck's header says the same):
- reference: the rising zero crossings of v(ph0) - v(ph4) (the bench phase PH0 at the rotator's pin);
- clock edges: see clock_edges (full swing 10 % to 90 % of VDD, timed at the last 50 % crossing);
- a control word: all control pins crossing VDD/2 within 1 ns of each other, timed at the first crossing;
  the state between words is decoded from the pins (bench/codes.py's code map): a code, or at an octant
  boundary b = 8k the logic's intermediate word (the selectors of b - 1 with the cells of b), whose phase
  is b's. A code step is one word, or two through the intermediate word at a boundary (parse_steps);
- a code's settled phase: the mean over the CK (CKB) rising edges from 4 ns after each word into its code
  dwell to the next word, of edge time less the latest reference crossing, unwrapped along the ideal ladder;
- a word's excursion: how far the CK (CKB) rising edges from the word to the next lie beyond the range from
  the settled phase before the word to that after it (zero when every edge lies inside).
"""

import argparse
import csv
import os
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import codes  # noqa: E402  (bench/codes.py: the rotator code map)
from measure import rawfile  # noqa: E402

PERIOD = 2e-9            # the bench phases' period (500 MHz)
CODES = 64
LSB = PERIOD / CODES     # 31.25 ps = 5.625 degrees
WINDOW = PERIOD / 8      # allowed error of an edge interval or pulse width (8 codes)
SETTLE = 4e-9            # a code's edges count from this long after the change into it
CHECK_FROM = 10e-9       # glitches are counted from here (start-up is over; the first change is at 20 ns)
CLUSTER = 1e-9           # control crossings closer than this belong to one change
CONTROLS = [f"se{i}" for i in range(4)] + [f"so{i}" for i in range(4)] + [f"w{i}" for i in range(8)]

Edge = namedtuple("Edge", "time rising")
Event = namedtuple("Event", "time kind signal")


class MeasureError(ValueError):
    """The bench's waveforms cannot be measured as the bench defines (missing, garbled or unexpected)."""


def deg(seconds):
    """Seconds of the 500 MHz clock in degrees (2 ns = 360 degrees)."""
    return np.asarray(seconds) * 360.0 / PERIOD


def wrap(x, period=PERIOD):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, float) + period / 2) % period - period / 2


def crossings(t, v, level, rising=None):
    """Times where v crosses level (linear interpolation): rising only, falling only, or both (None)."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    above = v >= level
    i = np.nonzero(above[:-1] != above[1:])[0]
    if rising is True:
        i = i[above[i + 1]]
    elif rising is False:
        i = i[~above[i + 1]]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


# --- glitch detector -------------------------------------------------------------------------------------

def clock_edges(t, v, vdd, signal="ck"):
    """Full-swing edges of a rail-to-rail clock and the glitches seen on the way.

    The waveform is cut at its visits to the rails (below 10 % or above 90 % of vdd). Between two visits:
    - to opposite rails: an edge, timed at its last 50 % crossing; one that crosses 50 % more than once is
      non-monotonic (event 'nonmonotonic');
    - to the same rail: an excursion; one that crosses 50 %, or reaches 25 % of vdd away from its rail, is a
      runt (event 'runt').
    Returns (edges, events, bump): bump is the largest excursion from a rail, V, that was not an edge.
    """
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size < 2 or t.size != v.size:
        raise MeasureError(f"{signal}: needs matching time and value arrays of 2 points or more")
    lo, hi, mid, runt = 0.1 * vdd, 0.9 * vdd, 0.5 * vdd, 0.25 * vdd
    rail = np.where(v < lo, 0, np.where(v > hi, 1, -1))
    at_rail = np.nonzero(rail >= 0)[0]
    if at_rail.size < 2:
        raise MeasureError(f"{signal}: never settles at a rail (not a rail-to-rail clock)")
    edges, events, bump = [], [], 0.0
    # segments: consecutive rail samples with non-rail samples between them, or a change of rail
    gap = np.nonzero((np.diff(at_rail) > 1) | (np.diff(rail[at_rail]) != 0))[0]
    for g in gap:
        a, b = at_rail[g], at_rail[g + 1]
        ra, rb = rail[a], rail[b]
        seg_t, seg_v = t[a:b + 1], v[a:b + 1]
        mids = crossings(seg_t, seg_v, mid)
        if ra != rb:
            if mids.size == 0:     # jumped rail to rail between two points: time it by interpolation
                mids = np.array([t[a] + (mid - v[a]) * (t[b] - t[a]) / (v[b] - v[a])])
            edges.append(Edge(float(mids[-1]), bool(rb == 1)))
            if mids.size > 1:
                events.append(Event(float(mids[0]), "nonmonotonic", signal))
        else:
            excursion = float(np.max(seg_v) if ra == 0 else vdd - np.min(seg_v))
            if mids.size or excursion > runt:
                when = seg_t[np.argmax(seg_v) if ra == 0 else np.argmin(seg_v)]
                events.append(Event(float(when), "runt", signal))
            else:
                bump = max(bump, excursion)
    return edges, events, bump


def timing_events(edges, signal="ck", period=PERIOD, window=WINDOW):
    """Missing or extra edges: intervals between like edges off period +- window, pulses off period/2 +- window."""
    events = []
    for rising in (True, False):
        times = np.array([e.time for e in edges if e.rising == rising])
        for k in np.nonzero(np.abs(np.diff(times) - period) > window)[0]:
            kind = "missing" if times[k + 1] - times[k] > period else "extra"
            events.append(Event(float(times[k + 1]), kind, signal))
    times = np.array([e.time for e in edges])
    for k in np.nonzero(np.abs(np.diff(times) - period / 2) > window)[0]:
        kind = "missing" if times[k + 1] - times[k] > period / 2 else "extra"
        events.append(Event(float(times[k + 1]), kind, signal))
    return events


def pairing_events(ck_edges, ckb_edges, period=PERIOD, window=WINDOW):
    """Each CKB rising edge must follow the latest CK rising edge by period/2 +- window."""
    ck = np.array([e.time for e in ck_edges if e.rising])
    events = []
    for e in ckb_edges:
        if not e.rising:
            continue
        k = np.searchsorted(ck, e.time) - 1
        if k < 0:
            continue
        if abs(e.time - ck[k] - period / 2) > window:
            events.append(Event(float(e.time), "unpaired", "ckb"))
    return events


def merge_events(events, period=PERIOD):
    """Violations less than one period apart are one glitch event, in time order.

    Each event is timed at its first violation; its kind and signal join those of all its violations
    ('missing+unpaired', 'ck+ckb').
    """
    merged = []
    for event in sorted(events, key=lambda e: e.time):
        if merged and event.time - merged[-1][-1].time < period:
            merged[-1].append(event)
        else:
            merged.append([event])
    return [Event(g[0].time, "+".join(sorted({e.kind for e in g})), "+".join(sorted({e.signal for e in g})))
            for g in merged]


def glitches(t, ck, ckb, vdd, start=CHECK_FROM):
    """Glitch events on CK and CKB from `start` on (every check of the deck's header), and edges and bump.

    Returns (events, ck_edges, ckb_edges, bump).
    """
    t = np.asarray(t, float)
    keep = t >= start
    if np.count_nonzero(keep) < 2:
        raise MeasureError(f"no data after {start:.3e} s to check for glitches")
    ck_edges, ck_ev, ck_bump = clock_edges(t[keep], np.asarray(ck)[keep], vdd, "ck")
    ckb_edges, ckb_ev, ckb_bump = clock_edges(t[keep], np.asarray(ckb)[keep], vdd, "ckb")
    if len(ck_edges) < 4 or len(ckb_edges) < 4:
        raise MeasureError("CK or CKB has fewer than 4 full-swing edges: the rotator does not run")
    events = (ck_ev + ckb_ev + timing_events(ck_edges, "ck") + timing_events(ckb_edges, "ckb")
              + pairing_events(ck_edges, ckb_edges))
    return merge_events(events), ck_edges, ckb_edges, max(ck_bump, ckb_bump)


# --- control words, code steps and settled phases ------------------------------------------------------

RAMP = 32                # the bench's restart ramp: 0 -> 32, one code a logic cycle, after the two sweeps


def expected_sequence(ramp=RAMP):
    """Codes in force, in order: 0 from the start, up 1..63 and 0 (the wrap), down 63..1 and 0, then the
    restart ramp 1..ramp (none for ramp = 0)."""
    return [0] + list(range(1, CODES)) + [0] + list(range(CODES - 1, 0, -1)) + [0] + list(range(1, ramp + 1))


def octant(code):
    return int(code) // 8


def word_bits(sel_code, cell_code):
    """The sixteen control bits (CONTROLS order) with the selectors of sel_code and the cells of cell_code."""
    se, so, _ = codes.decode(sel_code)
    w = codes.decode(cell_code)[2]
    return tuple(se + so + w)


def _word_table():
    """bits -> (phase code, exact): every code's own controls, and at each octant boundary b = 8k the one
    intermediate word of the logic's order, (selectors of b - 1, cells of b): there the pair whose selector
    differs between b - 1 and b has no cell, so the phase is b's (the selector that has no cell changes while
    it has none: W first when leaving it, going up; the selector first when entering it, going down)."""
    table = {word_bits(c, c): (c, True) for c in range(CODES)}
    for b in range(0, CODES, 8):
        key = word_bits((b - 1) % CODES, b)
        if key in table:
            raise AssertionError(f"the intermediate word of boundary {b} is also code {table[key][0]}")
        table[key] = (b, False)
    return table


WORDS = _word_table()


def control_words(t, controls, vdd):
    """(word times, states): one more state than words, each (phase code, exact), from the control pins.

    controls: name -> values for the sixteen pins (CONTROLS). A word is a cluster of VDD/2 crossings of any
    pins, none more than CLUSTER after the previous one, timed at its first crossing; the state between words
    is read at the middle of each dwell (and at the ends). exact is False for a boundary's intermediate word
    (see _word_table). A dwell whose pins are neither a code nor an intermediate word raises.
    """
    t = np.asarray(t, float)
    missing = [n for n in CONTROLS if n not in controls]
    if missing:
        raise MeasureError(f"control pins missing: {missing}")
    every = np.sort(np.concatenate([crossings(t, controls[n], vdd / 2) for n in CONTROLS]))
    starts = [every[0]] if every.size else []
    for a, b in zip(every[:-1], every[1:]):
        if b - a > CLUSTER:
            starts.append(b)
    starts = np.array(starts)
    bounds = np.concatenate([[t[0]], starts, [t[-1]]])
    probes = (bounds[:-1] + bounds[1:]) / 2
    at = np.clip(np.searchsorted(t, probes), 0, t.size - 1)      # the point at (or just after) each probe
    levels = np.array([np.asarray(controls[n], float)[at] > vdd / 2 for n in CONTROLS])
    found = []
    for probe, bits in zip(probes, levels.T):
        state = WORDS.get(tuple(int(b) for b in bits))
        if state is None:
            raise MeasureError(f"the control pins at t = {probe:.4e} s decode to no rotator code: "
                               f"{''.join(str(int(b)) for b in bits)}")
        found.append(state)
    return starts, found


def code_changes(t, controls, vdd):
    """(word times, phase code in force after each): control_words with the codes alone (an intermediate
    word counts as its boundary code)."""
    starts, states = control_words(t, controls, vdd)
    return starts, [code for code, _ in states]


Step = namedtuple("Step", "first last old new")     # words first..last (indices into the word times)


def parse_steps(states, sequenced=True):
    """(sequence, steps) of a run's control states: the codes in force, one a code dwell, and its steps.

    A step is one word between two codes, or, at an octant boundary b, two words through b's intermediate
    word: b - 1 -> (b - 1 selectors, b cells) -> b going up, b -> (b - 1 selectors, b cells) -> b - 1 going
    down. sequenced: every boundary crossing must be the two words (True) or one (False). Any other order
    (a selector and its pair's cells in one word, an intermediate word elsewhere) raises.
    """
    if not states or not states[0][1]:
        raise MeasureError("the run does not start at a code")
    seq, steps = [states[0][0]], []
    j, n = 0, len(states) - 1
    while j < n:
        (a, a_exact), (b, b_exact) = states[j], states[j + 1]
        if b_exact:
            if not a_exact or a == b:
                raise MeasureError(f"word {j}: {states[j]} -> {states[j + 1]} is no step")
            if octant(a) != octant(b) and sequenced:
                raise MeasureError(f"word {j}: boundary crossing {a} -> {b} in one word; the bench makes two")
            steps.append(Step(j, j, a, b))
            j += 1
        else:
            if j + 2 > n or not states[j + 2][1]:
                raise MeasureError(f"word {j}: the intermediate word of boundary {b} is not followed by a code")
            c = states[j + 2][0]
            below = (b - 1) % CODES
            if not a_exact or not ((a == below and c == b) or (a == b and c == below)):
                raise MeasureError(f"words {j}, {j + 1}: {a} -> (boundary {b}) -> {c} is not a boundary "
                                   "crossing in the logic's order")
            if not sequenced:
                raise MeasureError(f"words {j}, {j + 1}: boundary crossing {a} -> {c} in two words; "
                                   "the bench makes one")
            steps.append(Step(j, j + 1, a, c))
            j += 2
        seq.append(steps[-1].new)
    return seq, steps


def reference_times(t, ph0, ph4):
    """Rising zero crossings of ph0 - ph4, checked to be periodic (bench phases)."""
    ref = crossings(t, np.asarray(ph0, float) - np.asarray(ph4, float), 0.0, rising=True)
    if ref.size < 2:
        raise MeasureError("the bench phase PH0 has fewer than 2 rising crossings")
    if np.max(np.abs(np.diff(ref) - PERIOD)) > 1e-12:
        raise MeasureError("PH0's crossings are not 2 ns apart: not the bench phases")
    return ref


def raw_phase(times, ref):
    """Each time less the latest reference crossing at or before it (NaN before the first)."""
    times = np.asarray(times, float)
    k = np.searchsorted(ref, times, side="right") - 1
    out = times - ref[np.clip(k, 0, None)]
    out[k < 0] = np.nan
    return out


def dwell_groups(states):
    """Dwell group of each word dwell (word dwell d runs from word d - 1 to word d): consecutive word dwells
    in one state (code, exact) are one group. Each word changes the state, so each word dwell is its own
    group in the benches' runs; a boundary's intermediate word is a dwell of its own, apart from its code's:
    the selector without a cell still moves the settled phase a little."""
    group, out = 0, [0]
    for d in range(1, len(states)):
        if tuple(states[d]) != tuple(states[d - 1]):
            group += 1
        out.append(group)
    return np.array(out)


def exact_dwells(states):
    """Indices of the dwell groups (dwell_groups) whose state is a code (not an intermediate word), in order:
    one for each entry of parse_steps' sequence."""
    groups = dwell_groups(states)
    return [int(g) for d, g in enumerate(groups) if states[d][1] and (d == 0 or groups[d - 1] != g)]


def dwell_phases(edges, ref, starts, t_end, groups=None, first=CHECK_FROM, settle=SETTLE, required=None):
    """Mean raw phase of the rising edges of each dwell group.

    Word dwell d counts its edges from settle (a number, or one a word dwell) after word d - 1 (dwell 0
    from `first`) to word d (the last to t_end); groups (dwell_groups, default one group a word dwell) joins
    word dwells. A group with no such edge is NaN, and raises if it is in `required` (default: every group).
    """
    rising = np.array([e.time for e in edges if e.rising])
    settle = np.broadcast_to(np.asarray(settle, float), (len(starts),))
    begins = np.concatenate([[first], np.asarray(starts) + settle])
    ends = np.concatenate([starts, [t_end]])
    groups = np.arange(begins.size) if groups is None else np.asarray(groups)
    if groups.size != begins.size:
        raise MeasureError(f"{groups.size} dwell groups for {begins.size} dwells")
    count = int(groups[-1]) + 1
    required = set(range(count)) if required is None else set(required)
    out = np.full(count, np.nan)
    for g in range(count):
        ph = [raw_phase(rising[(rising >= a) & (rising < b)], ref)
              for a, b in zip(begins[groups == g], ends[groups == g])]
        ph = np.concatenate(ph) if ph else np.array([])
        ph = ph[np.isfinite(ph)]
        if ph.size:
            out[g] = ph[0] + np.mean(wrap(ph - ph[0]))
        elif g in required:
            raise MeasureError(f"dwell {g} has no settled rising edge")
    return out


def unwrap_ladder(raw, sequence, anchor):
    """Phases along the ideal ladder: anchor + c*LSB + wrap(raw - anchor - c*LSB), c the code in force."""
    ideal = anchor + np.asarray(sequence, float) * LSB
    return ideal + wrap(np.asarray(raw) - ideal)


def excursions(edges, ref, starts, t_end, steps, before, after):
    """Largest excursion (s) of a rising edge beyond each step's old-to-new phase range.

    Step k's edges are those from its first word to the next step's first word (or t_end); its range runs
    from before[k] (the settled phase of its old code) to after[k] (of its new code), the short way round
    the period: an edge inside the range, or on it, is no excursion.
    """
    rising = np.array([e.time for e in edges if e.rising])
    firsts = [starts[s.first] for s in steps]
    ends = firsts[1:] + [t_end]
    out = np.zeros(len(steps))
    for k, (a, b) in enumerate(zip(firsts, ends)):
        lo = before[k]
        hi = lo + wrap(after[k] - lo)
        if not (np.isfinite(lo) and np.isfinite(hi)):
            raise MeasureError(f"step {k}: no settled phase for its range")
        mid, half = (lo + hi) / 2, abs(hi - lo) / 2
        x = raw_phase(rising[(rising >= a) & (rising < b)], ref)
        x = x[np.isfinite(x)]
        if x.size:
            out[k] = max(0.0, float(np.max(np.abs(wrap(x - mid)))) - half)
    return out


def split_sweeps(values, sequence, ramp=RAMP):
    """(up, down) arrays of 64 values by code: up from dwells 1..64, down from dwells 65..128."""
    if list(sequence) != expected_sequence(ramp):
        raise MeasureError(f"code sequence {list(sequence)[:8]}... is not the bench's up-and-down sweep"
                           f"{' and ramp' if ramp else ''}")
    values = np.asarray(values, float)
    up, down = np.empty(CODES), np.empty(CODES)
    up[np.array(sequence[1:65])] = values[1:65]
    down[np.array(sequence[65:129])] = values[65:129]
    return up, down


def linearity(up, down):
    """(inl_deg, dnl_deg, inl_up, inl_down, mean offset s) against the ideal 5.625-degree ladder.

    INL: worst |phase - c*LSB - mean| over both sweeps, one mean for the 128 values (no gain fitted).
    DNL: worst |step - LSB| over each sweep's 64 steps, the wrap (code 0 + period - code 63) included.
    """
    c = np.arange(CODES)
    dev_up, dev_down = np.asarray(up) - c * LSB, np.asarray(down) - c * LSB
    offset = np.mean(np.concatenate([dev_up, dev_down]))
    inl_up = float(np.max(np.abs(deg(dev_up - offset))))
    inl_down = float(np.max(np.abs(deg(dev_down - offset))))
    dnl = 0.0
    for sweep in (np.asarray(up), np.asarray(down)):
        steps = np.append(np.diff(sweep), sweep[0] + PERIOD - sweep[-1])
        dnl = max(dnl, float(np.max(np.abs(deg(steps - LSB)))))
    return max(inl_up, inl_down), dnl, inl_up, inl_down, float(offset)


ALIAS_SETTLE = 2e-9       # a boundary's intermediate word lasts 4 ns (the logic's half cycle): edges from 2 ns


def step_figures(t, vec, vdd, starts, states, ck_edges, ckb_edges, first=CHECK_FROM, settle=SETTLE,
                 required=None, settle_second=None):
    """Settled phases of every dwell group (CK, CKB, along the ladder).

    A dwell into an intermediate word counts its edges from ALIAS_SETTLE after it (or `settle` if shorter),
    the dwell after a boundary's second word from settle_second (default `settle`), every other from
    `settle`. Returns (ck, ckb, ref, groups): ck and ckb by dwell group (s, NaN for a group
    with no settled edge that is not required), unwrapped along the ideal ladder at each group's phase code.
    """
    ref = reference_times(t, vec["ph0"], vec["ph4"])
    groups = dwell_groups(states)
    second = settle if settle_second is None else settle_second
    settles = np.array([min(settle, ALIAS_SETTLE) if not states[j + 1][1] else
                        (second if not states[j][1] else settle) for j in range(len(starts))])
    ck_raw = dwell_phases(ck_edges, ref, starts, t[-1], groups, first, settles, required)
    ckb_raw = dwell_phases(ckb_edges, ref, starts, t[-1], groups, first, settles, required)
    codes_of = [states[int(np.nonzero(groups == g)[0][0])][0] for g in range(ck_raw.size)]
    ck = unwrap_ladder(ck_raw, codes_of, ck_raw[0])
    ckb = ck + PERIOD / 2 + wrap(ckb_raw - ck - PERIOD / 2)
    return ck, ckb, ref, groups


def idle_selector_shift(states, groups, ck, ckb):
    """Largest |settled phase of a boundary's intermediate word - that of its code| (s), CK and CKB: how far
    the selector without a cell moves the phase by its choice alone. 0 when there is no intermediate word."""
    worst = 0.0
    for d in range(1, len(states) - 1):
        if states[d][1]:
            continue
        code = states[d][0]
        for e in (d - 1, d + 1):
            if states[e] == (code, True):
                for v in (ck, ckb):
                    shift = float(wrap(v[groups[d]] - v[groups[e]]))
                    if np.isfinite(shift):
                        worst = max(worst, abs(shift))
    return worst


def boundary_figures(steps, exc_ck, exc_ckb, ramp_from=None):
    """Excursion figures (ps) from each step's (excursions): the worst over the boundary crossings and over
    the other steps, CK and CKB; each boundary crossing of the sweeps by name (boundary_excursion_OLD_NEW_ps);
    the ramp's worst (its steps from index ramp_from on)."""
    fig = {"boundary_excursion_ps": 0.0, "boundary_excursion_ck_ps": 0.0, "boundary_excursion_ckb_ps": 0.0,
           "step_excursion_ps": 0.0}
    named, ramp = {}, 0.0
    for k, s in enumerate(steps):
        ck, ckb = 1e12 * exc_ck[k], 1e12 * exc_ckb[k]
        if octant(s.old) != octant(s.new):
            fig["boundary_excursion_ck_ps"] = max(fig["boundary_excursion_ck_ps"], ck)
            fig["boundary_excursion_ckb_ps"] = max(fig["boundary_excursion_ckb_ps"], ckb)
            if ramp_from is None or k < ramp_from:
                name = f"boundary_excursion_{s.old}_{s.new}_ps"
                named[name] = max(named.get(name, 0.0), ck, ckb)
        else:
            fig["step_excursion_ps"] = max(fig["step_excursion_ps"], ck, ckb)
        if ramp_from is not None and k >= ramp_from:
            ramp = max(ramp, ck, ckb)
    fig["boundary_excursion_ps"] = max(fig["boundary_excursion_ck_ps"], fig["boundary_excursion_ckb_ps"])
    if ramp_from is not None:
        fig["ramp_excursion_ps"] = ramp
    return fig, named


def step_ranges(values, sequence, fallback=None):
    """(before, after) of each step from the settled values of the code dwells in sequence order (one more
    than steps); a dwell with no value (NaN) takes fallback[code] (e.g. the up sweep's table), if given."""
    v = np.array(values, float)
    if fallback is not None:
        missing = ~np.isfinite(v)
        v[missing] = np.asarray(fallback)[np.asarray(sequence)[missing]]
    return v[:-1], v[1:]


def measure(t, vec, vdd, sequenced=True, ramp=RAMP):
    """Every figure of the bench from the waveforms (vec: name -> values without 'v(...)'), and tables.

    sequenced and ramp describe the bench's schedule (boundary crossings in two words, the restart ramp's
    length); the defaults are the bench's, other values read runs of an earlier schedule.
    Returns (figures, phases, rows, events): figures in print order; phases as read_phases returns them;
    rows one a word (index, old code, new code, time, offset after the latest CK rise, distance to the
    nearest CK or CKB edge, CK and CKB excursion); events the glitch events.
    """
    t = np.asarray(t, float)
    events, ck_edges, ckb_edges, bump = glitches(t, vec["ck"], vec["ckb"], vdd)
    starts, states = control_words(t, {n: vec[n] for n in CONTROLS}, vdd)
    sequence, steps = parse_steps(states, sequenced)
    if list(sequence) != expected_sequence(ramp):
        raise MeasureError(f"code sequence {list(sequence)[:8]}... is not the bench's up-and-down sweep"
                           f"{' and ramp' if ramp else ''}")
    exact = exact_dwells(states)
    # the sweeps' code dwells must each have settled edges; the ramp's (one code a word) need not
    ck_g, ckb_g, ref, groups = step_figures(t, vec, vdd, starts, states, ck_edges, ckb_edges,
                                            required=exact[:2 * CODES + 1])
    ck, ckb = ck_g[exact], ckb_g[exact]
    up, down = split_sweeps(ck, sequence, ramp)
    ckb_up, ckb_down = split_sweeps(ckb, sequence, ramp)
    ck_inl, ck_dnl, inl_up, inl_down, _ = linearity(up, down)
    ckb_inl, ckb_dnl, _, _, _ = linearity(ckb_up, ckb_down)
    # the rotator's two outputs clock different samplers (CK: E0 D0 E1 D1; CKB: E2 D2 E3 D3), so its linearity
    # is the worse of the two; each is printed
    inl, dnl = max(ck_inl, ckb_inl), max(ck_dnl, ckb_dnl)
    skew = np.concatenate([ckb_up - up, ckb_down - down]) - PERIOD / 2
    ramp_from = 2 * CODES                                   # steps 0..127 are the sweeps
    # each step against its old and new codes' settled phases (a ramp dwell too short to settle takes the up
    # sweep's value of its code)
    exc_ck = excursions(ck_edges, ref, starts, t[-1], steps, *step_ranges(ck, sequence, up))
    exc_ckb = excursions(ckb_edges, ref, starts, t[-1], steps, *step_ranges(ckb, sequence, ckb_up))
    exc, named = boundary_figures(steps, exc_ck, exc_ckb, ramp_from if ramp else None)

    all_edges = np.sort([e.time for e in ck_edges + ckb_edges])
    ck_rise = np.array([e.time for e in ck_edges if e.rising])
    rows, nearest, boundary = [], [], []
    for k, s in enumerate(steps):
        for j in range(s.first, s.last + 1):
            when = starts[j]
            old, new = states[j][0], states[j + 1][0]
            i = np.searchsorted(ck_rise, when) - 1
            after_rise = when - ck_rise[i] if i >= 0 else np.nan
            dist = float(np.min(np.abs(all_edges - when)))
            rows.append((j, old, new, float(when), float(after_rise), dist, float(exc_ck[k]), float(exc_ckb[k])))
            nearest.append(dist)
            if octant(s.old) != octant(s.new):
                boundary.append(dist)
    figures = {
        "inl_deg": inl,
        "dnl_deg": dnl,
        "delay_c0_ps": 1e12 * (up[0] + down[0]) / 2,
        "code_step_glitches": len(events),
        "inl_up_deg": inl_up,
        "inl_down_deg": inl_down,
        "hysteresis_deg": float(np.max(np.abs(deg(up - down)))),
        "ck_inl_deg": ck_inl,
        "ck_dnl_deg": ck_dnl,
        "ckb_inl_deg": ckb_inl,
        "ckb_dnl_deg": ckb_dnl,
        "ck_ckb_skew_ps": 1e12 * float(np.max(np.abs(skew))),
        "code_changes": len(steps),
        "control_words": len(starts),
        "boundary_changes": sum(octant(s.old) != octant(s.new) for s in steps),
        "boundary_two_word": sum(s.last > s.first for s in steps),
        "change_edge_min_ps": 1e12 * min(nearest),
        "boundary_edge_min_ps": 1e12 * min(boundary),
        "edges_checked": len(ck_edges) + len(ckb_edges),
        "bump_max_v": bump,
        "idle_selector_shift_ps": 1e12 * idle_selector_shift(states, groups, ck_g, ckb_g),
    }
    figures.update(exc)
    if ramp:
        first_ramp = steps[ramp_from].first
        t0 = starts[first_ramp]
        figures["ramp_steps"] = len(steps) - ramp_from
        figures["ramp_glitches"] = sum(e.time >= t0 - PERIOD for e in events)
        lad = ck[2 * CODES + 1:]                           # the ramp's code dwells, codes 1..ramp
        diff = wrap(lad - up[1:ramp + 1])
        diff = diff[np.isfinite(diff)]                     # those long enough to settle (not after a boundary)
        figures["ramp_phase_diff_ps"] = 1e12 * float(np.max(np.abs(diff))) if diff.size else float("nan")
        figures["ramp_codes_settled"] = int(diff.size)
    figures.update(named)
    phases = {"period": PERIOD, "delay_c0": (up[0] + down[0]) / 2,
              "up": {"ck": up, "ckb": ckb_up}, "down": {"ck": down, "ckb": ckb_down}}
    return figures, phases, rows, events


# --- the per-code phase file ----------------------------------------------------------------------------

def write_phases(path, phases):
    """Write the per-code phases as CSV (see read_phases)."""
    with open(path, "w", newline="") as f:
        f.write("# rotator phases: written by bench/measure/rotator.py from the rotator bench's raw file "
                "(generated, not edited)\n")
        f.write(f"# period_s = {phases['period']:.9e}\n")
        f.write(f"# delay_c0_s = {phases['delay_c0']:.9e}\n")
        w = csv.writer(f)
        w.writerow(["code", "direction", "ck_rise_s", "ckb_rise_s"])
        for direction in ("up", "down"):
            for c in range(CODES):
                w.writerow([c, direction, f"{phases[direction]['ck'][c]:.9e}",
                            f"{phases[direction]['ckb'][c]:.9e}"])


def read_phases(path):
    """Read rotator_phases.csv (from a run folder of the rotator bench) into a dict.

    Returns {"period": T, "delay_c0": D, "up": {"ck": a, "ckb": b}, "down": {"ck": a, "ckb": b}}, where
    each a, b is a NumPy array of 64 floats indexed by code, in seconds:
    - ck[c]: the settled phase of CK's rising edge (VDD/2 crossing) at code c, measured from the rising
      zero crossing of the bench phase PH0 (v(ph0) - v(ph4), at the rotator's pin) and unwrapped along the
      ideal ladder, so ck[c] is about D + c*T/64 (it may exceed T; take it modulo T for an instant in the
      period);
    - ckb[c]: the same for CKB's rising edge, about ck[c] + T/2;
    - "up": values at codes reached by a +1 step, "down": by a -1 step (both from one run);
    - T: the period (2 ns); D: the code-0 delay from PH0 to CK (mean of up and down), modulo T.
    A missing file, a missing or extra row or column, or a value that does not parse raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such phase file")
    meta, rows = {}, []
    with open(path, newline="") as f:
        lines = f.read().splitlines()
    body = []
    for line in lines:
        if line.startswith("#"):
            name, sep, value = line[1:].partition("=")
            if sep:
                meta[name.strip()] = value.strip()
        elif line.strip():
            body.append(line)
    reader = csv.reader(body)
    header = next(reader, None)
    if header != ["code", "direction", "ck_rise_s", "ckb_rise_s"]:
        raise MeasureError(f"{path}: header {header} is not code,direction,ck_rise_s,ckb_rise_s")
    out = {"up": {"ck": np.full(CODES, np.nan), "ckb": np.full(CODES, np.nan)},
           "down": {"ck": np.full(CODES, np.nan), "ckb": np.full(CODES, np.nan)}}
    seen = set()
    for number, row in enumerate(reader, 2):
        try:
            if len(row) != 4:
                raise ValueError(f"{len(row)} fields")
            code, direction = int(row[0]), row[1]
            ck, ckb = float(row[2]), float(row[3])
            if direction not in out or not 0 <= code < CODES or (code, direction) in seen:
                raise ValueError(f"code {row[0]} direction {row[1]!r}")
            if not (np.isfinite(ck) and np.isfinite(ckb)):
                raise ValueError("a value is not finite")
        except ValueError as exc:
            raise MeasureError(f"{path}: data row {number}: {exc}") from None
        seen.add((code, direction))
        out[direction]["ck"][code], out[direction]["ckb"][code] = ck, ckb
    if len(seen) != 2 * CODES:
        raise MeasureError(f"{path}: {len(seen)} rows, need {2 * CODES} (64 codes up and down)")
    try:
        out["period"] = float(meta["period_s"])
        out["delay_c0"] = float(meta["delay_c0_s"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: needs '# period_s = ...' and '# delay_c0_s = ...'") from None
    return out


def write_changes(path, rows, title="rotator code changes", writer="bench/measure/rotator.py", first="word"):
    with open(path, "w", newline="") as f:
        f.write(f"# {title}: written by {writer} (generated, not edited)\n")
        w = csv.writer(f)
        w.writerow([first, "old", "new", "time_s", "after_ck_rise_s", "nearest_edge_s", "excursion_ck_s",
                    "excursion_ckb_s"])
        for row in rows:
            w.writerow([row[0], row[1], row[2]] + [f"{x:.6e}" for x in row[3:]])


def main(argv=None):
    ap = argparse.ArgumentParser(description="Measure the rotator bench's raw file.")
    here = os.environ.get("SIGNOFF_DIR", ".")
    ap.add_argument("rawfile", nargs="?", default=os.path.join(here, "rotator.raw"))
    ap.add_argument("--vdd", type=float, default=None, help="default: $SIGNOFF_VDD")
    ap.add_argument("--csv", default=None, help="default: rotator_phases.csv beside the raw file")
    ap.add_argument("--changes", default=None, help="default: rotator_changes.csv beside the raw file")
    a = ap.parse_args(argv)
    try:
        vdd = a.vdd if a.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("rotator: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
        return 1
    folder = Path(a.rawfile).parent
    try:
        names = ["v(ck)", "v(ckb)", "v(ph0)", "v(ph4)"] + [f"v({n})" for n in CONTROLS]
        t, vec = rawfile.read_raw(a.rawfile, names)
        vec = {k[2:-1]: v for k, v in vec.items()}
        figures, phases, rows, events = measure(t, vec, vdd)
        write_phases(a.csv or folder / "rotator_phases.csv", phases)
        write_changes(a.changes or folder / "rotator_changes.csv", rows)
    except (MeasureError, rawfile.RawFileError, OSError) as exc:
        print(f"rotator: {exc}", file=sys.stderr)
        return 1
    for e in events:
        print(f"glitch: {e.kind} on {e.signal} at {e.time * 1e9:.4f} ns")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
