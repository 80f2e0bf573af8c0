"""The lower data-rate modes in the model's estimates: params.for_mode's pulse, the eye at a longer UI, the
lower modes' runs and figures (bench/model/estimate.py --modes), and the check of the channel's Network."""
import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_estimate_m", ROOT / "bench" / "model" / "estimate.py")
est = importlib.util.module_from_spec(spec)
spec.loader.exec_module(est)
from model import params as mp  # noqa: E402
from model.stateye import StatEye  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def step_params(tau=150e-12):
    """The case params with the pads' pulse of a known step s(t) = 0.7 (1 - exp(-t / tau)) (t >= 0)."""
    p = mp.load(PARAMS)
    t = np.arange(len(p.pulse_in_v)) * p.pulse_dt_s
    s = lambda x: np.where(x >= 0, 0.7 * (1 - np.exp(-np.maximum(x, 0) / tau)), 0.0)  # noqa: E731
    pulse = 0.5 * (s(t) - s(t - p.ui_s))
    return dataclasses.replace(p, pulse_in_v=pulse.tolist()), s, t


@pytest.mark.parametrize("mode,n", [("hr", 2), ("fr", 4)])
def test_for_mode_pulse_is_the_longer_bit_of_the_same_step(mode, n):
    p, s, t = step_params()
    q = mp.for_mode(p, mode)
    assert q.ui_s == pytest.approx(n * 500e-12, abs=1e-18)
    assert np.allclose(q.pulse_in_v, 0.5 * (s(t) - s(t - n * 500e-12)), atol=1e-9)
    # its area is n times QR's, its peak near the step's half-swing (0.35 V) for the longer bit
    assert np.sum(q.pulse_in_v) == pytest.approx(n * np.sum(p.pulse_in_v), rel=1e-9)
    assert max(q.pulse_in_v) > max(p.pulse_in_v)
    assert mp.for_mode(p, "qr") is p
    with pytest.raises(mp.ParamsError):
        mp.for_mode(q, "hr")          # a mode's params are not the quarter rate's


def test_eye_at_a_longer_ui_is_wider_in_ps():
    p = mp.load(PARAMS)
    widths = {}
    for mode, win in (("qr", (-6, 1)), ("hr", (-4, 1)), ("fr", (-3, 1))):
        q = mp.for_mode(p, mode)
        eye = StatEye(q, window=win, tau_step=4e-12)
        sigma = float(np.hypot(q.fe_noise_v, q.sampler_noise_v))
        lb = eye.log_ber(q.offsets_v[7], sigma, q.rj_rms_s)
        a, b = est.opening(lb / est.LN10, eye.tau, eye.tau_c)
        widths[mode] = b - a
    # each about twice the last in ps (an unchanged UI would leave them equal; a halved one, half)
    assert 1.9 < widths["hr"] / widths["qr"] < 2.4
    assert 1.9 < widths["fr"] / widths["hr"] < 2.3


def test_worst_of_both_orders():
    a = {"log10_ber": -40.0, "margin_s": 300e-12}
    b = {"log10_ber": -20.0, "margin_s": 320e-12}
    for runs in ([a, b], [b, a]):
        worst, m = est.worst_of(runs)
        assert worst is b and m == 300e-12
    c = {"log10_ber": -20.0, "margin_s": 280e-12}
    assert est.worst_of([a, c])[1] == 280e-12 and est.worst_of([c, a])[0] is c
    with pytest.raises(ValueError):
        est.worst_of([])


def test_parse_modes_and_eye_refuse_bad_input():
    assert est.parse_modes("hr,fr") == ["hr", "fr"] and est.parse_modes("fr,hr") == ["hr", "fr"]
    assert est.parse_modes("fr") == ["fr"]
    for bad in ("", "qr", "hr,hr", "xr", "hr;fr"):
        with pytest.raises(ValueError):
            est.parse_modes(bad)
    assert est.parse_eye(["hr:-6:1:2"]) == {"hr": {"window": (-6, 1), "tau_step": 2e-12}}
    for bad in (["hr:-6:1"], ["qr:-6:1:2"], ["hr:1:2:2"], ["hr:-6:1:50"], ["hr:-6:1:2", "hr:-5:1:2"]):
        with pytest.raises(ValueError):
            est.parse_eye(bad)


