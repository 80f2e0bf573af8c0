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


def test_two_figure_grid_known_answers():
    assert jtol.sig2(0.3449) == 0.34 and jtol.sig2(0.346) == 0.35 and jtol.sig2(18.4) == 18.0
    assert jtol.sig2(9.96) == 10.0 and jtol.sig2(0.0995) == 0.1 and jtol.sig2(0.00123) == 0.0012
    # neighbours on the grid: 0.99 then 1.0 then 1.1; 9.9 then 10 then 11
    i = jtol.sig2_index(1.0)
    assert [jtol.sig2_value(j) for j in (i - 1, i, i + 1)] == [0.99, 1.0, 1.1]
    i = jtol.sig2_index(10.0)
    assert [jtol.sig2_value(j) for j in (i - 1, i, i + 1)] == [9.9, 10.0, 11.0]
    for v in (0.001, 0.034, 0.34, 3.4, 34.0, 0.99, 1.0):
        assert jtol.sig2_value(jtol.sig2_index(v)) == v
    assert jtol.sig2_text(0.34) == "0.34" and jtol.sig2_text(1.0) == "1.0" and jtol.sig2_text(18.4) == "18"
    assert jtol.bracket_text(0.34, 0.35) == "0.34 / 0.35" and jtol.bracket_text(None, 0.001) == "- / 0.0010"
    for bad in (0.0, -1.0, float("nan"), float("inf"), "0.3", True):
        with pytest.raises(ValueError):
            jtol.sig2_index(bad)
    with pytest.raises(ValueError):
        jtol.sig2_value(1.5)


@pytest.mark.parametrize("start", [0.4, 1.0, 2.5])
@pytest.mark.parametrize("threshold", [0.372, 1.93, 18.4])
def test_search_brackets_a_known_threshold_from_either_side(start, threshold):
    r = jtol.search(linear(threshold), start * threshold)
    # the bracket: adjacent two-figure values, pass below the threshold, fail above, ordered
    assert r["stop"] == "adjacent"
    assert r["pass_ui_pp"] <= threshold < r["fail_ui_pp"]
    assert jtol.sig2_index(r["fail_ui_pp"]) - jtol.sig2_index(r["pass_ui_pp"]) == 1
    below = jtol.sig2_index(threshold)
    below -= jtol.sig2_value(below) > threshold
    assert r["pass_ui_pp"] == jtol.sig2_value(below)        # the largest two-figure value at or below it
    assert not r["inverted"] and r["conservative_ui_pp"] == r["pass_ui_pp"]
    assert r["monotonic"] and r["violations"] == []
    assert all(p[0] == jtol.sig2(p[0]) for p in r["points"])      # every amplitude tried has two figures
    assert len(r["points"]) <= r["max_points"]


def test_search_known_brackets():
    assert jtol.bracket_text(*(jtol.search(linear(0.372), 0.3)[k] for k in ("pass_ui_pp", "fail_ui_pp"))) \
        == "0.37 / 0.38"
    r = jtol.search(linear(18.4), 30.0)
    assert (r["pass_ui_pp"], r["fail_ui_pp"]) == (18.0, 19.0)


def test_search_stops_by_count():
    # from far above, three amplitudes do not reach the bracket's adjacent ends: stop 'count' with three points
    r = jtol.search(linear(0.372), 40.0, max_points=3)
    assert r["stop"] == "count" and len(r["points"]) == 3 and r["pass_ui_pp"] is None
    assert r["fail_ui_pp"] == min(p[0] for p in r["points"])
    r = jtol.search(linear(0.372), 0.3, factor=2.0, max_points=3)
    assert r["stop"] == "count" and len(r["points"]) == 3
    assert r["pass_ui_pp"] < 0.372 < r["fail_ui_pp"]
    assert jtol.sig2_index(r["fail_ui_pp"]) - jtol.sig2_index(r["pass_ui_pp"]) > 1


