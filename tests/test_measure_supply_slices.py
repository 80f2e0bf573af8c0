"""The model's supply gain deck (bench/model/supply_gain.sp): its two slices' measurement and the settled delay.

Synthetic slices at vdd -+ dv with a known gain per code and a settling tail after every code change
(geometric, the same in both slices, as the converter's AC coupling gives it), so that the known answers
are the gain without the tail and the delay the tail settles to.
"""

import numpy as np
import pytest

from measure import supply as S
from measure.rotator import LSB, MeasureError, PERIOD
from test_measure_rotator import _trap, clock, controls_for

VDD = 1.71
DV = 0.02
T_START = 8e-9
T_DWELL = 4e-9


def slices(gain_ps_per_mv, gain_b=None, tail=6e-12, ratio=0.55, delay=0.9e-9, dv=DV, drop=None, centre=VDD):
    """Two slices {-1, 1}: CK's buffer delay at code c is delay + c*LSB - gain * 1 ps/mV * (V - VDD), plus
    tail * ratio**n on the n-th edge after the change into the code (code 0: after t = 0). gain_b: CKB's
    gains (default: CK's)."""
    gain_b = gain_ps_per_mv if gain_b is None else gain_b
    changes = T_START + T_DWELL * np.arange(7)
    t_end = changes[-1] + T_DWELL + 1e-9
    t = np.arange(0, t_end, 5e-12)
    ref0 = 1.075e-9
    ph0 = np.interp(t, *_trap(ref0, VDD - 0.4, VDD, 150e-12, t_end))
    ph4 = 2 * VDD - 0.4 - ph0
    bounds = np.concatenate([[0], changes])
    runs = {}
    for tag in S.SLICE_RUNS:
        v_run = centre + tag * dv
        rises = {}
        for out, half, g in (("ycka", 0.0, gain_ps_per_mv), ("yckb", PERIOD / 2, gain_b)):
            rises[out] = []
            for n in range(int(t_end / PERIOD)):
                nominal = ref0 + n * PERIOD + half + delay
                d = np.searchsorted(bounds, nominal, side="right") - 1
                k = int((nominal - bounds[d]) // PERIOD)       # edges since the change into the code
                rises[out].append(nominal + S.SLICE_CODES[d] * LSB - g[d] * 1e-12 * (v_run - VDD) * 1e3
                                  + tail * ratio ** k)
        ctl = controls_for(t, changes, S.SLICE_CODES)
        ctl = {k: v * v_run / 1.8 for k, v in ctl.items()}
        vec = {"ycka": clock(t, np.array(rises["ycka"]), vdd=v_run), "yckb": clock(t, np.array(rises["yckb"]), vdd=v_run),
               "ph0": ph0, "ph4": ph4, "vddr": np.full(t.size, -1e-3), "vddb": np.full(t.size, -2e-4),
               "vdds": np.full(t.size, -1e-4)}
        vec.update(ctl)
        runs[tag] = (t, vec)
    if drop is not None:
        del runs[drop]
    return runs


def test_known_gains_and_settled_delays():
    gain = np.linspace(0.3, 0.5, 8)
    figures = S.measure_slices(slices(gain), VDD)
    assert figures["supply_step_mv"] == pytest.approx(20, abs=1e-6)
    for code, g in zip(S.SLICE_CODES, gain):
        assert figures[f"sens_c{code}_ps_per_mv"] == pytest.approx(g, abs=0.002)
    # the first code's tail (6 ps on the first edge, geometric) is extrapolated from its last three edges
    assert figures["delay_c4_ps"] == pytest.approx(900 + 4 * 31.25, abs=0.05)
    assert not any(k.startswith("delay_c") and k != "delay_c4_ps" for k in figures)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.5, abs=0.002)
    assert figures["i_rotator_ua"] == pytest.approx(1000)
    assert figures["i_clkbuf_ua"] == pytest.approx(100)
    assert figures["i_sampler_ua"] == pytest.approx(50)


