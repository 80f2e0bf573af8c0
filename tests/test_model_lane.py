"""The time-domain lane model against known answers (synthetic parameters: ideal pulse, ideal rotator)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model import codemap, loop  # noqa: E402
from model.frontend import FrontEnd, one_pole  # noqa: E402
from model.lane import LaneModel, prbs7_bits  # noqa: E402

CROSS = 210e-12          # model_synth's pulse: 200 ps delay + half of its 20 ps edge


def run(model, codes, calls):
    ctl = codemap.pack(codemap.rotator_codes(*codes))
    return [model.cycle(*ctl) for _ in range(calls)]


def word_votes(out):
    early = late = 0
    prev = out[2][0] & 1
    for i in range(2, len(out) - 1, 2):
        d = out[i][0] | out[i + 1][0] << 8
        e = out[i][1] | out[i + 1][1] << 8
        a, b = loop.votes(d, e, prev)
        prev = d >> 15
        early, late = early + a, late + b
    return early, late


def test_crossing_of_the_ideal_pulse():
    m = LaneModel(model_synth.params(), noise=False)
    assert m.crossing_delay_s() == pytest.approx(CROSS, abs=0.1e-12)
    assert m.edge_code() == pytest.approx(CROSS / 31.25e-12, abs=0.01)


@pytest.mark.parametrize("side,expect", [(+1, "early"), (-1, "late")])
def test_edge_samples_flip_exactly_at_the_crossing(side, expect):
    # code 6 puts E0 at 187.5 ps; the crossing is moved 1 ps after it (early) or 1 ps before it (late)
    shift = 187.5e-12 - CROSS + side * 1e-12
    m = LaneModel(model_synth.params(), noise=False, start_phase_s=shift)
    early, late = word_votes(run(m, (6, 0), 200))
    assert early + late > 500
    assert (late == 0) if expect == "early" else (early == 0)


@pytest.mark.parametrize("ppm", [1000.0, -1000.0, 3000.0])
def test_ppm_drifts_the_phase_per_cycle(ppm):
    m = LaneModel(model_synth.params(), ppm=ppm, noise=False)
    codes = codemap.rotator_codes(6, 0)
    e0 = np.array([m.phase_errors_s(codes, n)[0] for n in range(0, 41, 10)])
    drift = 2e-9 * (ppm * 1e-6) / (1 + ppm * 1e-6)      # the data's advance a 2 ns cycle
    assert np.diff(e0) == pytest.approx([10 * drift] * 4, abs=1e-15)
    assert m.edge_code(20) - m.edge_code(0) == pytest.approx(-20 * drift / 31.25e-12, abs=1e-3)


def test_data_samplers_at_the_centre_return_the_pattern():
    m = LaneModel(model_synth.params(), noise=False)
    assert max(abs(x) for x in m.phase_errors_s(codemap.rotator_codes(7, 0))[1::2]) < 16e-12
    out = run(m, (7, 0), 300)
    got = [(d >> i) & 1 for d, _ in out[2:] for i in range(8)]
    sent = prbs7_bits(2400)
    lag = next(s for s in range(8) if got[8:1000] == sent[8 - s:1000 - s])
    assert got[8:] == sent[8 - lag:len(got) - lag]


def test_control_change_shows_two_calls_later_in_the_newer_half():
    shift = 187.5e-12 - CROSS + 1e-12               # code 6 early, code 7 late
    a = LaneModel(model_synth.params(), noise=False, start_phase_s=shift)
    b = LaneModel(model_synth.params(), noise=False, start_phase_s=shift)
    c6, c7 = codemap.pack(codemap.rotator_codes(6, 0)), codemap.pack(codemap.rotator_codes(7, 0))
    k_switch = 20
    diff = []
    for k in range(30):
        ea = a.cycle(*c6)[1]
        eb = b.cycle(*(c6 if k < k_switch else c7))[1]
        diff.append(ea ^ eb)
    assert all(x == 0 for x in diff[:k_switch + 2])
    assert diff[k_switch + 2] & 0x0F == 0 and diff[k_switch + 2] & 0xF0
    assert all(x for x in diff[k_switch + 3:])


def test_invalid_controls_raise():
    m = LaneModel(model_synth.params())
    se, so, w = codemap.pack([0, 8, 16, 24])
    with pytest.raises(ValueError):
        m.cycle(se | 0b0100, so, w)
    with pytest.raises(ValueError):
        m.cycle(se, so, w ^ 0b10)
    with pytest.raises(ValueError):
        LaneModel(model_synth.params(), pattern="prbs9")


def test_constant_lane_and_sampler_offset_sign():
    pulse = model_synth.trapezoid_pulse(amplitude=0.1)
    p = model_synth.params(pulse_in_v=pulse, offsets_v=[0.0, 0.05, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    out = run(LaneModel(p, pattern="constant", noise=False), (7, 0), 10)
    # the ones sit at +0.1 V: a trip point of +0.05 V still reads 1; no transitions, so no votes
    assert all(d == 0xFF for d, _ in out) and word_votes(out) == (0, 0)
    p = model_synth.params(pulse_in_v=pulse, offsets_v=[0.0, 0.15, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0])
    out = run(LaneModel(p, pattern="constant", noise=False), (7, 0), 10)
    # D0 (bits 0 and 4) now trips above the signal and reads 0
    assert all(d == 0xEE for d, _ in out)


def test_noise_is_seeded():
    # E0 exactly on the crossings: its samples are decided by the noise alone
    p = model_synth.params(sampler_noise_v=0.01)
    shift = 187.5e-12 - CROSS
    a = run(LaneModel(p, seed=5, start_phase_s=shift), (6, 0), 50)
    b = run(LaneModel(p, seed=5, start_phase_s=shift), (6, 0), 50)
    c = run(LaneModel(p, seed=6, start_phase_s=shift), (6, 0), 50)
    assert a == b and a != c


def test_front_end_pole_and_limiter():
    p = model_synth.params(buf_tau_s=25e-12, buf_in_v=[-1.0, -0.1, 0.1, 1.0], buf_out_v=[-0.4, -0.4, 0.4, 0.4])
    fe = FrontEnd(p)
    # a long run of ones limits at 0.4 V
    tk = np.arange(-20, 1) * 500e-12
    assert fe.out(np.array([400e-12]), tk, np.ones(len(tk)))[0] == pytest.approx(0.4, abs=1e-6)
    # a one-pole step: 1 - exp(-t / tau), by the recursion and by the kernel
    u = np.r_[np.zeros(10), np.ones(400)]
    y = one_pole(u, 1e-12, 25e-12)
    assert y[10 + 25] == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert y[10 + 50] == pytest.approx(1 - np.exp(-2), abs=0.02)
    # kernel and recursion agree on a PRBS waveform (edges of 60 ps at the pads, as the channel's)
    fe = FrontEnd(model_synth.params(buf_tau_s=25e-12, buf_in_v=[-1.0, -0.1, 0.1, 1.0], buf_out_v=[-0.4, -0.4, 0.4, 0.4],
                                     pulse_in_v=model_synth.trapezoid_pulse(edge=60e-12)))
    bits = np.array(prbs7_bits(40)) * 2.0 - 1
    tk = np.arange(40) * 500e-12
    t = 3e-9 + np.arange(2000) * 1e-12
    assert np.max(np.abs(fe.out(t, tk, bits) - fe.out_uniform(3e-9, 1e-12, 2000, tk, bits))) < 0.005


def masked_pads(fe, t, tk, a):
    """The pads' sum as the front end computed it before its tables: a mask of the intervals inside the pulse."""
    d = (np.asarray(t, float).reshape(-1, 1) - np.asarray(tk, float).reshape(1, -1)) / fe.dt
    i0 = np.floor(d).astype(np.int64)
    frac = d - i0
    ok = (i0 >= 0) & (i0 < len(fe.pulse) - 1)
    i0c = np.clip(i0, 0, len(fe.pulse) - 2)
    p = np.where(ok, fe.pulse[i0c] * (1.0 - frac) + fe.pulse[i0c + 1] * frac, 0.0)
    return (fe.c + p @ np.asarray(a, float)).reshape(np.shape(t))


