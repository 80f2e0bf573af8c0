"""Horizontal eye opening from zero crossings folded at the bit clock."""

import numpy as np
import pytest

from measure.eye import measure_eye, opening, slot_openings, threshold_openings, zero_crossings
from measure.prbs import prbs7

from conftest import nrz_waveform as nrz, slot_jitter

UI = 500e-12
T0 = 0.37e-9
BITS = prbs7(127 * 4, 127)


def jitter(ranges):
    return slot_jitter(BITS, ranges)


def test_crossings_interpolated():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 3.0, 3.0, 0.0, -2.0])          # up at 0.25; an exact zero at 3 counts once
    assert np.allclose(zero_crossings(t, v), [0.25, 3.0])
    assert np.allclose(zero_crossings(t, v, window=(1.0, 4.0)), [3.0])


def test_known_opening_of_spread_crossings():
    t, v = nrz(BITS, T0, UI, jitter([(-0.1, 0.1)] * 4))
    eye = measure_eye(t, v, T0, UI)
    assert eye.opening == pytest.approx(0.8, rel=0.01)
    assert eye.crossings == sum(BITS[k] != BITS[k - 1] for k in range(1, len(BITS)))
    assert eye.slot_openings == pytest.approx([0.8] * 4, rel=0.01)
    # the same signal measured with a wrong UI (factor 2) or a wrong t0 (half a UI) is not the same eye
    assert measure_eye(t, v, T0 + UI / 2, UI).worst < 0.1
    assert measure_eye(t, v, T0, 2 * UI).worst < 0.6


@pytest.mark.parametrize("late_slot", [2, 1])
def test_two_unequal_eyes_worst_found(late_slot):
    # boundaries spread +-0.05 UI, but one boundary reaches 0.2 UI late; the slot after it is the worst
    ranges = [(-0.05, 0.05)] * 4
    ranges[late_slot] = (0.0, 0.2)
    t, v = nrz(BITS, T0, UI, jitter(ranges))
    eye = measure_eye(t, v, T0, UI)
    expected = [1 + ranges[(s + 1) % 4][0] - ranges[s][1] for s in range(4)]
    assert eye.slot_openings == pytest.approx(expected, abs=1e-9)
    assert (eye.worst_slot, eye.worst) == (late_slot, pytest.approx(0.75, abs=1e-9))
    assert eye.opening == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("early_slot", [0, 3])
def test_early_boundary_narrows_the_slot_before_it(early_slot):
    ranges = [(-0.05, 0.05)] * 4
    ranges[early_slot] = (-0.3, 0.0)
    t, v = nrz(BITS, T0, UI, jitter(ranges))
    eye = measure_eye(t, v, T0, UI)
    assert eye.worst_slot == (early_slot - 1) % 4
    assert eye.worst == pytest.approx(0.65, abs=1e-9)
    assert eye.slot_openings[early_slot] == pytest.approx(0.95, abs=1e-9)


def test_window_leaves_out_crossings():
    jit = jitter([(-0.1, 0.1)] * 4)
    jit[300:] = 0.4 * (np.arange(len(BITS) - 300) % 2)      # a closed eye after bit 300
    t, v = nrz(BITS, T0, UI, jit)
    assert measure_eye(t, v, T0, UI).opening < 0.6
    assert measure_eye(t, v, T0, UI, window=(T0, T0 + 299.5 * UI)).opening == pytest.approx(0.8, rel=0.01)


def test_no_crossing_raises():
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="never crosses"):
        measure_eye(t, np.full(t.size, 0.3), T0, UI)
    with pytest.raises(ValueError):
        opening([], T0, UI)
    with pytest.raises(ValueError):
        slot_openings([], T0, UI)


def test_too_few_crossings_raise():
    bits = [0, 1] * 6                                     # 11 crossings
    t, v = nrz(bits, T0, UI, np.zeros(len(bits)))
    with pytest.raises(ValueError, match="11 zero crossings"):
        measure_eye(t, v, T0, UI, min_crossings=12)
    assert measure_eye(t, v, T0, UI, min_crossings=11).opening == pytest.approx(1.0)


@pytest.mark.parametrize("late_slot", [2, 1])
def test_boundary_found_from_the_crossings(late_slot):
    # with no t0 given, the boundary is the centre of the crossings' cluster; the worst eye is the same
    ranges = [(-0.05, 0.05)] * 4
    ranges[late_slot] = (0.0, 0.2)
    t, v = nrz(BITS, T0, UI, jitter(ranges))
    from measure.eye import boundary
    phase = ((boundary(zero_crossings(t, v), UI) - T0) / UI) % 1.0
    assert min(phase, 1 - phase) < 0.1
    eye = measure_eye(t, v, None, UI)
    assert eye.worst == pytest.approx(0.75, abs=1e-9)
    # a boundary half a UI off would have given a closed eye: the estimate is not that
    assert measure_eye(t, v, T0 + UI / 2, UI).worst < 0.1


