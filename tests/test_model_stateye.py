"""The statistical eye against known answers: no ISI, one cursor, Gaussian jitter, the tail, the margins."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model.stateye import (LN10, StatEye, gaussian_convolve_log, log_ber_positions, margins,  # noqa: E402
                           rebin, tail_distribution)

UI = 500e-12


def eye_width(eye, log10_ber, target=-12.0):
    open_ = eye.tau[log10_ber <= target]
    return open_.max() - open_.min() if open_.size else 0.0


def test_ideal_pulse_is_open_one_ui_with_no_isi():
    eye = StatEye(model_synth.params(), window=(-3, 1), tau_step=0.5e-12)
    lb = eye.log_ber(0.0, 1e-3, 0.0) / LN10
    # 20 ps edges of 0.6 V: |y| < 7 mV for 0.5 ps around each crossing
    assert eye_width(eye, lb) == pytest.approx(UI - 0.5e-12, abs=1e-12)
    assert eye.cross == pytest.approx(210e-12, abs=0.2e-12)   # the 0.1 ps pole adds its 0.1 ps


def test_one_cursor_gives_its_isi_distribution():
    # main cursor 0.3 V over one UI, then 0.1 V over the next: y = 0.3 a0 + 0.1 a_-1 at the centre
    t = np.arange(4001) * 1e-12
    pulse = 0.3 * ((t >= 200e-12) & (t < 700e-12)) + 0.1 * ((t >= 700e-12) & (t < 1200e-12))
    eye = StatEye(model_synth.params(pulse_in_v=pulse.tolist()), window=(-3, 1))
    sigma = 0.05
    lb = eye.log_ber_voltage(0.0, sigma)
    i = int(np.argmin(np.abs(eye.tau - 450e-12)))
    expect = 0.5 * (norm.sf(0.4 / sigma) + norm.sf(0.2 / sigma))
    assert np.exp(lb[i]) == pytest.approx(expect, rel=1e-3)
    # a trip point of +0.1 V moves the errors to the ones: 0.25 (Q(0.3/s) + Q(0.1/s) + Q(0.5/s) + Q(0.3/s))
    lb = eye.log_ber_voltage(0.1, sigma)
    expect = 0.25 * (norm.sf(0.1 / sigma) + 2 * norm.sf(0.3 / sigma) + norm.sf(0.5 / sigma))
    assert np.exp(lb[i]) == pytest.approx(expect, rel=1e-3)


def test_gaussian_jitter_gives_the_q_function_bathtub():
    sj = 5e-12
    eye = StatEye(model_synth.params(pulse_in_v=model_synth.trapezoid_pulse(edge=2e-12)), window=(-3, 1),
                  tau_step=0.5e-12)
    lb = eye.log_ber(0.0, 1e-3, sj) / LN10
    # BER(tau) = 0.5 Q(dl / sj) + 0.5 Q(dr / sj): a transition at each crossing half the time
    d = 250e-12 - 60e-12
    i = int(np.argmin(np.abs(eye.tau - (eye.tau_c - d))))
    dl = eye.tau[i] - eye.cross
    assert 10 ** lb[i] == pytest.approx(0.5 * norm.sf(dl / sj) + 0.5 * norm.sf((UI - dl) / sj), rel=0.05)
    width = UI - 2 * sj * norm.isf(2e-12)
    assert eye_width(eye, lb) == pytest.approx(width, abs=1.5e-12)


def test_tail_distribution_of_two_cursors():
    lv, pr = tail_distribution([0.01, -0.02], step=0.001)
    got = dict(zip(np.round(lv, 6), pr))
    assert got == pytest.approx({-0.03: 0.25, -0.01: 0.25, 0.01: 0.25, 0.03: 0.25})
    lv2, pr2 = rebin(*tail_distribution([0.001] * 20, step=0.001), 5)
    assert pr2.sum() == pytest.approx(1.0) and len(lv2) == 5 and np.sum(lv2 * pr2) == pytest.approx(0, abs=1e-12)


def test_gaussian_convolution_in_logs():
    dt = 1e-12
    f = np.zeros(201)
    f[100] = 1.0
    with np.errstate(divide="ignore"):
        g = np.exp(gaussian_convolve_log(np.log(f), dt, 5e-12))
    x = (np.arange(201) - 100) * dt
    assert g == pytest.approx(norm.pdf(x, scale=5e-12) * dt, rel=0.01, abs=1e-6)


def test_positions_average_and_margins_both_orders():
    tau = np.arange(0, 101) * 1e-12
    lb = np.log(np.full(101, 1e-20))
    lb[80:] = np.log(1e-6)
    # half the positions at 10 ps, half at 90 ps: mean of 1e-20 and 1e-6
    assert log_ber_positions(lb, tau, [10e-12, 90e-12]) / LN10 == pytest.approx(np.log10(0.5e-6), abs=1e-6)
    with pytest.raises(ValueError):
        log_ber_positions(lb, tau, [200e-12])
    d = np.arange(-50, 51) * 1e-12
    bath = np.where(d < -30e-12, -6.0, np.where(d > 10e-12, -6.0, -20.0))
    left, right = margins(d, bath)
    assert left == pytest.approx(30.5e-12, abs=0.6e-12) and right == pytest.approx(10.5e-12, abs=0.6e-12)
    left, right = margins(d, bath[::-1])
    assert left == pytest.approx(10.5e-12, abs=0.6e-12) and right == pytest.approx(30.5e-12, abs=0.6e-12)
    assert margins(d, np.full(len(d), -6.0)) == (0.0, 0.0)
    with pytest.raises(ValueError):
        margins(d, np.full(len(d), -20.0))


def test_jitter_gaussian_is_uncut_unless_asked():
    # f = 1 before 0, 1e-300 after: the convolution is Q(tau / sigma); at 10 sigma ln Q = -53.23. Cut at
    # 8 sigma, as the model once had it, the tail beyond 8 sigma is lost and the value falls to f's floor.
    dt, sigma = 0.1e-12, 2e-12
    tau = (np.arange(1001) - 500) * dt
    log_f = np.where(tau < 0, 0.0, np.log(1e-300))
    g = gaussian_convolve_log(log_f, dt, sigma)
    i = 500 + 200                             # tau = 20 ps = 10 sigma
    assert g[i] == pytest.approx(norm.logsf(10.0), rel=0.02)
    assert g[500 + 60] == pytest.approx(norm.logsf(3.0), rel=0.05)
    cut = gaussian_convolve_log(log_f, dt, sigma, cut=8)
    assert cut[i] < np.log(1e-290)