def test_search_of_its_ends():
    # everything passes up to a_max: no failing amplitude; nothing passes down to a_min: no passing one
    r = jtol.search(lambda a: -20.0, 1.0, a_max=4.0)
    assert r["pass_ui_pp"] == 4.0 and r["fail_ui_pp"] is None and r["stop"] == "a_max"
    r = jtol.search(lambda a: 0.0, 1.0, a_min=0.5)
    assert r["pass_ui_pp"] is None and r["fail_ui_pp"] == 0.5 and r["stop"] == "a_min"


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
    # the search reports the dip it met (0.30 gives -20, 0.34 gives -25) rather than hiding it
    dip = lambda a: -20.0 if a < 0.33 else -25.0 if a < 0.37 else -2.0  # noqa: E731
    r = jtol.search(dip, 0.3)
    assert not r["monotonic"] and (0.3, -20.0) == r["violations"][0][:2] and r["violations"][0][3] == -25.0
    assert (r["pass_ui_pp"], r["fail_ui_pp"]) == (0.36, 0.37)


def test_check_below_the_passing_end_shows_an_inverted_bracket():
    # passes up to 0.37 but for a failing band 0.33..0.355: the bisection from 0.36 never enters the band; the
    # check at 0.95 x the passing end (0.3515 -> 0.35) does: the bracket is inverted, the fail listed
    band = lambda a: -2.0 if (0.33 < a < 0.355 or a > 0.37) else -20.0   # noqa: E731
    plain = jtol.search(band, 0.36)
    assert plain["monotonic"] and not plain["inverted"] and (plain["pass_ui_pp"], plain["fail_ui_pp"]) == (0.37, 0.38)
    r = jtol.search(band, 0.36, checks=(0.95,))
    assert (r["pass_ui_pp"], r["fail_ui_pp"]) == (0.37, 0.35)     # the largest pass, the smallest fail tried
    assert r["inverted"] and not r["monotonic"]
    assert r["conservative_ui_pp"] is None        # no pass tried below the fail at 0.35
    a1, v1, a2, v2 = r["violations"][0]
    assert a1 == 0.35 and v1 == -2.0 and v2 == -20.0 and a2 > a1
    for bad in (1.5, 0.0, True):
        with pytest.raises(ValueError):
            jtol.search(band, 0.36, checks=(bad,))


@pytest.mark.parametrize("bad", [dict(a0=-1.0), dict(a0=float("nan")), dict(a0=1.0, factor=1.0),
                                 dict(a0=1.0, max_points=1), dict(a0=1.0, max_points=2.5), dict(a0=100.0),
                                 dict(a0=True), dict(a0=1.0, a_min=0.51, a_max=0.509)])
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
    # runs of four: QR 4 transitions a word (more than three: steps); HR 2 and FR 1, a majority each word
    runs = [0, 0, 0, 0, 1, 1, 1, 1]
    assert jtol.slew_fraction("qr", runs) == 1.0
    assert jtol.slew_fraction("hr", runs) == 1.0
    assert jtol.slew_fraction("fr", runs) == 1.0
    # runs of sixteen: one transition in every QR word (no step), in every second HR word, every fourth FR word
    runs = [0] * 16 + [1] * 16
    assert jtol.slew_fraction("qr", runs) == 0.0
    assert jtol.slew_fraction("hr", runs) == pytest.approx(0.5, abs=0.005)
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
        jtol.expected_uipp(1e6, "fr", ppm=4000.0)      # the offset alone takes FR's whole slew (3,691 ppm)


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


