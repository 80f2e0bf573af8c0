"""bench/measure/instants.py on clocks with known instants: the spacing of the eight sampling instants."""

import numpy as np
import pytest

from measure import instants as I

VDD = 1.8
T = 2e-9


def clock(t, first, edge=50e-12):
    """A 50 % duty square wave of period T, rising through VDD/2 at first + nT, with linear edges."""
    phase = (t - first + edge / 2) % T
    v = np.clip(phase / edge, 0, 1) * VDD
    fall = np.clip((phase - T / 2) / edge, 0, 1) * VDD
    return np.where(phase < T / 2, v, VDD - fall)


def run(offsets):
    t = np.arange(0, 40e-9, 1e-12)
    return t, [clock(t, 1e-9 + o) for o in offsets]


def test_even_instants_give_no_skew():
    t, clocks = run([k * 250e-12 for k in range(8)])
    skew, spacings, delays = I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))
    assert skew == pytest.approx(0, abs=0.05e-12)
    assert spacings == pytest.approx([250e-12] * 8, abs=0.05e-12)


def test_one_late_clock_moves_two_spacings():
    # E1 (the third) 26 ps late: D0 to E1 276 ps, E1 to D1 224 ps
    offsets = [k * 250e-12 for k in range(8)]
    offsets[2] += 26e-12
    t, clocks = run(offsets)
    skew, spacings, _ = I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))
    assert skew == pytest.approx(26e-12, abs=0.1e-12)
    assert spacings[1] == pytest.approx(276e-12, abs=0.1e-12)
    assert spacings[2] == pytest.approx(224e-12, abs=0.1e-12)


@pytest.mark.parametrize("late,early", [(1, 5), (5, 1)])
def test_the_worst_of_two_is_taken_in_either_order(late, early):
    offsets = [k * 250e-12 for k in range(8)]
    offsets[late] += 30e-12
    offsets[early] -= 10e-12
    t, clocks = run(offsets)
    skew, _, _ = I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))
    assert skew == pytest.approx(30e-12, abs=0.1e-12)


def test_the_last_spacing_wraps_to_the_first_clock():
    offsets = [k * 250e-12 for k in range(8)]
    offsets[7] -= 40e-12                   # D3 early: D3 to the next E0 is 290 ps
    t, clocks = run(offsets)
    skew, spacings, _ = I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))
    assert spacings[7] == pytest.approx(290e-12, abs=0.1e-12)
    assert skew == pytest.approx(40e-12, abs=0.1e-12)


def test_swapped_clocks_show_as_a_large_skew():
    offsets = [k * 250e-12 for k in range(8)]
    offsets[2], offsets[3] = offsets[3], offsets[2]
    t, clocks = run(offsets)
    skew, spacings, _ = I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))
    # delays 0, 250, 750, 500 ps ...: spacings 250, 500, -250, 500 ps, the worst 500 ps from 250
    assert spacings[2] == pytest.approx(-250e-12, abs=0.5e-12)
    assert skew == pytest.approx(500e-12, abs=0.5e-12)


def test_a_dead_clock_fails():
    t, clocks = run([k * 250e-12 for k in range(8)])
    clocks[4] = np.zeros_like(t)
    with pytest.raises(ValueError, match="clock 4 has no rising edge"):
        I.instant_spacing(t, clocks, VDD, (5e-9, 35e-9))


def test_a_window_without_edges_fails():
    t, clocks = run([k * 250e-12 for k in range(8)])
    with pytest.raises(ValueError, match="first clock has no rising edge"):
        I.instant_spacing(t, clocks, VDD, (38e-9, 39e-9))
