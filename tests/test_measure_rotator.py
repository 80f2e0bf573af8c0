"""The rotator bench's measurement: glitch detector, code decoding, linearity, phase file, whole run."""

import numpy as np
import pytest

from measure import rotator as R

VDD = 1.8
T = R.PERIOD
EDGE = 50e-12          # 0-100 % clock edges of the synthetic clocks


def clock(t, rises, high=T / 2, edge=EDGE, vdd=VDD):
    """Trapezoid clock: a pulse from each rising time (at mid-swing) lasting `high` (mid to mid)."""
    pts_t, pts_v = [t[0]], [0.0]
    for r in rises:
        pts_t += [r - edge / 2, r + edge / 2, r + high - edge / 2, r + high + edge / 2]
        pts_v += [0.0, vdd, vdd, 0.0]
    pts_t.append(t[-1])
    pts_v.append(0.0)
    return np.interp(t, pts_t, pts_v)


def grid(t_end=60e-9, step=2e-12):
    return np.arange(0, t_end, step)


def edge_times(n=25, first=31e-9):
    return first + T * np.arange(n)


# --- glitch detector -------------------------------------------------------------------------------------

def count(t, v, ckb=None):
    ckb = clock(t, edge_times() + T / 2) if ckb is None else ckb
    events, ck_edges, _, bump = R.glitches(t, v, ckb, VDD)
    return events, ck_edges, bump


def test_clean_clock_with_code_steps_has_no_glitch():
    t = grid()
    rises = edge_times() + np.where(np.arange(25) >= 10, R.LSB, 0.0)      # a one-code step mid-run
    falls_ckb = rises + T / 2
    events, ck_edges, bump = count(t, clock(t, rises), clock(t, falls_ckb))
    assert events == []
    rising = [e.time for e in ck_edges if e.rising]
    # timed at the 50 % crossing (the ramp's middle), within the grid's interpolation
    assert np.allclose(rising, rises[rises + EDGE < t[-1]][: len(rising)], atol=1e-15)
    assert bump == 0.0


# edge_times(): CK rises at 31 + 2n ns, so it is high over [41, 42] ns and low over [42, 43] ns
LOW = (42.3e-9, 42.7e-9)
HIGH = (41.3e-9, 41.7e-9)


def bump(t, v, where, height):
    """v with a half-sine excursion of `height` (fraction of VDD) from its rail over the interval `where`."""
    v = v.copy()
    k = (t > where[0]) & (t < where[1])
    shape = height * VDD * np.sin(np.pi * (t[k] - where[0]) / (where[1] - where[0]))
    v[k] = np.where(v[k] < VDD / 2, v[k] + shape, v[k] - shape)
    return v


def test_the_synthetic_clock_is_where_the_tests_expect():
    t = grid()
    v = clock(t, edge_times())
    assert np.all(v[(t > HIGH[0] - 0.2e-9) & (t < HIGH[1] + 0.2e-9)] == VDD)
    assert np.all(v[(t > LOW[0] - 0.2e-9) & (t < LOW[1] + 0.2e-9)] == 0)


def test_runt_is_one_glitch():
    t = grid()
    events, _, _ = count(t, bump(t, clock(t, edge_times()), LOW, 0.6))      # crosses 50 %
    assert [e.kind for e in events] == ["runt"]
    assert LOW[0] < events[0].time < LOW[1]


def test_bump_beyond_a_quarter_is_a_runt_and_smaller_is_not():
    t = grid()
    events, _, _ = count(t, bump(t, clock(t, edge_times()), LOW, 0.3))
    assert [e.kind for e in events] == ["runt"]
    events, _, size = count(t, bump(t, clock(t, edge_times()), LOW, 0.2))
    assert events == []
    assert size == pytest.approx(0.2 * VDD, rel=1e-3)


def test_runt_from_the_high_rail():
    t = grid()
    events, _, _ = count(t, bump(t, clock(t, edge_times()), HIGH, 0.6))
    assert [e.kind for e in events] == ["runt"]