def load_bench(name="jtol_bench"):
    import importlib.util
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / "model" / "jtol.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_short_run_with_no_passing_amplitude_prints_no_figure_and_exits_2(monkeypatch, capsys, tmp_path):
    """A closed eye (the estimate above 1e-12 at every amplitude) is a result: no jtol_uipp_10mhz, exit 2;
    a passing search prints the figure and exits 0; the tracking mode's figure is jtol_uipp_10mhz, the
    specification's loop's jtol_uipp_10mhz_spec."""
    bench = load_bench()
    monkeypatch.setattr(bench.mp, "load", lambda path: object())
    monkeypatch.setattr(bench, "mode_eye", lambda p, mode: None)
    closed = {"pass_ui_pp": None, "fail_ui_pp": 0.001, "points": [(0.43, -2.0, True), (0.001, -2.9, False)],
              "monotonic": True, "inverted": False, "stop": "a_min", "engaged_fraction_at_pass": None}
    loops_seen = []

    def fake(res):
        def task(me, f, nb, runs, latency, loop, full):
            loops_seen.append(loop)
            return res(loop)
        return task

    monkeypatch.setattr(bench, "search_task", fake(lambda loop: closed))
    assert bench.main([str(tmp_path / "p.json"), "--short", "--loop-latency-words", "1"]) == 2
    out = capsys.readouterr().out
    assert "jtol_uipp_10mhz =" not in out and "none" in out and "0.001" in out
    assert loops_seen == ["ship"]          # the model bench's figure is the loop that ships
    opened = {"ship": dict(closed, pass_ui_pp=0.34, fail_ui_pp=0.35, stop="adjacent", engaged_fraction_at_pass=1.0),
              "spec": dict(closed, pass_ui_pp=0.21, fail_ui_pp=0.22, stop="adjacent")}
    monkeypatch.setattr(bench, "search_task", fake(lambda loop: opened[loop]))
    loops_seen.clear()
    assert bench.main([str(tmp_path / "p.json"), "--short", "--loops", "ship,spec", "--loop-latency-words", "1"]) == 0
    out = capsys.readouterr().out
    assert loops_seen == ["ship", "spec"]
    assert "jtol_uipp_10mhz = 0.34" in out and "jtol_fail_uipp_10mhz = 0.35" in out
    assert "jtol_uipp_10mhz_spec = 0.21" in out and "jtol_fail_uipp_10mhz_spec = 0.22" in out
    # one loop closed, the other open: the open one's figure, exit 2
    monkeypatch.setattr(bench, "search_task", fake(lambda loop: closed if loop == "spec" else opened[loop]))
    assert bench.main([str(tmp_path / "p.json"), "--short", "--loops", "ship,spec", "--loop-latency-words", "1"]) == 2
    out = capsys.readouterr().out
    assert "jtol_uipp_10mhz = 0.34" in out and "jtol_uipp_10mhz_spec =" not in out


def test_bench_runs_and_run_lengths():
    b = load_bench("jtol_bench_runs")
    # ten jitter periods a run from 1 MHz up, three below, at least 400 words; 8 ns words
    assert b.run_words(1e6) == 1250 and b.run_words(2e6) == 625 and b.run_words(10e6) == 400
    assert b.run_words(0.5e6) == 750 and b.run_words(0.1e6) == 3750 and b.run_words(0.05e6) == 7500
    assert b.SETTLE_WORDS == 600
    # seeds 1 and 2 at start phases 0 and pi, both ppm: the same four runs at every frequency
    assert b.run_list(0.1e6) == b.run_list(10e6) == [(1000.0, 1, 0.0), (-1000.0, 1, 0.0), (1000.0, 2, math.pi),
                                                      (-1000.0, 2, math.pi)]
    assert b.LOOPS == {"ship": True, "spec": False}
    # the starts: both loops 0.25 UI above the specification's slew line (the released tracking mode slews as
    # it), at most the lane's largest amplitude; QR at 0.1 MHz 17.9 + 0.25 UI pp, HR's line a quarter of QR's
    for f, m in ((0.1e6, "qr"), (1e6, "hr"), (10e6, "fr")):
        spec, ship = b.start_ui_pp(f, m, "spec"), b.start_ui_pp(f, m, "ship")
        assert spec == ship == pytest.approx(jtol.expected_uipp(f, m) + 0.25)
    assert b.start_ui_pp(0.1e6, "qr", "ship") == pytest.approx(2814e-6 / (math.pi * 0.1e6 * 500e-12) + 0.25,
                                                               rel=2e-3)
    assert b.start_ui_pp(1e6, "hr", "ship") == pytest.approx(2906e-6 / (math.pi * 1e6 * 1e-9) + 0.25, rel=2e-3)
    # where the line lies above the lane's largest amplitude the start is that amplitude
    assert b.start_ui_pp(2e3, "qr", "ship") == b.a_max(2e3, "qr") == 50.0
    with pytest.raises(ValueError):
        b.start_ui_pp(1e6, "qr", "holdoff")


