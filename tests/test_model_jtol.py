"""The jitter tolerance's parts against known answers: the search, the slew limit, the eye whose neighbours
move with the jitter, the estimate against the amplitude, and the bench script's inputs."""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model import jtol  # noqa: E402
from model.stateye import LN10, StatEye  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# --- the search
def linear(threshold, slope=40.0):
    return lambda a: -12.0 + slope * (a - threshold)


@pytest.mark.parametrize("a0", [0.05, 0.37, 3.0])
@pytest.mark.parametrize("threshold", [0.37, 1.9])
def test_search_finds_a_known_threshold_from_either_side(a0, threshold):
    r = jtol.search(linear(threshold), a0, resolution=0.02)
    assert r["tolerance"] <= threshold < r["fail"]
    assert r["fail"] / r["tolerance"] <= 1.02 + 1e-12
    assert r["tolerance"] > threshold / 1.021          # a factor of 2 or a bracket's end would show
    assert r["monotonic"] and r["violations"] == []


def test_search_of_a_step_and_of_its_ends():
    step = lambda a: -40.0 if a <= 0.8 else -2.0        # noqa: E731
    r = jtol.search(step, 0.1, resolution=0.01)
    assert 0.8 / 1.011 < r["tolerance"] <= 0.8 < r["fail"]
    # everything passes up to a_max: no failing amplitude; nothing passes down to a_min: no tolerance
    r = jtol.search(lambda a: -20.0, 1.0, a_max=4.0)
    assert r["tolerance"] == 4.0 and r["fail"] is None
    r = jtol.search(lambda a: 0.0, 1.0, a_min=0.5)
    assert r["tolerance"] is None and r["fail"] == 0.5


def test_non_monotonic_estimates_are_listed_in_either_order():
    pts = [(0.1, -30.0), (0.2, -10.0), (0.3, -20.0)]          # a pass at 0.3 above a fail at 0.2
    for order in (pts, pts[::-1]):
        v = jtol.monotonic_violations(order)
        assert v == [(0.2, -10.0, 0.3, -20.0)]
    # below the floor every estimate counts the same: no violation there
    assert jtol.monotonic_violations([(0.1, -300.0), (0.2, -500.0)]) == []
    # an incomplete failing value is a lower bound: not compared with a fail below it
    assert jtol.monotonic_violations([(0.2, -3.0, True), (0.3, -5.0, False)]) == []
    assert jtol.monotonic_violations([(0.2, -3.0, True), (0.3, -5.0, True)]) == [(0.2, -3.0, 0.3, -5.0)]
    # the search reports the dip it met (0.3 gives -20, 0.335 gives -25) rather than hiding it
    dip = lambda a: -20.0 if a < 0.33 else -25.0 if a < 0.37 else -2.0  # noqa: E731
    r = jtol.search(dip, 0.3, resolution=0.02)
    assert not r["monotonic"] and (0.3, -20.0) == r["violations"][0][:2] and r["violations"][0][3] == -25.0
    assert 0.37 / 1.021 < r["tolerance"] < 0.37


def test_check_below_the_tolerance_shows_a_fail_the_bisection_missed():
    # passes up to 0.37 but for a failing band 0.33..0.36: the bisection from 0.365 never enters the band; the
    # check at 0.95 x the tolerance (0.351) does, and the search lists it as a pass above a fail
    band = lambda a: -2.0 if (0.33 < a < 0.36 or a > 0.37) else -20.0   # noqa: E731
    plain = jtol.search(band, 0.365)
    assert plain["monotonic"]
    r = jtol.search(band, 0.365, checks=(0.95,))
    assert 0.37 / 1.021 < r["tolerance"] <= 0.37
    assert not r["monotonic"]
    a1, v1, a2, v2 = r["violations"][0]
    assert 0.33 < a1 < 0.36 and v1 == -2.0 and v2 == -20.0 and a2 > a1
    with pytest.raises(ValueError):
        jtol.search(band, 0.365, checks=(1.5,))


@pytest.mark.parametrize("bad", [dict(a0=-1.0), dict(a0=float("nan")), dict(a0=1.0, factor=1.0),
                                 dict(a0=1.0, resolution=0.0), dict(a0=100.0), dict(a0=True)])
def test_search_rejects_garbled_inputs(bad):
    kw = dict(bad)
    a0 = kw.pop("a0")
    with pytest.raises(ValueError):
        jtol.search(linear(0.37), a0, **kw)