def test_glitches_count_from_ten_nanoseconds():
    """The deck starts from an .ic and makes its first word at 20 ns: a runt at 15 ns counts, one at 8 ns
    (the start-up) does not."""
    t = grid(t_end=40e-9)
    rises = 1e-9 + T * np.arange(19)
    ck, ckb = clock(t, rises), clock(t, rises + T / 2)
    assert R.CHECK_FROM == pytest.approx(10e-9)
    late = bump(t, ck, (14.3e-9, 14.7e-9), 0.6)         # CK low over [14, 15] ns
    events, _, _, _ = R.glitches(t, late, ckb, VDD)
    assert [e.kind for e in events] == ["runt"] and 14.3e-9 < events[0].time < 14.7e-9
    early = bump(t, ck, (8.3e-9, 8.7e-9), 0.6)
    events, _, _, _ = R.glitches(t, early, ckb, VDD)
    assert events == []


def test_missing_edge_is_one_glitch():
    t = grid()
    rises = np.delete(edge_times(), 8)           # one pulse missing
    events, _, _ = count(t, clock(t, rises))
    assert len(events) == 1
    assert "missing" in events[0].kind


def test_extra_edge_is_one_glitch():
    t = grid()
    v = np.maximum(clock(t, edge_times()), clock(t, [42.4e-9], high=0.2e-9))   # a narrow full pulse
    events, _, _ = count(t, v)
    assert len(events) == 1
    assert "extra" in events[0].kind


def test_nonmonotonic_edge_is_one_glitch():
    t = grid()
    v = clock(t, edge_times())
    r = edge_times()[5]
    k = (t > r - 0.1e-9) & (t < r + 0.2e-9)
    # a rising edge that goes to 0.6 VDD, back to 0.4 VDD, then on to VDD
    v[k] = np.interp(t[k], [r - 0.1e-9, r - 0.03e-9, r + 0.03e-9, r + 0.2e-9],
                     [0, 0.6 * VDD, 0.4 * VDD, VDD])
    events, _, _ = count(t, v)
    assert [e.kind for e in events] == ["nonmonotonic"]


def test_two_glitches_far_apart_count_twice_and_ckb_is_checked():
    t = grid()
    rises = edge_times()
    ckb_rises = np.delete(rises + T / 2, [4, 12])  # CKB misses two pulses 16 ns apart
    events, _, _ = count(t, clock(t, rises), clock(t, ckb_rises))
    assert len(events) == 2
    assert all(e.signal == "ckb" for e in events)


def test_ckb_not_complementary_is_a_glitch():
    t = grid()
    rises = edge_times()
    ckb_rises = rises + T / 2
    ckb_rises[12:] += 0.3e-9                      # CKB jumps by 300 ps (more than the 250 ps window)
    events, _, _ = count(t, clock(t, rises), clock(t, ckb_rises))
    assert len(events) >= 1


def test_a_flat_line_is_an_error():
    t = grid()
    with pytest.raises(R.MeasureError):
        R.glitches(t, np.full(t.size, 0.9), clock(t, edge_times()), VDD)


# --- control words and code steps -----------------------------------------------------------------------

def controls_for(t, changes, sequence, ramp=100e-12):
    """The sixteen control pins for codes in force (sequence) between change times (changes)."""
    return words_for(t, changes, [(c, c) for c in sequence], ramp)


def words_for(t, changes, states, ramp=100e-12):
    """The sixteen control pins for states (selectors of code a, cells of code b) between word times."""
    out = {}
    bits = [R.word_bits(a, b) for a, b in states]
    for j, name in enumerate(R.CONTROLS):
        pts_t, pts_v = [t[0]], [VDD * bits[0][j]]
        for i, when in enumerate(changes):
            pts_t += [when, when + ramp]
            pts_v += [VDD * bits[i][j], VDD * bits[i + 1][j]]
        pts_t.append(t[-1])
        pts_v.append(VDD * bits[-1][j])
        out[name] = np.interp(t, pts_t, pts_v)
    return out