def test_lower_modes_run_with_their_own_samplers_and_units(capsys):
    p = mp.load(PARAMS)
    mode_params = {m: mp.for_mode(p, m) for m in ("hr", "fr")}
    out = est.estimate_modes(mode_params, 1, words=200, eye_kw={"hr": {"window": (-4, 1), "tau_step": 4e-12},
                                                                 "fr": {"window": (-2, 1), "tau_step": 4e-12}})
    assert [s["sampler"] for s in out["runs"][0]["samplers"]] == ["D1", "D3"]        # HR: ROT3's data samplers
    assert [s["sampler"] for s in out["runs"][2]["samplers"]] == ["D3"]              # FR: ROT3 CKB
    for mode, ui in (("hr", 1e-9), ("fr", 2e-9)):
        m = out["modes"][mode]
        assert m["margin_ui"] == pytest.approx(m["margin_s"] / ui)
        assert 0.1 < m["margin_ui"] < 0.6
        runs = [r for r in out["runs"] if r["mode"] == mode]
        assert m["margin_s"] == min(r["margin_s"] for r in runs)
        for r in runs:   # the loop follows the data's drift: 0.256 codes a word at 1000 ppm
            assert r["drift_codes_per_word"] == pytest.approx(r["drift_expected_codes_per_word"], abs=0.02)
    est.report_modes(out)
    text = capsys.readouterr().out
    assert "\nlog10_ber_hr = -30\n" in "\n" + text and "\nlog10_ber_fr = -30\n" in text
    assert "hr_p1000_bits = 1600\n" in text and "fr_m1000_bits = 800\n" in text
    assert "fr_p1000_d3_left_ps = " in text and "hr_m1000_d1_right_ps = " in text
    with pytest.raises(ValueError, match="parameters"):
        est.estimate_modes({"hr": p}, 1, words=200)      # QR's params given as HR's


def test_channel_check_agrees_with_itself_and_catches_a_two_percent_cursor():
    p = mp.load(PARAMS)
    kw = {"window": (-4, 1), "tau_step": 4e-12}
    fig, why = est.channel_check(p, p, kw)
    assert why == [] and fig["main_diff_pct"] == 0 and fig["opening_worst_diff_pct"] == 0
    for scale in (1.02, 0.98):
        q = dataclasses.replace(p, pulse_in_v=[scale * v for v in p.pulse_in_v])
        fig, why = est.channel_check(p, q, kw)
        assert any("main" in w for w in why)
        assert fig["main_diff_pct"] == pytest.approx(100 * (scale - 1), abs=1e-6)
    # a pulse 12 ps late: the peak's time
    shift = 6
    q = dataclasses.replace(p, pulse_in_v=[0.0] * shift + list(p.pulse_in_v[:-shift]))
    fig, why = est.channel_check(p, q, kw)
    assert fig["peak_time_diff_ps"] == pytest.approx(12.0, abs=0.01) and any("time" in w for w in why)
    # the bar (6 ps): 8 ps late or early fails, 4 ps either way passes on the peak's time
    for shift, fails in ((4, True), (-4, True), (2, False), (-2, False)):
        if shift > 0:
            q = dataclasses.replace(p, pulse_in_v=[0.0] * shift + list(p.pulse_in_v[:-shift]))
        else:
            q = dataclasses.replace(p, pulse_in_v=list(p.pulse_in_v[-shift:]) + [0.0] * -shift)
        fig, why = est.channel_check(p, q, kw)
        assert fig["peak_time_diff_ps"] == pytest.approx(2 * shift, abs=0.01), shift
        assert any("peak's time" in w for w in why) == fails, (shift, why)
