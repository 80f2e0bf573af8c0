"""bench/model/estimate.py's own measurements: the eye's 1e-12 opening and its centre, the printed floor,
the firmware's offsets, and which loop gives which printed figure."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_estimate", ROOT / "bench" / "model" / "estimate.py")
est = importlib.util.module_from_spec(spec)
spec.loader.exec_module(est)


def v_curve(tau, left, right):
    """log10 BER: 0 outside [left, right], falling linearly to -20 at their middle (a known opening at -12)."""
    mid, half = 0.5 * (left + right), 0.5 * (right - left)
    return np.minimum(0.0, -20.0 * (1.0 - np.abs(tau - mid) / half))


def test_opening_known_answer_and_asymmetric_in_both_orders():
    tau = np.arange(0, 1001) * 1e-12
    b = v_curve(tau, 200e-12, 700e-12)           # -12 reached 0.6 of the half-width in: 350 .. 550 ps
    left, right = est.opening(b, tau, 450e-12)
    assert left == pytest.approx(350e-12, abs=1e-15) and right == pytest.approx(550e-12, abs=1e-15)
    # an asymmetric eye: the centre of the opening is not the point it was asked about
    b2 = np.maximum(v_curve(tau, 200e-12, 700e-12), v_curve(tau, 300e-12, 900e-12))
    for near in (500e-12, 540e-12):
        left, right = est.opening(b2, tau, near)
        assert left == pytest.approx(480e-12, abs=1e-15)   # the second curve's: 600 - 0.4 x 300
        assert right == pytest.approx(550e-12, abs=1e-15)  # the first's: 450 + 0.4 x 250
    # mirrored
    left, right = est.opening(b2[::-1], tau, 1000e-12 - 500e-12)
    assert left == pytest.approx(450e-12, abs=1e-15) and right == pytest.approx(520e-12, abs=1e-15)


def test_opening_fails_closed_or_off_the_grid():
    tau = np.arange(0, 1001) * 1e-12
    with pytest.raises(ValueError, match="closed"):
        est.opening(np.zeros(1001), tau, 500e-12)
    with pytest.raises(ValueError, match="end of its grid"):
        est.opening(np.full(1001, -20.0), tau, 500e-12)


def test_printed_rates_are_floored():
    assert est.floored(-212.7) == -30.0 and est.floored(-13840.0) == -30.0
    assert est.floored(-12.5) == -12.5 and est.floored(-2.74) == -2.74


def test_firmware_offsets_are_parsed_or_refused():
    assert est.parse_offsets(None) is None and est.parse_offsets([]) is None
    assert est.parse_offsets(["p1000:-1", "m1000:2"]) == {1000.0: -1, -1000.0: 2}
    assert est.parse_offsets(["m1000:2", "p1000:-1"]) == {1000.0: -1, -1000.0: 2}
    for bad in (["p1000:-1"], ["p1000:-1", "p1000:0"], ["p1000:x", "m1000:0"], ["p2000:0", "m1000:0"],
                ["p1000:-40", "m1000:0"], ["1000:-1", "-1000:0"], ["p1000", "m1000:0"]):
        with pytest.raises(ValueError):
            est.parse_offsets(bad)


def fake_out(loops):
    run = {"loop": "spec", "ppm": 1000.0, "offset": 0, "record": {"words": 10, "steps_up": 1, "steps_down": 2,
                                                                    "engaged_words": 0, "blocked_steps": 0},
           "log10_ber": -200.0, "margin_s": 60e-12, "code_span": 5, "drift_codes_per_word": -0.25,
           "drift_expected_codes_per_word": -0.2557, "dither_rms_codes": 1.5, "dither_pp_codes": 7.0,
           "samplers": [{"sampler": "D0", "log10_ber": -200.0, "left_s": 60e-12, "right_s": 70e-12,
                         "tau_mean_s": 580e-12, "tau_min_s": 450e-12, "tau_max_s": 720e-12}]}
    out = {"loops": loops, "sigma_v": 1e-3, "rj_rms_s": 2e-12, "eye_centre_s": 584e-12, "tau_c_s": 606e-12,
           "openings_s": {"D0": (364e-12, 804e-12)}, "edge_code": 9.0, "reference_code": 9,
           "e0_clock_after_crossing_code0_s": 190e-12, "runs": [run], "fw_offsets": None}
    return out


def test_report_names_which_loop_gives_which_row(capsys):
    spec_only = {"spec": {"log10_ber": -212.0, "margin_s": 57e-12, "margin_ui": 0.114}}
    est.report(fake_out(spec_only))
    text = capsys.readouterr().out
    assert "log10_ber = -30\n" in text and "margin_ui_spec = 0.114\n" in text
    assert "\nmargin_ui = " not in text                  # no firmware offset: no stretch figure
    both = dict(spec_only, holdoff={"log10_ber": -977.0, "margin_s": 150e-12, "margin_ui": 0.3})
    out = fake_out(both)
    out["fw_offsets"] = {"p1000": -1, "m1000": 1}
    est.report(out)
    text = capsys.readouterr().out
    assert "\nmargin_ui = 0.3\n" in text and "margin_ui_spec = 0.114\n" in text
    assert "margin_offset_p1000 = -1\n" in text and "margin_offset_m1000 = 1\n" in text
    assert "eye_centre_ps = 584\n" in text and "eye_crossing_centre_ps = 606\n" in text
    assert "eye_opening_1e12_d0_ps = 440\n" in text
    # a rate above the floor is printed as it is
    out["loops"]["spec"]["log10_ber"] = -2.74
    est.report(out)
    assert "log10_ber = -2.74\n" in capsys.readouterr().out


def long_run(mode, ppm, slips, edge_codes, released, log10_ber, spread_s):
    rec = {"words": 40000, "settle_words": 600, "slips": slips, "edge_max_codes": edge_codes,
           "edge_error_min_s": -edge_codes * 31.25e-12, "edge_error_max_s": 10e-12, "released_words": released,
           "engaged_words": 40000 - released, "blocked_steps": 9}
    return {"mode": mode, "ppm": ppm, "offset": 0, "record": rec, "log10_ber": log10_ber, "margin_s": 150e-12,
            "spread_s": spread_s, "from_centre_s": 110e-12, "dither_pp_codes": 3.0, "drift_codes_per_word": -0.256,
            "drift_expected_codes_per_word": -0.2557, "cpu_s": 40.0}


def test_long_report_takes_the_worst_run_in_both_orders_and_sums_slips(capsys):
    modes_ = {"qr": {"ui_s": 500e-12, "eye_centre_s": 600e-12, "sigma_v": 1.2e-3, "rj_rms_s": 2e-12},
              "hr": {"ui_s": 1e-9, "eye_centre_s": 1.1e-9, "sigma_v": 1.2e-3, "rj_rms_s": 2e-12}}
    a = long_run("qr", 1000.0, 0, 2.5, 0, -200.0, 100e-12)      # QR: spread 0.2 UI, edge 2.5 codes
    b = long_run("hr", -1000.0, 3, 6.0, 12, -14.5, 150e-12)     # HR: spread 0.15 UI, edge 6 codes, a worse rate
    for runs in ([a, b], [b, a]):
        est.long_report({"runs": runs, "modes": modes_, "words": 40000, "settle_words": 600})
        text = capsys.readouterr().out
        assert "long_slips = 3\n" in text and "long_released_words = 12\n" in text
        assert "long_edge_max_codes = 6\n" in text and "long_edge_within_limit = 1\n" in text
        assert "long_log10_ber = -14.5\n" in text and "long_spread_ui = 0.2\n" in text
        assert "long_qr_p1000_log10_ber = -30\n" in text            # floored as the other rates
        assert "long_hr_m1000_edge_early_ps = 187.5\n" in text and "long_hr_m1000_spread_ui = 0.15\n" in text
    c = long_run("qr", 1000.0, 0, 8.5, 0, -200.0, 100e-12)       # over 8 codes: said so
    est.long_report({"runs": [a, c], "modes": modes_, "words": 40000, "settle_words": 600})
    assert "long_edge_within_limit = 0\n" in capsys.readouterr().out
    with pytest.raises(ValueError):
        est.long_report({"runs": [], "modes": modes_, "words": 40000, "settle_words": 600})


def test_long_refuses_other_options_and_a_missing_file(tmp_path, capsys):
    case = str(ROOT / "tests" / "cases" / "model_params_tt.json")
    assert est.main([case, "--loop-latency-words", "1", "--long", "--modes", "hr"]) == 1
    assert est.main([str(tmp_path / "none.json"), "--loop-latency-words", "1", "--long"]) == 1
    bad = tmp_path / "bad.json"
    bad.write_text("{garbled")
    assert est.main([str(bad), "--loop-latency-words", "1", "--long"]) == 1
    assert "estimate:" in capsys.readouterr().err
