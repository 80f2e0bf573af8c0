"""Sampling logic outputs at their clock."""

import numpy as np
import pytest

from measure.digital import GarbledSample, rising_edges, sample_outputs

VDD = 1.8
PERIOD = 4e-9


def pwl(times, levels, t):
    return np.interp(t, times, levels)


def clock(t, first=1e-9, cycles=10, rise=100e-12):
    """Clock rising (0 to VDD in `rise`) at first + n * PERIOD, high for half a period."""
    times, levels = [0.0], [0.0]
    for n in range(cycles):
        up = first + n * PERIOD
        down = up + PERIOD / 2
        times += [up, up + rise, down, down + rise]
        levels += [0, VDD, VDD, 0]
    return pwl(times, levels, t)


T = np.arange(0, 42e-9, 10e-12)


def test_edges_at_half_vdd_interpolated():
    edges = rising_edges(T, clock(T, first=1.013e-9), VDD)
    assert edges.size == 10
    # linear ramp from first to first + 100 ps: vdd/2 at its middle, between grid points
    assert np.allclose(edges, 1.013e-9 + 50e-12 + PERIOD * np.arange(10), rtol=0, atol=1e-15)


def test_ringing_on_one_edge_is_one_edge():
    v = clock(T)
    ring = (T > 1.06e-9) & (T < 1.1e-9)
    v[ring] = np.where(np.arange(ring.sum()) % 2, 0.8, 1.0)    # dips below vdd/2, not below vdd/4
    assert rising_edges(T, v, VDD).size == 10


def test_samples_at_fraction_of_period_after_rising_edge():
    clk = clock(T)
    edges = 1e-9 + 50e-12 + PERIOD * np.arange(10)
    # d0 is high only from 0.4 to 0.6 of each period after the edge: seen at 0.5, not at 0.3 or 0.7
    t_d, l_d = [0.0], [0.0]
    for e in edges:
        a, b = e + 0.4 * PERIOD, e + 0.6 * PERIOD
        t_d += [a, a + 20e-12, b, b + 20e-12]
        l_d += [0, VDD, VDD, 0]
    d0 = pwl(t_d, l_d, T)
    d1 = VDD - d0
    bits, got = sample_outputs(T, clk, {"v(d0)": d0, "v(d1)": d1}, VDD)
    assert bits.shape == (10, 2)
    assert np.array_equal(bits[:, 0], np.ones(10)) and np.array_equal(bits[:, 1], np.zeros(10))
    assert np.allclose(got, edges, rtol=0, atol=1e-15)
    for f in (0.3, 0.7):
        bits, _ = sample_outputs(T, clk, {"v(d0)": d0}, VDD, fraction=f)
        assert not bits.any()
    # the falling edge is not an edge: a clock of the opposite polarity samples at other times
    bits, _ = sample_outputs(T, VDD - clk, {"v(d0)": d0}, VDD)
    assert not bits.any()


def test_bit_pattern_in_cycle_order_and_window():
    clk = clock(T)
    edges = 1e-9 + 50e-12 + PERIOD * np.arange(10)
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    t_d, l_d = [0.0], [0.0]
    for e, b in zip(edges, pattern):
        t_d += [e + 200e-12, e + 250e-12]
        l_d += [l_d[-1], VDD * b]
    d0 = pwl(t_d, l_d, T)
    bits, got = sample_outputs(T, clk, {"d0": d0}, VDD)
    assert list(bits[:, 0]) == pattern
    # cycles whose sampling point (edge + 2 ns) falls outside the window are left out
    bits, got = sample_outputs(T, clk, {"d0": d0}, VDD, window=(edges[2] + 1.9e-9, edges[6] + 2.1e-9))
    assert list(bits[:, 0]) == pattern[2:7] and np.allclose(got, edges[2:7], rtol=0, atol=1e-15)


def test_garbled_sample_raises_with_time_and_name():
    clk = clock(T)
    d0 = np.where(T > 20e-9, 0.9, 0.0)
    with pytest.raises(GarbledSample, match=r"v\(d0\) = 0\.900 V at t = 2\.3050e-08"):
        sample_outputs(T, clk, {"v(d0)": d0}, VDD)
    for level, bit in ((0.44, 0), (1.36, 1)):               # just outside the garbled band
        bits, _ = sample_outputs(T, clk, {"d": np.full(T.size, level)}, VDD)
        assert np.all(bits == bit)
    for level in (0.46, 1.34):
        with pytest.raises(GarbledSample):
            sample_outputs(T, clk, {"d": np.full(T.size, level)}, VDD)


def test_clock_without_edges_raises():
    with pytest.raises(GarbledSample, match="no rising edge"):
        sample_outputs(T, np.zeros(T.size), {"d": np.zeros(T.size)}, VDD)
    with pytest.raises(GarbledSample, match="1 rising edges"):
        sample_outputs(T, clock(T, cycles=1), {"d": np.zeros(T.size)}, VDD)