def test_bench_search_task_takes_the_loop_and_common_runs(synth_eye):
    b = load_bench("jtol_bench_task")
    fake = Untracked(1000)
    for loop, holdoff in (("ship", True), ("spec", False)):
        fake.calls.clear()
        r = b.search_task(synth_eye, 1e6, False, b.run_list(), 1, loop, tracker=fake)
        assert r["loop"] == loop and r["holdoff"] is holdoff and r["stop"] == "adjacent"
        assert r["pass_ui_pp"] < r["fail_ui_pp"] and r["bracket"] == jtol.bracket_text(r["pass_ui_pp"],
                                                                                      r["fail_ui_pp"])
        assert r["words"] == 1250 and r["settle_words"] == 600 and r["periods_per_run"] == pytest.approx(10.0)
        assert all(c["holdoff"] is holdoff and c["words"] == 1250 and c["settle_words"] == 600 for c in fake.calls)
        by_a = {}
        for c in fake.calls:
            by_a.setdefault(c["amplitude"], set()).add((c["ppm"], c["seed"], c["start_phase"]))
        assert len(by_a) >= 3
        full = set(b.run_list())
        # every amplitude takes runs out of the same four (a failing point stops at its first failing run)
        assert all(s <= full for s in by_a.values())
        assert any(s == full for s in by_a.values())


def test_bench_rejects_garbled_loops(tmp_path):
    params = ROOT / "tests" / "cases" / "model_params_tt.json"
    for bad in ("holdoff", "ship,ship", ","):
        r = run_bench(str(params), "--out", str(tmp_path), "--loops", bad)
        assert r.returncode == 1 and "loop" in r.stderr


# --- both loops, common random numbers, and a loop that cannot track
class Untracked:
    """track()'s stand-in for a loop that cannot track: the sampling instants hold still, so each position
    against its jittered bit is tau_c - J(psi), J = A/2 UI sin(psi), over an even spread of phases psi; every
    call is recorded (its ppm, seed, start phase, amplitude, words, settling and loop)."""

    def __init__(self, n=4000):
        self.calls = []
        self.psi = (np.arange(n) + 0.5) * 2 * np.pi / n

    def __call__(self, params, ppm, latency, words, tau_c, settle_words=200, seed=1, mode="qr", holdoff=False,
                 lane_kwargs=None, **kw):
        a, f, ph = lane_kwargs["sj"]
        self.calls.append({"ppm": ppm, "seed": seed, "start_phase": ph, "amplitude": a, "freq": f, "words": words,
                           "settle_words": settle_words, "holdoff": holdoff, "latency": latency})
        from model import modes
        n_data = len(modes.DATA_SAMPLERS[mode])
        tau = tau_c - 0.5 * a * params.ui_s * np.sin(self.psi)
        rec = {"sj_phase_rad": np.tile(self.psi, (n_data, 1)), "steps_up": 0, "steps_down": 0, "words": words,
               "settle_words": settle_words, "engaged_words": 0, "blocked_steps": 0}
        return np.tile(tau, (n_data, 1)), rec


def eye_margin_s(me, target=-12.0):
    """The eye's own margin: the smaller distance from tau_c to where the lane's estimate at one fixed position
    (every data sampler there) reaches the target."""
    tau = me.eye.tau
    c = int(np.argmin(np.abs(tau - me.eye.tau_c)))

    def bad(i):
        return me.lane_log10(me.plain([np.array([tau[i]])] * len(me.data))) > target

    right = next(i for i in range(c, len(tau)) if bad(i))
    left = next(i for i in range(c, -1, -1) if bad(i))
    return min(tau[right] - me.eye.tau_c, me.eye.tau_c - tau[left])