def test_a_large_tail_is_extrapolated_away():
    # 60 ps on the first edge: still 10 ps off on the last of the three read, and the gains hold
    figures = S.measure_slices(slices(np.full(8, 0.4), tail=60e-12), VDD)
    assert figures["delay_c4_ps"] == pytest.approx(900 + 4 * 31.25, abs=0.05)
    assert figures["sens_c12_ps_per_mv"] == pytest.approx(0.4, abs=0.002)


@pytest.mark.parametrize("worst_on", ["ycka", "yckb"])
def test_worst_is_either_output_and_either_sign(worst_on):
    gain = np.full(8, 0.3)
    other = np.full(8, 0.3)
    (gain if worst_on == "ycka" else other)[3] = -0.6      # delay rising with VDD at code 28
    figures = S.measure_slices(slices(gain, gain_b=other), VDD)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.6, abs=0.002)
    assert figures["sens_c28_ps_per_mv"] == pytest.approx(-0.6 if worst_on == "ycka" else 0.3, abs=0.002)


def test_worst_code_in_both_orders():
    a = np.full(8, 0.3)
    a[1], a[6] = 0.45, 0.40
    b = a.copy()
    b[1], b[6] = 0.40, 0.45
    assert S.measure_slices(slices(a), VDD)["delay_ps_per_mv"] == pytest.approx(0.45, abs=0.002)
    assert S.measure_slices(slices(b), VDD)["delay_ps_per_mv"] == pytest.approx(0.45, abs=0.002)


def test_settled_takes_the_geometric_limit_and_guards_its_division():
    assert S.settled([10e-12, 5e-12, 2.5e-12]) == pytest.approx(0.0, abs=1e-18)
    assert S.settled([-8e-12, -4e-12, -2e-12]) == pytest.approx(0.0, abs=1e-18)
    # settled (steps below 0.05 ps) or not shrinking: the mean of the three
    assert S.settled([1e-12, 1.01e-12, 1.0e-12]) == pytest.approx(1.0033e-12, rel=1e-3)
    assert S.settled([1e-12, 2e-12, 3.5e-12]) == pytest.approx(6.5e-12 / 3)


def test_a_missing_slice_fails():
    with pytest.raises(MeasureError):
        S.measure_slices(slices(np.full(8, 0.4), drop=1), VDD)


def test_slices_off_vdd_fail():
    with pytest.raises(MeasureError):
        S.measure_slices(slices(np.full(8, 0.4), centre=VDD + 0.01), VDD)


def test_a_slice_of_the_row_decks_codes_fails():
    runs = slices(np.full(8, 0.4))
    with pytest.raises(MeasureError):
        S.measure_slices(runs, VDD, codes=S.CODES)


def test_missing_files_exit_nonzero(tmp_path):
    (tmp_path / "m").mkdir()
    (tmp_path / "p").mkdir()
    (tmp_path / "m" / S.SLICE_RAW).write_text("garbled\n")
    assert S.main(["--slices", str(tmp_path / "m"), str(tmp_path / "p"), "--vdd", "1.71"]) == 1


def test_an_edge_just_after_the_next_change_is_the_codes():
    """A code whose edges sit so that, settling late, one lands just before its window and the next just after
    the next change (the model deck with a slow CK at slow showed it: 16.071 and 18.099 ns against changes at
    14.098 and 18.098): the edge after the change belongs to the code (the change reaches the outputs no
    sooner than LATENCY), and the gains come out as known. Without it the code has no edge."""
    gain = np.linspace(0.3, 0.5, 8)
    # code 20 (words at 12 and 16 ns, measured 50 ps later, mid-ramp): its settled edge 46 ps after the next
    # word, the first one after the change 60 ps early, the second 33 ps early: the first falls before the
    # window (12.05 + 2 ns) and the second after the next word, in both slices (+-10 ps of supply gain)
    runs = slices(gain, tail=-60e-12, ratio=0.55, delay=0.396e-9)
    figures = S.measure_slices(runs, VDD)
    for code, g in zip(S.SLICE_CODES, gain):
        assert figures[f"sens_c{code}_ps_per_mv"] == pytest.approx(g, abs=0.002)
    old = S.LATENCY
    try:
        S.LATENCY = 0.0
        with pytest.raises(MeasureError):
            S.measure_slices(runs, VDD)
    finally:
        S.LATENCY = old