def test_pads_known_answer_and_the_masked_sum_to_the_last_bit():
    # a pulse of three points 0, 1, 0 V on a 1 ps grid: half a point in, 0.5 V; before it, on and after its
    # last point, 0 (a swapped end, an interval off by one or an edge taken the wrong way gives another figure)
    fe = FrontEnd(model_synth.params(pulse_in_v=[0.0, 1.0, 0.0], buf_tau_s=1e-13))
    t = np.array([-0.5e-12, 0.25e-12, 0.5e-12, 1.0e-12, 1.75e-12, 2.0e-12, 5e-12])
    assert fe.pads(t, [0.0], [1.0]) == pytest.approx([0.0, 0.25, 0.5, 1.0, 0.25, 0.0, 0.0], abs=1e-12)
    assert fe.pads(t, [0.0], [-1.0]) == pytest.approx([0.0, -0.25, -0.5, -1.0, -0.25, 0.0, 0.0], abs=1e-12)
    # the tt case's pulse: a lane call's shape (its work arrays kept) and one over WORK_MAX, each bit for bit
    # the masked sum, with bits before, across and after the instants
    from model import params as mp
    from model import frontend
    fe = FrontEnd(mp.load(Path(__file__).parent / "cases" / "model_params_tt.json"))
    rng = np.random.default_rng(5)
    tk = np.arange(-40, 12) * 500e-12
    a = rng.choice([-1.0, 1.0], len(tk))
    for shape in ((16, 83), (2, 3), (frontend.WORK_MAX // 40, 1)):
        t = rng.uniform(-1e-9, 4e-9, shape)
        got, want = fe.pads(t, tk, a), masked_pads(fe, t, tk, a)
        assert got.shape == shape and np.array_equal(got, want)


def test_ramp_frame_known_answers():
    m = LaneModel(model_synth.params(), ppm=1000.0, noise=False, ramp=(2500.0, 1000, 30000))
    flat = LaneModel(model_synth.params(), ppm=1000.0, noise=False)
    k = np.array([0.0, 500, 1000, 5000, 20000, 31000, 40000])
    assert m.bit_at(m.bit_start(k)) == pytest.approx(k, abs=1e-6)
    # before the ramp the frame is the constant one; the bit period at each end is UI / (1 + ppm 1e-6)
    assert m.bit_start(800) == pytest.approx(flat.bit_start(800), abs=1e-18)
    assert m.bit_start(1) - m.bit_start(0) == pytest.approx(500e-12 / 1.001, rel=1e-9)
    assert m.bit_start(40001) - m.bit_start(40000) == pytest.approx(500e-12 / 1.0025, rel=1e-6)
    assert m.ppm_at(m.bit_start(16000)) == pytest.approx(1750.0, abs=0.01)
    assert m.ppm_at(m.bit_start(50000)) == pytest.approx(2500.0) and m.ppm_at(0.0) == pytest.approx(1000.0)
    # the ramp's time: the integral of the period, about the mean period times the bits (a factor of 2 off shows)
    span = m.bit_start(31000) - m.bit_start(1000)
    assert span == pytest.approx(30000 * 500e-12 / 1.00175, rel=1e-6)
    # a ramp to the same offset is the constant frame
    same = LaneModel(model_synth.params(), ppm=1000.0, noise=False, ramp=(1000.0, 10, 100))
    assert same.bit_start(5000) == pytest.approx(flat.bit_start(5000), abs=1e-18)
    for bad in ((2500.0, -1, 100), (2500.0, 10, 0), (float("nan"), 10, 100), "fast", (1, 2)):
        with pytest.raises(ValueError):
            LaneModel(model_synth.params(), ppm=1000.0, noise=False, ramp=bad)


def test_ramp_moves_the_phase_as_the_offset_rises():
    # E0's error drifts at the local offset: at the ramp's end 2.5 times as fast as at its start
    m = LaneModel(model_synth.params(), ppm=1000.0, noise=False, ramp=(2500.0, 0, 16000))
    codes = codemap.rotator_codes(6, 0)
    def drift(n):
        a, b = (m.phase_errors_s(codes, c)[0] for c in (n, n + 10))
        return ((b - a + 250e-12) % 500e-12 - 250e-12) / 10
    end = 16000 * 500e-12 / 2e-9 + 100
    assert drift(0) == pytest.approx(2e-9 * 1e-3 / 1.001, rel=0.01)
    assert drift(int(end)) == pytest.approx(2e-9 * 2.5e-3 / 1.0025, rel=0.01)


def test_each_sampler_samples_at_its_own_aperture():
    aps = [0.0, 10e-12, 0.0, 20e-12, 0.0, 30e-12, 0.0, 40e-12]
    m = LaneModel(model_synth.params(apertures_s=aps), noise=False, rj_rms_s=0.0, droop=False)
    ref = LaneModel(model_synth.params(), noise=False, rj_rms_s=0.0, droop=False)
    u = [6, 14, 22, 30]
    assert m.clock_edges(u, 3) - ref.clock_edges(u, 3) == pytest.approx(np.array(aps), abs=1e-16)


# --- sinusoidal jitter on the transmitter
def test_jitter_moves_each_bit_by_its_phase():
    # 0.4 UI pp at 10 MHz from phase pi/2: +-100 ps; bit 0 at +100 ps, bit 50 (a quarter period on) at 0,
    # bit 100 at -100 ps, bit 150 at 0 again
    m = LaneModel(model_synth.params(), noise=False, sj=(0.4, 10e6, np.pi / 2))
    k = np.array([0, 50, 100, 150])
    assert m.bit_start(k) - k * 500e-12 == pytest.approx([100e-12, 0.0, -100e-12, 0.0], abs=1e-18)
    assert m.sj_phase(k) == pytest.approx(np.pi / 2 + k * np.pi / 100)
    assert m.bit_at(m.bit_start(np.array([0.0, 17.3, 1234.5]))) == pytest.approx([0.0, 17.3, 1234.5], abs=1e-9)
    # under an offset and the jitter together the frame's time carries both
    q = LaneModel(model_synth.params(), ppm=1000.0, noise=False, sj=(0.4, 10e6, 0.0))
    s = 50 * 500e-12 / 1.001
    assert q.bit_start(50) == pytest.approx(s + 100e-12 * np.sin(2 * np.pi * 10e6 * s), abs=1e-18)
    assert q.bit_at(q.bit_start(50.0)) == pytest.approx(50.0, abs=1e-9)


def test_zero_jitter_is_no_jitter_exactly():
    a = LaneModel(model_synth.params(sampler_noise_v=0.01), ppm=1000.0, seed=3)
    b = LaneModel(model_synth.params(sampler_noise_v=0.01), ppm=1000.0, seed=3, sj=(0.0, 10e6, 0.7))
    k = np.arange(-3, 300, 7.5)
    assert np.array_equal(a.bit_start(k), b.bit_start(k))
    t = np.linspace(0, 100e-9, 301)
    assert np.array_equal(a.bit_at(t), b.bit_at(t))
    assert np.array_equal(a.waveform(t), b.waveform(t))
    assert run(a, (7, 0), 60) == run(b, (7, 0), 60)


@pytest.mark.parametrize("phase,expect", [(np.pi / 2, "early"), (-np.pi / 2, "late")])
def test_jitter_shifts_the_crossings_its_own_way(phase, expect):
    # E0 at code 6 (187.5 ps), the crossing at 210 ps: a slow jitter of +-23.5 ps (phase +pi/2: the bits later)
    # puts the crossing 1 ps before E0 (late) or 46 ps after it (early); a swapped sign swaps the votes
    amp = 2 * 23.5e-12 / 500e-12
    m = LaneModel(model_synth.params(), noise=False, sj=(amp, 1.0, phase))
    early, late = word_votes(run(m, (6, 0), 200))
    assert early + late > 500
    assert (late == 0) if expect == "early" else (early == 0)
    # the same as a fixed start phase of the same sign
    ref = LaneModel(model_synth.params(), noise=False, start_phase_s=np.sin(phase) * 23.5e-12)
    t = np.linspace(10e-9, 60e-9, 200)
    assert m.waveform(t) == pytest.approx(ref.waveform(t), abs=1e-6)
    assert m.phase_errors_s(codemap.rotator_codes(6, 0))[0] == pytest.approx(
        ref.phase_errors_s(codemap.rotator_codes(6, 0))[0], abs=1e-15)


def test_garbled_jitter_raises():
    for bad in ((0.1, 1e6), (-0.1, 1e6, 0.0), (0.1, 0.0, 0.0), (0.1, float("inf"), 0.0), "big", 3.0,
                (True, 1e6, 0.0), (1000.0, 1e6, 0.0)):          # the last: pi A f UI > 1 reorders the bits
        with pytest.raises(ValueError):
            LaneModel(model_synth.params(), sj=bad)
    with pytest.raises(ValueError):
        LaneModel(model_synth.params()).sj_phase(3)


def test_edge_code_in_the_gap_of_a_ui_longer_than_the_period():
    # FR's UI is the rotator's whole 2 ns period; at -1000 ppm a UI is 2.002 ns, so the 64 codes leave a 2 ps
    # gap; a crossing in it takes code 0 (within 2 ps), and a UI a quarter longer than the period still raises
    from model.lane import code_at_phase
    ui = 2e-9 * 1.001
    table = [c * 31.25e-12 for c in range(64)]
    assert code_at_phase(table, 0.0, 2e-9 + 1e-12, ui) == 0.0        # the crossing 1 ps into the gap
    assert code_at_phase(table, 0.0, 62.5e-12 + 4 * ui, ui) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        code_at_phase(table, 0.0, 2.2e-9, 2.5e-9)


def test_crossing_delay_kept_for_equal_front_ends_only():
    # a second model of equal parameters takes the first one's crossing; a pulse 30 ps later (its crossing moves
    # by 30 ps) or a different buffer delay gets its own, as the function computes it afresh
    from model.lane import crossing_delay
    first = LaneModel(model_synth.params(), noise=False).crossing_delay_s()
    again = LaneModel(model_synth.params(), noise=False).crossing_delay_s()
    assert again == first == pytest.approx(CROSS, abs=0.1e-12)
    later = model_synth.params(pulse_in_v=model_synth.trapezoid_pulse(delay=230e-12))
    assert LaneModel(later, noise=False).crossing_delay_s() == pytest.approx(CROSS + 30e-12, abs=0.1e-12)
    delayed = model_synth.params(buf_delay_s=40e-12)
    assert LaneModel(delayed, noise=False).crossing_delay_s() == crossing_delay(delayed) == \
        pytest.approx(CROSS + 40e-12, abs=0.1e-12)