def test_a_loop_that_cannot_track_gives_the_eyes_own_margin(synth_eye):
    # positions tau_c -+ A/2 UI: the estimate passes while A/2 UI stays inside the eye's margin m, so the bracket
    # holds 2 m / UI (a little above it: the positions dwell near the jitter's peaks but not all there)
    fake = Untracked()
    m = eye_margin_s(synth_eye)
    assert 150e-12 < m < 250e-12
    expect = 2 * m / 500e-12
    runs = [(1000.0, 1, 0.0), (-1000.0, 2, math.pi)]

    def fn(a):
        est = jtol.estimate_point(synth_eye, a, 5e6, runs, 1, settle_words=600, words=400, tracker=fake)
        return est["log10_ber"], est["complete"]

    r = jtol.search(fn, 0.5)
    assert r["stop"] == "adjacent" and not r["inverted"]
    assert expect * 0.99 <= r["pass_ui_pp"] <= expect * 1.08      # a factor of 2 (pp against peak) would show
    assert r["fail_ui_pp"] > expect


def test_estimate_passes_the_loop_and_the_same_runs_at_every_amplitude(synth_eye):
    fake = Untracked(400)
    runs = [(1000.0, 1, 0.0), (-1000.0, 1, 0.0), (1000.0, 2, math.pi), (-1000.0, 2, math.pi)]
    for holdoff in (True, False):
        fake.calls.clear()
        for a in (0.2, 0.5):
            est = jtol.estimate_point(synth_eye, a, 1e6, runs, 1, settle_words=600, words=1250, holdoff=holdoff,
                                      tracker=fake)
            assert est["holdoff"] is holdoff
        assert all(c["holdoff"] is holdoff for c in fake.calls)
        at = {a: [(c["ppm"], c["seed"], c["start_phase"], c["words"], c["settle_words"]) for c in fake.calls
                  if c["amplitude"] == a] for a in (0.2, 0.5)}
        assert at[0.2] == at[0.5] == [(p, s, ph, 1250, 600) for p, s, ph in runs]   # common random numbers
    for bad in ("yes", 1, None):
        with pytest.raises(ValueError):
            jtol.estimate_point(synth_eye, 0.2, 1e6, runs, 1, holdoff=bad, tracker=fake)
    with pytest.raises(ValueError):
        jtol.estimate_point(synth_eye, 0.2, 1e6, [], 1, tracker=fake)


def test_the_real_tracker_takes_the_loop(synth_eye):
    # the tracking mode's hold-off engages (its gate opens after 256 + 64 words of tracking) and blocks steps;
    # the specification's loop never engages it
    runs = [(1000.0, 1, 0.0)]
    ship = jtol.estimate_point(synth_eye, 0.05, 10e6, runs, 1, settle_words=400, words=200, holdoff=True)
    spec = jtol.estimate_point(synth_eye, 0.05, 10e6, runs, 1, settle_words=400, words=200, holdoff=False)
    assert ship["runs"][0]["engaged_words"] == 200 and ship["runs"][0]["blocked_steps"] > 0
    assert spec["runs"][0]["engaged_words"] == 0 and spec["runs"][0]["blocked_steps"] == 0


# --- the plot's inputs
def plot(*args):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "model" / "plot_jtol.py"), *args],
                          capture_output=True, text=True, cwd=ROOT, timeout=120)


def sweep_file(path, params, results):
    import json
    path.write_text(json.dumps({"params": params, "results": results}))
    return str(path)


def one_result(loop, mode, f, p, fl, inverted=False):
    return {"loop": loop, "mode": mode, "freq_hz": f, "role": "sweep", "pass_ui_pp": p, "fail_ui_pp": fl,
            "neighbours": f >= 20e6, "inverted": inverted, "expected_ui_pp": 0.18 * 10e6 / f}


