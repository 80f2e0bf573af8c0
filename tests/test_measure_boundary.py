"""The boundary bench's measurement (bench/measure/boundary.py): crossings, moves, excursions, landings."""

import numpy as np
import pytest

from measure import boundary as B
from measure import rotator as R
from test_measure_rotator import _trap, clock, words_for

VDD = 1.8
T = R.PERIOD
REF0 = 1.075e-9
DELAY = 0.41e-9


def schedule(landings=4, order="logic"):
    """The bench's schedule as states (selector code, cell code) and word times: each boundary's round trips
    at `landings` places 500 ps apart (down 250 ps later), one more crossing up, a move b -> b + 4 -> b + 7 to
    the next boundary (offsets 0.3 ns from the bench's, so that no word falls on an edge)."""
    states, times, t = [(63, 63)], [], 20e-9
    for j in range(8):
        b, lo = 8 * j, (8 * j + 63) % 64
        # the round trips, then (but at the last boundary) one more crossing up before the move
        trips = [(p, up) for p in range(landings) for up in (True, False)] + ([(None, True)] if j < 7 else [])
        for p, up in trips:
                old, new = (lo, b) if up else (b, lo)
                r = (p * T / 4 if p is not None else T / 16) + (0 if up else T / 8) + j * T / 32
                r = (r + 0.3e-9) % T
                d = REF0 + DELAY + old * R.LSB + r - t
                when = t + d - T * np.floor(d / T)
                first = (lo, b) if order == "logic" else ((new, old) if up else (old, new))
                states += [first, (new, new)]
                times += [when, when + 4e-9]
                t = when + 10.5e-9
        if j < 7:
            states += [(b + 4, b + 4), (b + 7, b + 7)]
            times += [t + 1.5e-9, t + 9.5e-9]
            t += 23.5e-9
    return states, np.array(times), t + 2e-9


def run(kick=(), landings=4, order="logic", shift=0.0):
    """A synthetic run of the schedule: CK at DELAY + phase code x LSB after PH0 (shift added in each
    boundary's intermediate word), CKB half a period later. kick: (word, signal, seconds) tuples, each moving
    the first rising edge of that signal after that word."""
    states, changes, t_end = schedule(landings, order)
    t = np.arange(0, t_end, 5e-12)
    ph0 = np.interp(t, *_trap(REF0, VDD - 0.4, VDD, 150e-12, t_end))
    phase = [R.WORDS[R.word_bits(a, b)] for a, b in states]
    unwrapped = [phase[0][0]]
    for (p, _), (q, _) in zip(phase[:-1], phase[1:]):
        unwrapped.append(unwrapped[-1] + ((q - p + 32) % 64 - 32))
    bounds = np.concatenate([[0], changes + 50e-12])
    rises = {}
    for name, extra in (("ck", 0.0), ("ckb", T / 2)):
        out, d = [], 0
        for n in range(int(t_end / T)):
            # one edge a period, of the state in force where the edge falls at the last state's phase
            nominal = REF0 + n * T + DELAY + extra
            last = d
            d = np.searchsorted(bounds, nominal + unwrapped[d] * R.LSB, side="right") - 1
            if d > last and nominal + unwrapped[d] * R.LSB < bounds[d]:
                d -= 1
            alias = not phase[d][1]
            out.append(nominal + unwrapped[d] * R.LSB + (shift if alias else 0.0))
        rises[name] = np.array(sorted(out))
    for word, name, dt in kick:
        k = int(np.searchsorted(rises[name], changes[word] + 50e-12))
        rises[name][k] += dt
    vec = {"ck": clock(t, rises["ck"]), "ckb": clock(t, rises["ckb"]), "ph0": ph0,
           "ph4": 2 * VDD - 0.4 - ph0}
    vec.update(words_for(t, changes, states))
    return t, vec, states


def word_of(states, old, new, nth=0):
    """Index of the first word of the nth crossing old -> new."""
    hits = [j for j in range(len(states) - 2) if states[j] == (old, old) and states[j + 2] == (new, new)
            and states[j + 1] != (new, new)]
    return hits[nth]