def test_search_rejects_a_garbled_estimate():
    with pytest.raises(ValueError):
        jtol.search(lambda a: float("nan"), 0.3)
    with pytest.raises(ValueError):
        jtol.search(lambda a: (-20.0, False), 0.3)     # a passing estimate must be complete


# --- the slew limit and its line
def test_slew_fraction_of_known_patterns():
    for m in ("qr", "hr", "fr"):
        assert jtol.slew_fraction(m, [0, 1]) == 1.0       # every bit a transition: a step every word
        assert jtol.slew_fraction(m, [1]) == 0.0          # no transitions: no step
    # runs of four: QR 4 transitions a word (steps), HR 2 (none), FR 1 a word, a step each fourth word
    runs = [0, 0, 0, 0, 1, 1, 1, 1]
    assert jtol.slew_fraction("qr", runs) == 1.0
    assert jtol.slew_fraction("hr", runs) == 0.0
    assert jtol.slew_fraction("fr", runs) == pytest.approx(0.25, abs=0.005)
    # PRBS7: 124 of 127 QR words have more than three transitions
    assert jtol.slew_fraction("qr") == pytest.approx(124 / 127)
    assert jtol.slew_ppm("qr") == pytest.approx(3906.25 * 124 / 127)
    with pytest.raises(ValueError):
        jtol.slew_fraction("qr", [0, 2])
    with pytest.raises(ValueError):
        jtol.slew_fraction("dr")


def test_expected_line():
    # (3906.25 - 1000) ppm / (pi 1 MHz 500 ps) = 1.8502 UI pp; HR's UI is twice as long: half as many UI
    assert jtol.expected_uipp(1e6, "qr", slew=3906.25) == pytest.approx(1.85018, abs=1e-4)
    assert jtol.expected_uipp(1e6, "hr", slew=3906.25) == pytest.approx(0.92509, abs=1e-4)
    assert jtol.expected_uipp(1e7, "qr", slew=3906.25) == pytest.approx(0.185018, abs=1e-5)   # -20 dB a decade
    assert jtol.expected_uipp(1e6, "qr", ppm=-1000.0, slew=3906.25) == pytest.approx(1.85018, abs=1e-4)
    for bad in (0.0, -1e6, float("nan"), "1e6"):
        with pytest.raises(ValueError):
            jtol.expected_uipp(bad, "qr")
    with pytest.raises(ValueError):
        jtol.expected_uipp(1e6, "fr", ppm=2000.0)      # the offset alone takes FR's whole slew


def test_margin_factor_known_answers():
    # a small excess e: the error built is S / (2 pi f) 4 sqrt(2) / 3 e^1.5; S = 2906.25 ppm at 1 MHz
    scale = 2906.25e-6 / (2 * math.pi * 1e6)
    for e in (0.01, 0.05):
        margin = scale * 4 * math.sqrt(2) / 3 * e ** 1.5
        assert jtol.margin_factor(1e6, "qr", margin, slew=3906.25) == pytest.approx(1 + e, abs=0.5 * e * e)
    # the exact relation at a larger excess: e = 1 (theta0 = 60 degrees) builds 2 (sqrt(3) - pi / 3) S / (2 pi f)
    margin = scale * 2 * (math.sqrt(3) - math.pi / 3)
    assert jtol.margin_factor(1e6, "qr", margin, slew=3906.25) == pytest.approx(2.0, abs=1e-6)
    # a wider margin, a larger factor; a lower frequency, a smaller one
    assert jtol.margin_factor(1e6, "qr", 2e-10) > jtol.margin_factor(1e6, "qr", 1e-10) > \
        jtol.margin_factor(1e5, "qr", 1e-10) > 1
    for bad in (0.0, -1e-12, float("nan")):
        with pytest.raises(ValueError):
            jtol.margin_factor(1e6, "qr", bad)


# --- the eye whose neighbours move
def eye_params():
    return model_synth.params(sampler_noise_v=0.01)


def crossing_left(eye, log_ber_v):
    """tau where ln BER_v rises through ln 0.25 on the eye's left side (the left crossing of the trapezoid)."""
    b = np.asarray(log_ber_v)
    i = int(np.argmin(np.abs(eye.tau - eye.tau_c)))
    while b[i] < np.log(0.25):
        i -= 1
    return eye.tau[i] + (np.log(0.25) - b[i]) * (eye.tau[i + 1] - eye.tau[i]) / (b[i + 1] - b[i])