def test_plot_merges_parts_and_rejects_garbled_ones(tmp_path):
    qr = [one_result(lp, "qr", f, 0.34, 0.35) for lp in ("ship", "spec") for f in (1e6, 10e6, 50e6)]
    hr = [one_result(lp, "hr", f, 0.41, 0.42, inverted=f == 1e6) for lp in ("ship", "spec") for f in (1e6, 10e6)]
    a = sweep_file(tmp_path / "a.json", "slow.json", qr)
    b = sweep_file(tmp_path / "b.json", "slow.json", hr)
    out = tmp_path / "p.png"
    r = plot(a, b, str(out), "--label", "test")
    assert r.returncode == 0, r.stderr
    assert out.stat().st_size > 1000
    # the same search in two parts, parts of different params, a garbled file, a result without its bracket
    assert plot(a, a, str(out), "--label", "t").returncode == 1
    c = sweep_file(tmp_path / "c.json", "fast.json", hr)
    r = plot(a, c, str(out), "--label", "t")
    assert r.returncode == 1 and "different params" in r.stderr
    (tmp_path / "d.json").write_text("{oops")
    assert plot(str(tmp_path / "d.json"), str(out), "--label", "t").returncode == 1
    bad = [{k: v for k, v in qr[0].items() if k != "fail_ui_pp"}]
    e = sweep_file(tmp_path / "e.json", "slow.json", bad)
    assert plot(e, str(out), "--label", "t").returncode == 1
    assert plot(str(out), "--label", "t").returncode != 0          # no sweep file at all


def test_bench_sweep_covers_both_loops_and_its_table(monkeypatch):
    """The sweep's tasks: every loop, mode and frequency once (the other eye's searches only with compare),
    each record keeping its loop; the table gives each loop's brackets and lists inverted brackets and
    searches stopped by count."""
    b = load_bench("jtol_bench_sweep")
    monkeypatch.setattr(b, "mode_eye", lambda p, mode: mode)
    seen = []

    def fake(me, f, nb, runs, latency, loop, full=False):
        seen.append((loop, me, f, nb))
        lo = 0.34 if loop == "ship" else 0.20
        inv = loop == "spec" and f == 1e6
        return {"loop": loop, "holdoff": b.LOOPS[loop], "mode": me, "freq_hz": f, "neighbours": nb,
                "pass_ui_pp": lo, "fail_ui_pp": 0.19 if inv else lo + 0.01, "inverted": inv,
                "bracket": jtol.bracket_text(lo, 0.19 if inv else lo + 0.01),
                "stop": "count" if (loop, f) == ("ship", 50e6) else "adjacent", "max_points": 14, "points": [],
                "monotonic": not inv, "violations": [(0.19, -3.0, 0.20, -20.0)] if inv else [],
                "expected_ui_pp": 0.18, "ratio": lo / 0.18, "engaged_fraction_at_pass": 1.0 if loop == "ship" else None,
                "runs": runs, "words": 400, "settle_words": 600, "periods_per_run": 32.0, "bits_per_run": 6400,
                "bits_per_point": 25600, "cpu_s": 1.0}

    monkeypatch.setattr(b, "safe_search_task", fake)
    freqs = [1e6, 10e6, 50e6]
    res = b.sweep(None, ["ship", "spec"], ["qr", "fr"], freqs, 1, jobs=1)
    assert sorted((r["loop"], r["mode"], r["freq_hz"]) for r in res) == sorted(
        (lp, m, f) for lp in ("ship", "spec") for m in ("qr", "fr") for f in freqs)
    assert all(r["role"] == "sweep" for r in res) and len(seen) == 12
    assert {s[3] for s in seen if s[2] == 50e6} == {True} and {s[3] for s in seen if s[2] < 20e6} == {False}
    seen.clear()
    res = b.sweep(None, ["ship", "spec"], ["qr"], freqs, 1, jobs=1, compare=True)
    comp = sorted((r["loop"], r["freq_hz"], r["neighbours"]) for r in res if r["role"] == "compare")
    assert comp == [("ship", 10e6, True), ("ship", 50e6, False), ("spec", 10e6, True), ("spec", 50e6, False)]
    text = b.table(res, ["ship", "spec"], ["qr"], freqs)
    assert "## ship" in text and "## spec" in text
    assert "0.34 / 0.35" in text and "0.20 / 0.19" in text and "inverted_brackets = 1" in text
    assert "stopped by count" in text and "non_monotonic_searches = 1" in text
    with pytest.raises(ValueError):
        b.sweep(None, ["holdoff"], ["qr"], freqs, 1, jobs=1)
