"""Supply energy over a window, and per bit."""

import numpy as np
import pytest

from measure.energy import energy_per_bit, supply_energy

UI = 500e-12


def test_constant_current_9_pj_per_bit():
    t = np.linspace(0, 120e-9, 1201)
    v, i = np.full(t.size, 1.8), np.full(t.size, 10e-3)
    assert supply_energy(t, v, i, 10e-9, 110e-9) == pytest.approx(1.8e-9, rel=1e-12, abs=0)
    assert energy_per_bit(t, v, i, 10e-9, 110e-9, UI) == pytest.approx(9e-12, rel=1e-12, abs=0)


def test_square_wave_averages():
    t = np.arange(0, 200e-9 + 1e-15, 5e-12)
    i = np.where(np.floor(t / 2e-9) % 2 == 0, 20e-3, 0.0)    # 20 mA half the time, 2 ns each
    v = np.full(t.size, 1.8)
    # whole periods: 10 mA average; steps ramp over one 5 ps point, which whole periods cancel
    assert energy_per_bit(t, v, i, 20e-9, 120e-9, UI) == pytest.approx(9e-12, rel=1e-3, abs=0)
    # half a period more of the high part: 51 high halves over 50.5 periods
    e = supply_energy(t, v, i, 20e-9, 122e-9)
    assert e == pytest.approx(1.8 * 20e-3 * 2e-9 * 26, rel=1e-3, abs=0)


def test_window_ends_interpolated_between_points():
    t = np.linspace(0, 10e-9, 11)                             # points 1 ns apart
    v = np.full(t.size, 1.5)
    i = 1e-3 + 1e6 * t                                        # 1 mA + 1 mA/ns: power linear, trapezoid exact
    t1, t2 = 2.3e-9, 7.9e-9
    exact = 1.5 * (1e-3 * (t2 - t1) + 1e6 * (t2 ** 2 - t1 ** 2) / 2)
    assert supply_energy(t, v, i, t1, t2) == pytest.approx(exact, rel=1e-12, abs=0)
    assert energy_per_bit(t, v, i, t1, t2, UI) == pytest.approx(exact / ((t2 - t1) / UI), rel=1e-12, abs=0)


def test_voltage_times_current_not_either_alone():
    t = np.linspace(0, 10e-9, 101)
    v = np.where(t > 5.05e-9, 1.8, 1.0)                       # 1.0 V to 5.0 ns, a ramp, 1.8 V from 5.1 ns
    i = np.full(t.size, 1e-3)
    e = supply_energy(t, v, i, 0, 10e-9)
    assert e == pytest.approx(1e-3 * (1.0 * 5.0e-9 + 1.4 * 0.1e-9 + 1.8 * 4.9e-9), rel=1e-9, abs=0)


def test_window_beyond_data_raises():
    t = np.linspace(0, 100e-9, 101)
    v, i = np.full(t.size, 1.8), np.full(t.size, 1e-3)
    for t1, t2 in ((-1e-9, 50e-9), (10e-9, 100.1e-9), (50e-9, 50e-9), (60e-9, 40e-9)):
        with pytest.raises(ValueError, match="window"):
            supply_energy(t, v, i, t1, t2)


def test_sign_swapped_or_zero_current_raises():
    t = np.linspace(0, 100e-9, 101)
    v = np.full(t.size, 1.8)
    with pytest.raises(ValueError, match="not positive"):
        energy_per_bit(t, v, np.full(t.size, -10e-3), 0, 100e-9, UI)
    with pytest.raises(ValueError, match="not positive"):
        supply_energy(t, v, np.zeros(t.size), 0, 100e-9)
    # a current that flows back into the board part of the time is allowed while the total is drawn
    i = np.where(t < 20e-9, -1e-3, 1e-3)
    assert supply_energy(t, v, i, 0, 100e-9) > 0