def test_code_changes_decode_the_sequence():
    t = grid(100e-9, 10e-12)
    seq = [0, 1, 7, 8, 63, 0]
    when = [10e-9, 25e-9, 40e-9, 55e-9, 70e-9]
    starts, found = R.code_changes(t, controls_for(t, when, seq), VDD)
    assert found == seq
    # the first pin through VDD/2: the middle of the 100 ps ramp
    assert np.allclose(starts, np.array(when) + 50e-12, atol=1e-14)


def test_controls_that_are_no_code_fail():
    t = grid(100e-9, 10e-12)
    ctl = controls_for(t, [10e-9], [0, 1])
    ctl["se1"] = np.full(t.size, VDD)            # two even selects at once
    with pytest.raises(R.MeasureError):
        R.code_changes(t, ctl, VDD)
    del ctl["w3"]
    with pytest.raises(R.MeasureError):
        R.code_changes(t, ctl, VDD)


def test_the_intermediate_word_of_each_boundary_is_its_phase():
    # going up 7 -> 8: the cells of 8 with the selectors of 7 (the even selector keeps no cell), then SE
    assert R.WORDS[R.word_bits(7, 8)] == (8, False)
    assert R.WORDS[R.word_bits(63, 0)] == (0, False)
    assert R.WORDS[R.word_bits(15, 16)] == (16, False)
    # the other order puts the selector change under cells: 7's cells with 8's selectors is code 9
    assert R.WORDS[R.word_bits(8, 7)] == (9, True)
    assert sum(not exact for _, exact in R.WORDS.values()) == 8


def states_of(seq_of_pairs):
    return [R.WORDS[R.word_bits(a, b)] for a, b in seq_of_pairs]


def test_boundary_crossings_in_the_logic_order_parse_both_ways():
    states = states_of([(6, 6), (7, 7), (7, 8), (8, 8), (9, 9), (8, 8), (7, 8), (7, 7)])
    seq, steps = R.parse_steps(states)
    assert seq == [6, 7, 8, 9, 8, 7]
    assert [(s.first, s.last, s.old, s.new) for s in steps] == [
        (0, 0, 6, 7), (1, 2, 7, 8), (3, 3, 8, 9), (4, 4, 9, 8), (5, 6, 8, 7)]
    # the wrap, both ways
    seq, _ = R.parse_steps(states_of([(63, 63), (63, 0), (0, 0), (63, 0), (63, 63)]))
    assert seq == [63, 0, 63]


@pytest.mark.parametrize("pairs", [
    [(7, 7), (8, 8)],                       # a boundary in one word where the bench makes two
    [(7, 7), (7, 8), (9, 9)],               # the intermediate word not followed by the boundary code
    [(8, 8), (7, 8), (8, 8)],               # an intermediate word that changes no code on either side
    [(7, 7), (7, 8)],                       # the run ends in an intermediate word
])
def test_words_out_of_the_logic_order_fail(pairs):
    with pytest.raises(R.MeasureError):
        R.parse_steps(states_of(pairs))


def test_one_word_crossings_parse_only_when_asked():
    states = states_of([(7, 7), (8, 8), (7, 7)])
    seq, steps = R.parse_steps(states, sequenced=False)
    assert seq == [7, 8, 7] and all(s.first == s.last for s in steps)
    with pytest.raises(R.MeasureError):
        R.parse_steps(states_of([(7, 7), (7, 8), (8, 8)]), sequenced=False)


def test_selector_first_going_up_is_caught_as_a_wrong_code():
    # SE before W at 7 -> 8: the pins pass through code 9, and the sweep's sequence no longer holds
    seq, _ = R.parse_steps(states_of([(7, 7), (8, 7), (8, 8)]), sequenced=False)
    assert seq == [7, 9, 8]


# --- linearity -------------------------------------------------------------------------------------------

LADDER = np.arange(64) * R.LSB