# --- The opening at a sampler's threshold (+-vth): ramps of known slope narrow it by a known amount.
# Ramps of EDGE (0.4 UI) from -1 to +1 have a slope of 2 / EDGE, so a threshold vth is crossed
# vth * EDGE / 2 after the 0 V crossing on the side that closes the eye: at both ends of the bit.
EDGE = 0.4 * UI


def ramp_eye(offset=0.0):
    t, v = nrz(BITS, T0, UI, np.zeros(len(BITS)), edge=EDGE)
    return t, v + offset


def narrowing(vth):
    return 2 * abs(vth) * (EDGE / UI) / 2


@pytest.mark.parametrize("vth", [0.25, -0.25, 0.5])
def test_threshold_known_narrowing(vth):
    t, v = ramp_eye()
    e = threshold_openings(t, v, T0, UI, vth)
    assert e.slot_openings == pytest.approx([1.0 - narrowing(vth)] * 4, abs=2e-3)
    assert e.worst == pytest.approx(1.0 - narrowing(vth), abs=2e-3)
    # at 0 V it is the crossing opening, and it is found without t0 as well
    assert threshold_openings(t, v, None, UI, 0.0).worst == pytest.approx(measure_eye(t, v, T0, UI).worst,
                                                                          abs=2e-3)
    assert threshold_openings(t, v, None, UI, vth).worst == pytest.approx(e.worst, abs=2e-3)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_threshold_both_signs_with_an_offset(offset):
    # an offset o moves the crossings of +vth by (vth - o) and of -vth by (vth + o): unequal sides
    t, v = ramp_eye(offset)
    plus = threshold_openings(t, v, None, UI, 0.25).worst
    minus = threshold_openings(t, v, None, UI, -0.25).worst
    assert plus == pytest.approx(1.0 - 2 * (0.25 - offset) * 0.2, abs=2e-3)
    assert minus == pytest.approx(1.0 - 2 * (0.25 + offset) * 0.2, abs=2e-3)
    assert (plus < minus) == (offset < 0)


@pytest.mark.parametrize("vth", [1.5, -1.5])
def test_threshold_beyond_the_swing_is_closed(vth):
    t, v = ramp_eye()
    e = threshold_openings(t, v, T0, UI, vth)
    assert e.slot_openings == [0.0] * 4 and e.worst == 0.0


def test_a_bit_short_of_the_threshold_closes_its_slot():
    # an isolated 1 scaled to 0.2: its 0 V crossings stay where they were, but at +0.25 its slot is shut
    t, v = ramp_eye()
    k = next(k for k in range(200, len(BITS) - 1) if (BITS[k - 1], BITS[k], BITS[k + 1]) == (0, 1, 0))
    grid = np.union1d(t, T0 + (k + np.array([-0.5, 1.5])) * UI)
    v = np.interp(grid, t, v)
    v[(grid >= T0 + (k - 0.5) * UI) & (grid <= T0 + (k + 1.5) * UI)] *= 0.2
    assert measure_eye(grid, v, T0, UI).worst == pytest.approx(1.0, abs=1e-9)
    e = threshold_openings(grid, v, T0, UI, 0.25)
    assert e.worst_slot == k % 4 and e.worst == 0.0
    assert [e.slot_openings[s] for s in range(4) if s != k % 4] == pytest.approx([0.9] * 3, abs=2e-3)


def test_threshold_unequal_slots_worst_found():
    # every boundary of one slot 0.2 UI late: that slot is 0.8 UI at 0 V and narrows at the threshold, the
    # slot before it is widened
    for late_slot in (2, 1):
        jit = np.where(np.arange(len(BITS)) % 4 == late_slot, 0.2, 0.0)
        t, v = nrz(BITS, T0, UI, jit, edge=EDGE)
        e = threshold_openings(t, v, T0, UI, 0.25)
        assert e.worst_slot == late_slot
        assert e.worst == pytest.approx(0.8 - narrowing(0.25), abs=2e-3)
        assert e.slot_openings[late_slot - 1] == pytest.approx(1.2 - narrowing(0.25), abs=2e-3)
        assert e.slot_openings[late_slot + 1] == pytest.approx(1.0 - narrowing(0.25), abs=2e-3)


def test_threshold_missing_input_raises():
    with pytest.raises(ValueError):
        threshold_openings([], [], T0, UI, 0.02)
    t = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="never crosses"):
        threshold_openings(t, np.full(t.size, 0.3), None, UI, 0.02)
    with pytest.raises(ValueError):
        threshold_openings(t, np.zeros(t.size - 1), None, UI, 0.02)
