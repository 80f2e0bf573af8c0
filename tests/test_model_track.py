"""The loop on the lane model follows +-1000 ppm at the right rate and holds the data samplers in the eye."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model.track import track  # noqa: E402


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_loop_follows_the_offset(ppm):
    words = 300
    p = model_synth.params(sampler_noise_v=0.005)
    tau, rec = track(p, ppm, latency_words=1, words=words, tau_c=460e-12, settle_words=20)
    codes = np.array(rec["codes"])
    # unwrapped code change over the measured words: the data's drift, 8 ns a word, in 31.25 ps codes
    moved = np.unwrap(codes[20:] * 2 * np.pi / 64) * 64 / (2 * np.pi)
    drift = -words * 8e-9 * (ppm * 1e-6) / (1 + ppm * 1e-6) / 31.25e-12
    assert moved[-1] - moved[0] == pytest.approx(drift, abs=8)
    assert (rec["steps_down"] > rec["steps_up"]) == (ppm > 0)
    # the data samplers stay within a few codes of the eye's centre (460 ps: crossing 210 + 250)
    assert tau.shape == (4, 4 * words)       # two cycles a call, two calls a word
    assert np.max(np.abs(tau - 460e-12)) < 6 * 31.25e-12


def test_dither_of_a_known_trajectory():
    # a code falling 0.25 a word through the wrap at 0, with a +-2 code square wave on it: the drift, its sign,
    # and the dither's peak-to-peak (4) and rms (2) come back
    import importlib.util
    root = Path(__file__).resolve().parents[1]
    spec = importlib.util.spec_from_file_location("model_estimate", root / "bench" / "model" / "estimate.py")
    est = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(est)
    n = np.arange(4000)
    u = 10 - 0.25 * n + 2 * np.where((n // 8) % 2 == 0, 1, -1)
    codes = np.round(u).astype(int) % 64
    d = est.dither(codes, 1000.0)
    assert d["drift_codes_per_word"] == pytest.approx(-0.25, abs=0.002)
    assert d["drift_expected_codes_per_word"] == pytest.approx(-0.2557, abs=1e-4)
    assert d["dither_pp_codes"] == pytest.approx(5, abs=0.6)      # 4 plus the rounding to whole codes
    assert d["dither_rms_codes"] == pytest.approx(2.0, abs=0.1)
    assert est.dither(codes[::-1], -1000.0)["drift_codes_per_word"] == pytest.approx(0.25, abs=0.002)


def test_tracking_mode_engages_after_its_start_and_follows_the_offset():
    # the mode (holdoff): released over its first words while its frequency path learns the offset, then
    # engaged at 1000 ppm all through, blocking steps; it follows the drift and dithers less than the
    # specification's loop on the same lane
    p = model_synth.params(sampler_noise_v=0.005)
    words, settle = 400, 300
    runs = {h: track(p, 1000.0, latency_words=1, words=words, tau_c=460e-12, settle_words=settle, holdoff=h)
            for h in (False, True)}
    spec, mode = runs[False][1], runs[True][1]
    assert mode["holdoff"] and mode["engaged_words"] == words and mode["blocked_steps"] > 50
    assert spec["engaged_words"] == 0 and spec["blocked_steps"] == 0
    for rec in (spec, mode):
        moved = np.unwrap(np.array(rec["codes"][settle:]) * 2 * np.pi / 64) * 64 / (2 * np.pi)
        assert moved[-1] - moved[0] == pytest.approx(-words * 8e-9 * 1e-3 / 1.001 / 31.25e-12, abs=6)
    spread = {h: np.ptp(runs[h][0]) for h in runs}
    assert spread[True] < spread[False]
    # the data offset moves the data samplers by whole codes (31.25 ps) against offset 0
    tau1, rec1 = track(p, 0.0, latency_words=1, words=100, tau_c=460e-12, settle_words=20, noise=False, offset=2)
    tau0, _ = track(p, 0.0, latency_words=1, words=100, tau_c=460e-12, settle_words=20, noise=False)
    assert rec1["offset"] == 2
    assert np.mean(tau1) - np.mean(tau0) == pytest.approx(2 * 31.25e-12, abs=3e-12)


def test_positions_under_jitter_are_against_the_jittered_bit():
    p = model_synth.params(sampler_noise_v=0.005)
    # zero amplitude: the same positions as without jitter (to rounding), and each position's phase recorded
    tau0, rec0 = track(p, 1000.0, latency_words=1, words=100, tau_c=460e-12, settle_words=20)
    tauz, recz = track(p, 1000.0, latency_words=1, words=100, tau_c=460e-12, settle_words=20,
                       lane_kwargs={"sj": (0.0, 1e6, 0.0)})
    assert np.max(np.abs(tauz - tau0)) < 1e-18
    assert recz["sj_phase_rad"].shape == tau0.shape and "sj_phase_rad" not in rec0
    # 0.3 UI pp at 50 MHz, which the loop (at most a code a word) cannot follow: the bits move +-75 ps and the
    # sampling instants hardly, so tau against the decided bit goes as -J: a fit of tau on sin(psi) gives about
    # -75 ps (a swapped sign gives +75, a position taken from the unjittered frame about 0)
    tau, rec = track(p, 0.0, latency_words=1, words=400, tau_c=460e-12, settle_words=50,
                     lane_kwargs={"sj": (0.3, 50e6, 0.0)})
    psi = rec["sj_phase_rad"].ravel()
    x = np.c_[np.ones(psi.size), np.sin(psi), np.cos(psi)]
    coef = np.linalg.lstsq(x, tau.ravel(), rcond=None)[0]
    assert coef[1] == pytest.approx(-75e-12, abs=20e-12)
    assert np.hypot(coef[1], coef[2]) < 95e-12


def test_slip_record_known_answers_both_orders():
    from model.lane import LaneModel
    from model.track import slip_record
    lane = LaneModel(model_synth.params(), noise=False)      # crossings 210 ps after each bit's start
    cross = lane.crossing_delay_s()
    n = 40
    k = np.array([np.arange(n) * 4 + j for j in range(4)], float)   # QR: each data sampler 4 bits a cycle on
    k[2, 17:] += 1                       # D2 leaves a bit out at cycle 17 (a step of 5): one slip
    k[0, 30:] -= 1                       # D0 decides a bit twice at cycle 30 (a step of 3): another
    ke = np.arange(n) * 4
    early, late = -70e-12, 40e-12
    for first, second in ((early, late), (late, early)):
        t_e = np.array([lane.t_first + ke * 500e-12 + cross + first, lane.t_first + ke * 500e-12 + cross + second])
        rec = slip_record(lane, "qr", k, t_e)
        assert rec["slips"] == 2 and rec["bits_a_cycle"] == 4
        assert rec["edge_error_min_s"] == pytest.approx(min(first, second), abs=1e-15)
        assert rec["edge_error_max_s"] == pytest.approx(max(first, second), abs=1e-15)
        assert rec["edge_max_codes"] == pytest.approx(70 / 31.25, abs=1e-3)
    # HR's and FR's bits a cycle: 2 and 1; the same decided bits there are all slips
    assert slip_record(lane, "hr", np.arange(10)[None, :] * 2, t_e)["slips"] == 0
    assert slip_record(lane, "fr", np.arange(10)[None, :] * 2, t_e)["slips"] == 9
    with pytest.raises(ValueError):
        slip_record(lane, "qr", np.arange(10), t_e)              # not (samplers, cycles)
    with pytest.raises(ValueError):
        slip_record(lane, "qr", k, np.zeros((0, 0)))             # no edge instants
    with pytest.raises(ValueError):
        slip_record(lane, "xr", k, t_e)


def test_a_loop_that_cannot_follow_slips_and_one_that_follows_does_not():
    p = model_synth.params(sampler_noise_v=0.005)
    _, rec = track(p, 1000.0, latency_words=1, words=300, tau_c=460e-12, settle_words=600, holdoff=True,
                   detail=True)
    assert rec["slips"] == 0 and rec["edge_max_codes"] < 4 and rec["released_words"] == 0
    # 2 UI pp at 20 MHz slews 0.13 UI a word, four times what the loop's code a word can follow
    _, rec = track(p, 0.0, latency_words=1, words=300, tau_c=460e-12, settle_words=50, holdoff=True, detail=True,
                   lane_kwargs={"sj": (2.0, 20e6, 0.0)})
    assert rec["slips"] > 0 and rec["edge_max_codes"] > 4