def test_ideal_ladder_with_offset_is_linear():
    inl, dnl, *_ = R.linearity(LADDER + 0.4e-9, LADDER + 0.4e-9)
    assert inl == pytest.approx(0, abs=1e-9)
    assert dnl == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("where", ["up", "down"])
def test_one_code_off_gives_inl_and_dnl(where):
    bad = LADDER.copy()
    bad[20] += 10e-12
    up, down = (bad, LADDER) if where == "up" else (LADDER, bad)
    inl, dnl, inl_up, inl_down, offset = R.linearity(up, down)
    assert offset == pytest.approx(10e-12 / 128)
    assert inl == pytest.approx(float(R.deg(10e-12 - 10e-12 / 128)))
    assert dnl == pytest.approx(float(R.deg(10e-12)))            # 1.8 degrees
    assert (inl_up > inl_down) == (where == "up")


def test_gain_is_not_fitted():
    # 31.0 ps a code instead of 31.25: a straight line, but not the ideal ladder
    slow = np.arange(64) * 31.0e-12
    inl, dnl, *_ = R.linearity(slow, slow)
    assert inl == pytest.approx(float(R.deg(0.25e-12 * 31.5)))   # |c - 31.5| * 0.25 ps at c = 0 and 63
    # every step is 0.25 ps short, the wrap 63 -> 0 is 63 * 0.25 ps long
    assert dnl == pytest.approx(float(R.deg(63 * 0.25e-12)))


def test_wrap_step_counts_in_dnl():
    up = LADDER.copy()
    up[0] += 20e-12            # code 0 late: step 0 -> 1 is 20 ps short, the wrap 63 -> 0 20 ps long
    _, dnl, *_ = R.linearity(up, LADDER)
    assert dnl == pytest.approx(float(R.deg(20e-12)))


# --- the phase file --------------------------------------------------------------------------------------

def phases_example():
    return {"period": T, "delay_c0": 0.37e-9,
            "up": {"ck": LADDER + 0.37e-9, "ckb": LADDER + 1.37e-9},
            "down": {"ck": LADDER + 0.38e-9, "ckb": LADDER + 1.38e-9}}


def test_phase_file_round_trip(tmp_path):
    path = tmp_path / "rotator_phases.csv"
    R.write_phases(path, phases_example())
    got = R.read_phases(path)
    assert got["period"] == T
    assert got["delay_c0"] == pytest.approx(0.37e-9, rel=1e-9)
    assert np.allclose(got["up"]["ck"], LADDER + 0.37e-9, rtol=1e-9, atol=0)
    assert np.allclose(got["down"]["ckb"], LADDER + 1.38e-9, rtol=1e-9, atol=0)


def test_phase_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(R.MeasureError):
        R.read_phases(tmp_path / "none.csv")
    path = tmp_path / "p.csv"
    R.write_phases(path, phases_example())
    lines = path.read_text().splitlines()
    for broken in (lines[:-1],                                        # a row missing
                   lines[:-1] + [lines[-1].replace("e-", "x-")],      # a value that does not parse
                   lines[:-1] + [lines[-2]],                          # a row twice
                   [x for x in lines if not x.startswith("# period")]):  # no period
        path.write_text("\n".join(broken) + "\n")
        with pytest.raises(R.MeasureError):
            R.read_phases(path)


# --- a whole synthetic run -------------------------------------------------------------------------------

def bench_words(sequenced=True, ramp=R.RAMP):
    """The bench's words as states (selector code, cell code) and their times: the sweeps one step a cycle
    (8 ns plus a 0.37 ns stagger), a boundary's second word 4 ns after its first (the logic clock's falling
    edge) and the next step a cycle later; then the ramp, one step a cycle (its boundaries' second words
    4 ns after their first)."""
    steps = [(i, (i + 1) % 64) for i in range(64)] + [((128 - i) % 64, (127 - i) % 64) for i in range(64, 128)]
    steps += [(i, i + 1) for i in range(ramp)]
    states, times, cycle = [(0, 0)], [], 0
    for k, (old, new) in enumerate(steps):
        if k < 128:
            when = 41e-9 + 8e-9 * cycle + 0.37e-9 * (k % 5)
        else:
            when = 41e-9 + 8e-9 * cycle + 0.11e-9
        if sequenced and old // 8 != new // 8:
            b, other = (new, old) if new % 8 == 0 else (old, new)
            states.append((other, b))
            times.append(when)
            when += 4e-9
            if k < 128:
                cycle += 1
        states.append((new, new))
        times.append(when)
        cycle += 1
    return states, np.array(times)