def crossing_right(eye, log_ber_v):
    b = np.asarray(log_ber_v)
    i = int(np.argmin(np.abs(eye.tau - eye.tau_c)))
    while b[i] < np.log(0.25):
        i += 1
    return eye.tau[i - 1] + (np.log(0.25) - b[i - 1]) * (eye.tau[i] - eye.tau[i - 1]) / (b[i] - b[i - 1])


def test_jitter_eye_without_jitter_is_the_base_eye():
    p = eye_params()
    base = StatEye(p)
    je = jtol.JitterEye.of(base, 0.0, 50e6, 1.0, base.tau_c - 300e-12, base.tau_c + 300e-12)
    assert np.all(je.shift_s == 0)
    a = je.log_ber_voltage(0.0, 0.01)
    i0 = int(np.searchsorted(base.tau, je.tau[0] - 1e-16))
    b = base.log_ber_voltage(0.0, 0.01)[i0:i0 + len(je.tau)]
    keep = b > np.log(1e-250)
    assert keep.sum() > 50
    assert np.max(np.abs(a[keep] - b[keep])) / LN10 < 1e-3


def test_neighbours_move_the_crossings_by_half_their_shift():
    # the trapezoid (no ISI, 20 ps edges): bit 0's left crossing is where bit -1's falling edge meets bit 0's
    # rising one, at delay + (edge + d_-1) / 2; at phase 0, d_-1 = -A/2 UI sin(2 pi f UI) < 0 and d_+1 = -d_-1:
    # the eye opens by d/2 each side (a swapped sign would close it)
    p = eye_params()
    base = StatEye(p)
    a, f = 0.2, 20e6
    d = 0.5 * a * 500e-12 * math.sin(2 * math.pi * f * 500e-12)     # 3.13 ps
    je = jtol.JitterEye.of(base, a, f, 0.0)
    k = list(base.k)
    assert je.shift_s[k.index(-1)] == pytest.approx(-d, rel=1e-9)
    assert je.shift_s[k.index(1)] == pytest.approx(d, rel=1e-9)
    assert je.shift_s[k.index(0)] == 0.0
    bl, jl = base.log_ber_voltage(0.0, 0.1), je.log_ber_voltage(0.0, 0.1)    # smooth on the 2 ps grid
    assert crossing_left(je, jl) - crossing_left(base, bl) == pytest.approx(-d / 2, abs=0.3e-12)
    assert crossing_right(je, jl) - crossing_right(base, bl) == pytest.approx(d / 2, abs=0.3e-12)


def test_jitter_eye_rejects_garbled_inputs():
    base = StatEye(eye_params())
    for args in ((-0.1, 1e6, 0.0), (0.1, 0.0, 0.0), (0.1, float("nan"), 0.0), ("0.1", 1e6, 0.0)):
        with pytest.raises(ValueError):
            jtol.JitterEye.of(base, *args)
    with pytest.raises(ValueError):
        jtol.JitterEye.of(base, 0.1, 1e6, 0.0, 1.0, 2.0)     # a grid part with no points


# --- the estimate against the amplitude
@pytest.fixture(scope="module")
def synth_eye():
    return jtol.ModeEye(model_synth.params(sampler_noise_v=0.004, rj_rms_s=2e-12), "qr")


def test_large_jitter_at_a_high_frequency_is_worse_than_a_small_one(synth_eye):
    # 20 MHz: the slew line is 0.09 UI pp; 0.8 UI pp moves the bits +-200 ps, which the loop cannot follow
    runs = [(1000.0, 1, 0.0), (-1000.0, 1, 0.0)]
    small = jtol.estimate_point(synth_eye, 0.02, 20e6, runs, 1, settle_words=50, words=150)
    large = jtol.estimate_point(synth_eye, 0.8, 20e6, runs, 1, settle_words=50, words=150)
    assert small["complete"] and large["complete"]
    assert small["log10_ber"] < -12 < large["log10_ber"]
    assert large["log10_ber"] > small["log10_ber"] + 6
    # the worst run is picked whichever order the runs come in
    again = jtol.estimate_point(synth_eye, 0.8, 20e6, runs[::-1], 1, settle_words=50, words=150)
    assert again["log10_ber"] == pytest.approx(large["log10_ber"])
    assert again["worst_ppm"] == large["worst_ppm"]
    assert large["log10_ber"] == max(r["log10_ber"] for r in large["runs"])
    # the eye with moved neighbours agrees with the base eye at a small amplitude (the neighbours hardly move)
    nb = jtol.estimate_point(synth_eye, 0.02, 20e6, runs, 1, settle_words=50, words=150, neighbours=True, bins=4)
    assert nb["log10_ber"] < -12


