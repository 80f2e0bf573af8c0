"""The code that moves the edge clock onto the eye's crossings."""
import numpy as np
import pytest

from choose_codes import STEP, code_shift

UI = 500e-12


def crossings(centre, spread=20e-12, count=64):
    rng = np.random.default_rng(3)
    return centre + UI * rng.integers(0, 300, count) + rng.uniform(-spread, spread, count)


def edges(phase, count=20):
    return phase + 2e-9 * np.arange(count)


@pytest.mark.parametrize("late", [3, -5])
def test_shift_undoes_a_known_clock_error(late):
    # the clock sits `late` codes after the boundary: the code must move it back by as many
    shift, error = code_shift(edges(1.1e-9 + late * STEP), crossings(1.1e-9), UI)
    assert shift == -late
    assert error == pytest.approx(late * STEP, abs=6e-12)


def test_error_wraps_to_the_nearest_boundary():
    # a clock 0.55 UI after one boundary is 0.45 UI before the next, and 0.45 UI after it stays after
    shift, error = code_shift(edges(1.0e-9 + 0.55 * UI), crossings(1.0e-9), UI)
    assert error == pytest.approx(-0.45 * UI, abs=6e-12)
    assert shift == round(0.45 * UI / STEP)
    shift, error = code_shift(edges(1.0e-9 + 0.45 * UI), crossings(1.0e-9), UI)
    assert error == pytest.approx(0.45 * UI, abs=6e-12)
    assert shift == -round(0.45 * UI / STEP)


def test_too_little_to_go_on_fails():
    with pytest.raises(ValueError):
        code_shift([1e-9], crossings(0.0), UI)
    with pytest.raises(ValueError):
        code_shift(edges(0.0), [], UI)