def synthetic_run(delay=0.37e-9, bow=8e-12, hyst=2e-12, runt_at=None, sequenced=True, ramp=R.RAMP,
                  kick=None, alias_shift=0.0, ckb_bow=None):
    """The bench's schedule with a known CK: phase = delay + c*LSB + bow*sin(2 pi c/8) (+ hyst going down,
    + alias_shift in a boundary's intermediate word); CKB half a period later, with ckb_bow for bow if given.

    kick = (word, signal, seconds): the first rising edge of that signal after the word moves by seconds.
    """
    states, changes = bench_words(sequenced, ramp)
    t_end = changes[-1] + 8e-9
    t = np.arange(0, t_end, 5e-12)
    ref0 = 1.075e-9
    ph0 = np.interp(t, *_trap(ref0, VDD - 0.4, VDD, 150e-12, t_end))
    ph4 = 2 * VDD - 0.4 - ph0
    phase = [R.WORDS[R.word_bits(a, b)][0] for a, b in states]
    # the phase is continuous through the wrap: count it along the words
    unwrapped = [0]
    for p, q in zip(phase[:-1], phase[1:]):
        unwrapped.append(unwrapped[-1] + ((q - p + 32) % 64 - 32))
    # down: the latest phase step into the dwell was a step down (the down sweep's dwells, not the ramp's)
    down, last = [False], 0
    for p, q in zip(unwrapped[:-1], unwrapped[1:]):
        last = q - p if q != p else last
        down.append(last < 0)
    bounds = np.concatenate([[0], changes + 50e-12])     # the first pin through VDD/2 (the measured time)
    rises = {"ck": [], "ckb": []}
    for name, extra in (("ck", 0.0), ("ckb", T / 2)):
        d = 0
        for n in range(int(t_end / T)):
            # one edge a period: of the state in force where the edge would fall at the last state's phase
            nominal = ref0 + n * T + delay + extra
            last = d
            d = np.searchsorted(bounds, nominal + unwrapped[d] * R.LSB, side="right") - 1
            if d > last and nominal + unwrapped[d] * R.LSB < bounds[d]:
                d -= 1          # a step to an earlier phase would put the edge before the word: the old one
            u = unwrapped[d]
            alias = not R.WORDS[R.word_bits(*states[d])][1]
            b = ckb_bow if (name == "ckb" and ckb_bow is not None) else bow
            rises[name].append(nominal + u * R.LSB + b * np.sin(2 * np.pi * u / 8)
                               + (hyst if down[d] else 0.0) + (alias_shift if alias else 0.0))
    rises = {k: sorted(v) for k, v in rises.items()}
    if kick is not None:
        word, name, dt = kick
        r = np.array(rises[name])
        k = int(np.searchsorted(r, changes[word]))
        r[k] += dt
        rises[name] = list(r)
    ck = clock(t, np.array(rises["ck"]))
    ckb = clock(t, np.array(rises["ckb"]))
    if runt_at is not None:
        # the first 0.5 ns after runt_at in which CK is low all through: a 0.3 ns pulse to 0.7 VDD there
        low = ck == 0
        start = np.searchsorted(t, runt_at)
        run = 100                                # 0.5 ns of 5 ps points
        k0 = next(k for k in range(start, t.size - run) if low[k:k + run].all())
        ck[k0 + 20:k0 + 80] = 0.7 * VDD
    vec = {"ck": ck, "ckb": ckb, "ph0": ph0, "ph4": ph4}
    vec.update(words_for(t, changes, states))
    return t, vec