def test_estimate_stops_at_a_failing_run_when_asked(synth_eye):
    runs = [(1000.0, 1, 0.0), (-1000.0, 1, 0.0)]
    r = jtol.estimate_point(synth_eye, 0.8, 20e6, runs, 1, settle_words=50, words=150, stop_above=-12.0)
    assert not r["complete"] and len(r["runs"]) == 1 and r["log10_ber"] > -12


def test_run_length():
    assert jtol.run_length_words(100e3) == 3750        # three periods of 10 us in 8 ns words
    assert jtol.run_length_words(50e6) == 400
    assert jtol.run_length_words(1e6, periods=3, min_words=100) == 375


# --- the bench script's inputs
def run_bench(*args):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "model" / "jtol.py"), *args],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def test_bench_rejects_missing_and_garbled_inputs(tmp_path):
    r = run_bench(str(tmp_path / "none.json"), "--short")
    assert r.returncode == 1 and "no such params file" in r.stderr
    bad = tmp_path / "bad.json"
    bad.write_text("{not json")
    r = run_bench(str(bad), "--short")
    assert r.returncode == 1 and "not JSON" in r.stderr
    params = ROOT / "tests" / "cases" / "model_params_tt.json"
    r = run_bench(str(params), "--out", str(tmp_path), "--modes", "dr")
    assert r.returncode == 1 and "mode" in r.stderr
    r = run_bench(str(params), "--out", str(tmp_path), "--freqs-mhz", "1,x")
    assert r.returncode == 1 and "freqs-mhz" in r.stderr
    r = run_bench(str(params), "--out", str(tmp_path), "--jobs", "0")
    assert r.returncode == 1 and "jobs" in r.stderr


def test_bench_reads_the_logic_latency(tmp_path):
    sys.path.insert(0, str(ROOT / "bench" / "model"))
    import importlib.util
    spec = importlib.util.spec_from_file_location("bench_jtol", ROOT / "bench" / "model" / "jtol.py")
    b = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(b)
    assert b.logic_latency() == 1
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "giquart_logic.sv").write_text("// latency_words = 1 and latency_words = 2\n")
    with pytest.raises(ValueError):
        b.logic_latency(tmp_path)
    # the runs: three seeds at three start phases from 1 MHz up, one below; both ppm each
    assert len(b.run_list(1e6)) == 6 and len(b.run_list(0.5e6)) == 2
    assert {r[0] for r in b.run_list(10e6)} == {1000.0, -1000.0}


def test_short_run_with_no_passing_amplitude_prints_no_figure_and_exits_2(monkeypatch, capsys, tmp_path):
    """A closed eye (the estimate above 1e-12 at every amplitude) is a result: no jtol_uipp_10mhz, exit 2;
    a passing search prints the figure and exits 0."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("jtol_bench", ROOT / "bench" / "model" / "jtol.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    monkeypatch.setattr(bench.mp, "load", lambda path: object())
    monkeypatch.setattr(bench, "mode_eye", lambda p, mode: None)
    closed = {"tolerance_ui_pp": None, "fail_ui_pp": 0.001, "points": [(0.43, -2.0, True), (0.001, -2.9, False)],
              "expected_ui_pp": 0.179, "monotonic": True, "bits_per_point": 38400}
    monkeypatch.setattr(bench, "search_task", lambda *a, **k: closed)
    assert bench.main([str(tmp_path / "p.json"), "--short", "--loop-latency-words", "1"]) == 2
    out = capsys.readouterr().out
    assert "jtol_uipp_10mhz =" not in out and "none" in out and "0.001" in out
    opened = dict(closed, tolerance_ui_pp=0.1993, fail_ui_pp=0.2021)
    monkeypatch.setattr(bench, "search_task", lambda *a, **k: opened)
    assert bench.main([str(tmp_path / "p.json"), "--short", "--loop-latency-words", "1"]) == 0
    assert "jtol_uipp_10mhz = 0.1993" in capsys.readouterr().out