def test_a_clean_run_has_no_excursion_and_counts_the_schedule():
    t, vec, _ = run()
    fig, rows, events = B.measure(t, vec, VDD)
    assert events == [] and fig["glitches"] == 0
    assert fig["crossings"] == 71 and fig["moves"] == 14
    assert fig["control_words"] == 156 and fig["landings_min"] == 4
    assert fig["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)
    assert sum(k.startswith("boundary_excursion_") and k[19].isdigit() for k in fig) == 16
    assert len(rows) == 71


@pytest.mark.parametrize("dt", [25e-12, -25e-12])
def test_an_edge_beyond_the_range_is_the_excursion_of_its_crossing(dt):
    # going up 39 -> 40: an edge 25 ps beyond code 40 (late) or 25 ps before code 39 (early)
    _, _, states = run()
    j = word_of(states, 39, 40, 1)
    push = dt if dt > 0 else dt - R.LSB
    t, vec, _ = run(kick=[(j, "ckb", push)])
    fig, _, _ = B.measure(t, vec, VDD)
    assert fig["boundary_excursion_39_40_ps"] == pytest.approx(25, abs=0.1)
    assert fig["boundary_excursion_ckb_ps"] == pytest.approx(25, abs=0.1)
    assert fig["boundary_excursion_ck_ps"] == pytest.approx(0, abs=0.02)
    assert fig["boundary_excursion_40_39_ps"] == pytest.approx(0, abs=0.02)
    assert fig["boundary_excursion_ps"] == pytest.approx(25, abs=0.1)


def test_the_worst_crossing_is_taken_in_either_order():
    _, _, states = run()
    a, b = word_of(states, 40, 39, 0), word_of(states, 63, 0, 2)
    for first, second in ((10e-12, 30e-12), (30e-12, 10e-12)):
        t, vec, _ = run(kick=[(a, "ck", first), (b, "ckb", second)])
        fig, _, _ = B.measure(t, vec, VDD)
        assert fig["boundary_excursion_40_39_ps"] == pytest.approx(first * 1e12, abs=0.1)
        assert fig["boundary_excursion_63_0_ps"] == pytest.approx(second * 1e12, abs=0.1)
        assert fig["boundary_excursion_ps"] == pytest.approx(max(first, second) * 1e12, abs=0.1)


def test_an_edge_inside_the_range_and_a_move_are_not_judged():
    _, _, states = run()
    j = word_of(states, 39, 40, 0)
    t, vec, _ = run(kick=[(j, "ck", -15e-12)])      # between 39's and 40's phases
    fig, _, _ = B.measure(t, vec, VDD)
    assert fig["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)
    move = next(k for k in range(len(states) - 1) if states[k] == (12, 12) and states[k + 1] == (15, 15))
    t, vec, _ = run(kick=[(move, "ck", 60e-12)])
    fig, _, _ = B.measure(t, vec, VDD)
    assert fig["boundary_excursion_ps"] == pytest.approx(0, abs=0.02)


def test_the_intermediate_words_shift_counts_as_an_excursion_when_it_leaves_the_range():
    t, vec, _ = run(shift=12e-12)
    fig, _, _ = B.measure(t, vec, VDD)
    # going down the intermediate word holds b's phase + 12 ps, beyond b (the range's upper end) by 12 ps
    assert fig["boundary_excursion_ps"] == pytest.approx(12, abs=0.1)


def test_too_few_landings_fail():
    t, vec, _ = run(landings=3)
    with pytest.raises(R.MeasureError):
        B.measure(t, vec, VDD)
    fig, _, _ = B.measure(t, vec, VDD, min_landings=3)
    assert fig["landings_min"] == 3


def test_words_out_of_the_logic_order_fail():
    # the selector first going up puts it under a cell: the pins pass through a code that is no crossing
    with pytest.raises(R.MeasureError):
        B.parse([R.WORDS[R.word_bits(*p)] for p in [(39, 39), (39, 40), (41, 41)]])
    with pytest.raises(R.MeasureError):
        B.parse([R.WORDS[R.word_bits(*p)] for p in [(39, 39), (39, 40)]])
    steps, crossing = B.parse([R.WORDS[R.word_bits(*p)] for p in [(39, 39), (39, 40), (40, 40), (47, 47)]])
    assert crossing == [True, False] and steps[0] == R.Step(0, 1, 39, 40)


def test_main_fails_without_its_raw_file_or_vdd(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert B.main([str(tmp_path / "boundary.raw")]) == 1
    assert B.main([str(tmp_path / "boundary.raw"), "--vdd", "1.8"]) == 1
    (tmp_path / "boundary.raw").write_text("garbage\n")
    assert B.main([str(tmp_path / "boundary.raw"), "--vdd", "1.8"]) == 1
    assert "boundary:" in capsys.readouterr().err