def _trap(first_mid, lo, hi, edge, t_end):
    """Corner points of a 50 % duty trapezoid between lo and hi, rising through mid-swing at first_mid + nT."""
    pts_t, pts_v = [0.0], [lo]
    n = 0
    while first_mid + n * T < t_end + T:
        r = first_mid + n * T
        pts_t += [r - edge / 2, r + edge / 2, r + T / 2 - edge / 2, r + T / 2 + edge / 2]
        pts_v += [lo, hi, hi, lo]
        n += 1
    return pts_t, pts_v


@pytest.mark.parametrize("ckb_bow", [12e-12, 4e-12])
def test_inl_is_the_worse_of_ck_and_ckb(ckb_bow):
    """CKB with a larger bow than CK, then a smaller one: inl_deg and dnl_deg follow the worse output, and
    each output's own figures are printed."""
    t, vec = synthetic_run(ckb_bow=ckb_bow)
    figures, _, _, _ = R.measure(t, vec, VDD)
    c = np.arange(64)

    def expect(b):
        bow = b * np.sin(2 * np.pi * c / 8)
        dev = np.concatenate([bow, bow + 2e-12])
        steps = np.diff(np.append(bow, bow[0]))
        return float(R.deg(np.max(np.abs(dev - dev.mean())))), float(R.deg(np.max(np.abs(steps))))

    ck_inl, ck_dnl = expect(8e-12)
    ckb_inl, ckb_dnl = expect(ckb_bow)
    assert figures["ck_inl_deg"] == pytest.approx(ck_inl, abs=0.01)
    assert figures["ckb_inl_deg"] == pytest.approx(ckb_inl, abs=0.01)
    assert figures["ck_dnl_deg"] == pytest.approx(ck_dnl, abs=0.01)
    assert figures["ckb_dnl_deg"] == pytest.approx(ckb_dnl, abs=0.01)
    assert figures["inl_deg"] == pytest.approx(max(ck_inl, ckb_inl), abs=0.01)
    assert figures["dnl_deg"] == pytest.approx(max(ck_dnl, ckb_dnl), abs=0.01)
    assert abs(ck_inl - ckb_inl) > 0.5          # the two differ, so the worse is told apart


def test_whole_run_gives_known_figures():
    t, vec = synthetic_run()
    figures, phases, rows, events = R.measure(t, vec, VDD)
    c = np.arange(64)
    bow = 8e-12 * np.sin(2 * np.pi * c / 8)
    dev = np.concatenate([bow, bow + 2e-12])
    expect_inl = float(R.deg(np.max(np.abs(dev - dev.mean()))))
    assert figures["code_step_glitches"] == 0 and figures["ramp_glitches"] == 0
    assert figures["inl_deg"] == pytest.approx(expect_inl, abs=0.01)
    assert figures["hysteresis_deg"] == pytest.approx(float(R.deg(2e-12)), abs=0.01)
    steps = np.diff(np.append(bow, bow[0]))
    assert figures["dnl_deg"] == pytest.approx(float(R.deg(np.max(np.abs(steps)))), abs=0.01)
    assert figures["delay_c0_ps"] == pytest.approx(370 + 1, abs=0.05)        # mean of up (370) and down (372)
    assert figures["ck_ckb_skew_ps"] == pytest.approx(0, abs=0.05)
    assert figures["code_changes"] == 160 and figures["boundary_changes"] == 20
    assert figures["control_words"] == 180 and figures["boundary_two_word"] == 20
    assert figures["ramp_steps"] == 32
    assert figures["ramp_phase_diff_ps"] == pytest.approx(0, abs=0.05)
    assert figures["ramp_codes_settled"] == 29     # 8, 16 and 24 dwell 4 ns after their second word (32 to the end)
    assert figures["idle_selector_shift_ps"] == pytest.approx(0, abs=0.02)
    # the edges follow the settled phases at once: no excursion anywhere
    assert figures["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)
    assert figures["step_excursion_ps"] == pytest.approx(0, abs=0.02)
    assert figures["boundary_excursion_7_8_ps"] == pytest.approx(0, abs=0.02)
    assert sum(k.startswith("boundary_excursion_") and k[19].isdigit() for k in figures) == 16
    assert np.allclose(phases["up"]["ck"], 0.37e-9 + c * R.LSB + bow, atol=0.05e-12)
    assert len(rows) == 180


@pytest.mark.parametrize("dt", [20e-12, -20e-12])
def test_an_edge_beyond_the_range_at_a_boundary_is_its_excursion(dt):
    # going up 7 -> 8 the range runs from code 7's phase to code 8's, 31.25 ps later (plus the bow):
    # an edge 20 ps late beyond code 8, or 20 ps early before code 7, is 20 ps out (less nothing)
    states, changes = bench_words()
    j = next(j for j in range(len(states) - 2) if states[j] == (7, 7) and states[j + 1] == (7, 8))
    # the first CK edge after the word is at the new code: push it beyond 8 (late) or before 7 (early)
    push = dt if dt > 0 else dt - R.LSB - 8e-12 * (np.sin(2 * np.pi * 8 / 8) - np.sin(2 * np.pi * 7 / 8))
    t, vec = synthetic_run(kick=(j, "ck", push))
    figures, _, rows, _ = R.measure(t, vec, VDD)
    assert figures["boundary_excursion_7_8_ps"] == pytest.approx(20, abs=0.1)
    assert figures["boundary_excursion_ck_ps"] == pytest.approx(20, abs=0.1)
    assert figures["boundary_excursion_ckb_ps"] == pytest.approx(0, abs=0.02)
    assert figures["boundary_excursion_ps"] == pytest.approx(20, abs=0.1)
    assert figures["step_excursion_ps"] == pytest.approx(0, abs=0.02)
    assert rows[j][6] == pytest.approx(20e-12, abs=0.1e-12)


def test_an_edge_inside_the_range_is_no_excursion_and_ckb_counts_too():
    states, _ = bench_words()
    j = next(j for j in range(len(states) - 2) if states[j] == (7, 7) and states[j + 1] == (7, 8))
    # CK's first edge after the word halfway back to code 7: inside the range
    t, vec = synthetic_run(kick=(j, "ck", -15e-12))
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)
    # the selector word changes no phase: any move of an edge after it is an excursion (CKB, 12 ps)
    t, vec = synthetic_run(kick=(j + 1, "ckb", 12e-12))
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["boundary_excursion_ckb_ps"] == pytest.approx(12, abs=0.1)
    assert figures["boundary_excursion_7_8_ps"] == pytest.approx(12, abs=0.1)


def test_an_excursion_at_an_inner_step_is_not_a_boundary_one():
    states, _ = bench_words()
    j = next(j for j in range(len(states) - 1) if states[j] == (3, 3) and states[j + 1] == (4, 4))
    t, vec = synthetic_run(kick=(j, "ck", 40e-12))
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["step_excursion_ps"] == pytest.approx(40, abs=0.1)
    assert figures["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)


def test_an_excursion_in_the_ramp_is_the_ramps():
    states, _ = bench_words()
    j = [j for j in range(len(states) - 2) if states[j] == (15, 15) and states[j + 1] == (15, 16)][1]
    t, vec = synthetic_run(kick=(j, "ck", 10e-12))
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["ramp_excursion_ps"] == pytest.approx(10, abs=0.1)
    assert figures["boundary_excursion_ps"] == pytest.approx(10, abs=0.1)
    assert figures["boundary_excursion_15_16_ps"] == pytest.approx(0, abs=0.02)   # the sweep's crossing


@pytest.mark.parametrize("shift", [-10e-12, 10e-12])
def test_the_intermediate_word_is_its_own_dwell(shift):
    # the selector without a cell moves the phase by `shift` in the intermediate word: the codes keep their
    # own values, the move is idle_selector_shift_ps, and inside a step's range it is no excursion
    t, vec = synthetic_run(alias_shift=shift)
    figures, phases, *_ = R.measure(t, vec, VDD)
    c = np.arange(64)
    bow = 8e-12 * np.sin(2 * np.pi * c / 8)
    assert np.allclose(phases["up"]["ck"], 0.37e-9 + c * R.LSB + bow, atol=0.05e-12)
    assert figures["idle_selector_shift_ps"] == pytest.approx(10, abs=0.05)
    # up, b - 1 -> b: the intermediate word has b's phase + shift; - 10 ps is inside (b - 1, b), + 10 beyond
    assert figures["boundary_excursion_7_8_ps"] == pytest.approx(0 if shift < 0 else 10, abs=0.05)
    # down, b -> b - 1: the same word; - 10 ps is inside again, + 10 beyond b
    assert figures["boundary_excursion_8_7_ps"] == pytest.approx(0 if shift < 0 else 10, abs=0.05)
    assert figures["step_excursion_ps"] == pytest.approx(0, abs=0.02)


def test_whole_run_counts_a_runt():
    t, vec = synthetic_run(runt_at=300.5e-9)
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["code_step_glitches"] == 1 and figures["ramp_glitches"] == 0


def test_a_missing_edge_in_the_ramp_is_a_ramp_glitch():
    states, changes = bench_words()
    t, vec = synthetic_run()
    # take one CK pulse out, 3 ns after the ramp's tenth word
    k = (t > changes[-26] + 2.5e-9) & (t < changes[-26] + 4.5e-9)
    vec["ck"] = vec["ck"].copy()
    vec["ck"][k] = 0.0
    figures, *_ = R.measure(t, vec, VDD)
    assert figures["code_step_glitches"] == 1 and figures["ramp_glitches"] == 1


def test_whole_run_with_a_code_out_of_order_fails():
    t, vec = synthetic_run()
    states, changes = bench_words()
    states[30], states[31] = states[31], states[30]
    vec.update(words_for(t, changes, states))
    with pytest.raises(R.MeasureError):
        R.measure(t, vec, VDD)


def test_a_run_without_the_ramp_or_the_sequenced_boundaries_fails():
    t, vec = synthetic_run(ramp=0)
    with pytest.raises(R.MeasureError):
        R.measure(t, vec, VDD)
    figures, *_ = R.measure(t, vec, VDD, ramp=0)
    assert figures["code_changes"] == 128 and "ramp_excursion_ps" not in figures
    t, vec = synthetic_run(sequenced=False)
    with pytest.raises(R.MeasureError):
        R.measure(t, vec, VDD)
    figures, *_ = R.measure(t, vec, VDD, sequenced=False)
    assert figures["boundary_two_word"] == 0 and figures["control_words"] == 160


def test_main_reads_a_raw_file_and_writes_the_phases(tmp_path, capsys):
    from measure import rawfile
    t, vec = synthetic_run()
    rawfile.write_raw(tmp_path / "rotator.raw", t, {f"v({k})": v for k, v in vec.items()})
    assert R.main([str(tmp_path / "rotator.raw"), "--vdd", str(VDD)]) == 0
    out = capsys.readouterr().out
    assert "code_step_glitches = 0" in out and "inl_deg = " in out and "boundary_excursion_ps = " in out
    got = R.read_phases(tmp_path / "rotator_phases.csv")
    assert got["delay_c0"] == pytest.approx(0.371e-9, abs=0.05e-12)
    assert (tmp_path / "rotator_changes.csv").is_file()


def test_main_fails_without_its_raw_file_or_a_vector(tmp_path):
    from measure import rawfile
    assert R.main([str(tmp_path / "rotator.raw"), "--vdd", str(VDD)]) == 1
    t, vec = synthetic_run()
    del vec["w5"]
    rawfile.write_raw(tmp_path / "rotator.raw", t, {f"v({k})": v for k, v in vec.items()})
    assert R.main([str(tmp_path / "rotator.raw"), "--vdd", str(VDD)]) == 1
