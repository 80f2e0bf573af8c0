"""The supply bench's measurement: delays per code, sensitivity per code and the worst, step read back."""

import numpy as np
import pytest

from measure import supply as S
from measure.rotator import LSB, MeasureError, PERIOD
from test_measure_rotator import _trap, clock, controls_for

VDD = 1.71
DV = 0.02


def synthetic(gain_ps_per_mv, dv=DV, delay=0.9e-9, t_start=8e-9, t_dwell=6e-9, drop=None, gain_b=None,
              tail=0.0, ratio=0.55):
    """The row deck's two slices {-1, 1}: CK's buffer delay at code c is delay + c*LSB - gain[c] * 1 ps/mV *
    (V - VDD), plus tail * ratio**n on the n-th edge after the change into the code (the same in both
    slices); CKB's (yckb) the same half a period later, with its own gains gain_b where given."""
    if gain_b is None:
        gain_b = gain_ps_per_mv
    changes = t_start + t_dwell * np.arange(15)
    t_end = changes[-1] + t_dwell + 1e-9
    t = np.arange(0, t_end, 5e-12)
    ref0 = 1.075e-9
    ph0 = np.interp(t, *_trap(ref0, VDD - 0.4, VDD, 150e-12, t_end))
    ph4 = 2 * VDD - 0.4 - ph0
    bounds = np.concatenate([[0], changes])
    runs = {}
    for tag in S.RUNS:
        v_run = VDD + tag * dv
        rises, rises_b = [], []
        for n in range(int(t_end / PERIOD)):
            nominal = ref0 + n * PERIOD
            d = np.searchsorted(bounds, nominal + delay, side="right") - 1
            k = int((nominal + delay - bounds[d]) // PERIOD)
            code = S.CODES[d]
            shift = -gain_ps_per_mv[d] * 1e-12 * (v_run - VDD) * 1e3 + tail * ratio ** k
            rises.append(nominal + delay + code * LSB + shift)
            rises_b.append(nominal + delay + code * LSB + PERIOD / 2 - gain_b[d] * 1e-12 * (v_run - VDD) * 1e3
                           + tail * ratio ** k)
        y = clock(t, np.array(rises), vdd=v_run)
        ctl = controls_for(t, changes, S.CODES)
        ctl = {k: v * v_run / 1.8 for k, v in ctl.items()}   # controls_for drives 0/1.8 V: scale to the run
        vec = {"ycka": y, "yckb": clock(t, np.array(rises_b), vdd=v_run), "ph0": ph0, "ph4": ph4,
               "vddr": np.full(t.size, -1e-3), "vddb": np.full(t.size, -2e-4), "vdds": np.full(t.size, -1e-4)}
        vec.update(ctl)
        runs[tag] = (t, vec)
    if drop is not None:
        del runs[drop]
    return runs


def test_known_gains_give_known_sensitivities():
    gain = np.linspace(0.3, 0.6, 16)
    gain[5] = 0.7                                   # the worst code in the middle
    figures = S.measure(synthetic(gain), VDD)
    assert figures["supply_step_mv"] == pytest.approx(20, abs=1e-6)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.7, abs=0.002)
    assert figures["sens_c20_ps_per_mv"] == pytest.approx(0.7, abs=0.002)
    assert figures["sens_c0_ps_per_mv"] == pytest.approx(0.3, abs=0.002)
    assert figures["delay_c0_ps"] == pytest.approx(900, abs=0.05)
    # the codes reached by a jump give no delay (their short dwell does not settle it)
    assert not any(k.startswith("delay_c") and k != "delay_c0_ps" for k in figures)
    assert figures["i_rotator_ua"] == pytest.approx(1000)
    assert figures["i_clkbuf_ua"] == pytest.approx(100)


def test_worst_is_the_largest_magnitude_either_sign():
    gain = np.full(16, 0.2)
    gain[3] = -0.5                                  # delay rising with VDD at one code
    figures = S.measure(synthetic(gain), VDD)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.5, abs=0.002)
    assert figures["sens_c12_ps_per_mv"] == pytest.approx(-0.5, abs=0.002)


def test_the_step_is_read_from_the_runs():
    gain = np.full(16, 0.4)
    figures = S.measure(synthetic(gain, dv=0.01), VDD)
    assert figures["supply_step_mv"] == pytest.approx(10, abs=1e-6)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.4, abs=0.004)


def test_a_tail_the_same_in_both_slices_cancels():
    # 20 ps on the first edge after every change, decaying by 0.55 an edge: the gains still hold
    gain = np.full(16, 0.4)
    gain[7] = 0.6
    figures = S.measure(synthetic(gain, tail=20e-12), VDD)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.6, abs=0.002)
    assert figures["sens_c4_ps_per_mv"] == pytest.approx(0.4, abs=0.002)
    # the first code's three last edges are extrapolated to the settled delay
    assert figures["delay_c0_ps"] == pytest.approx(900, abs=0.05)


def test_the_model_decks_codes_fail_the_row():
    from test_measure_supply_slices import slices
    with pytest.raises(MeasureError):
        S.measure(slices(np.full(8, 0.4)), VDD)


def test_a_missing_run_fails():
    with pytest.raises(MeasureError):
        S.measure(synthetic(np.full(16, 0.4), drop=1), VDD)


def test_wrong_vdd_fails():
    with pytest.raises(MeasureError):
        S.measure(synthetic(np.full(16, 0.4)), 1.8)


def test_missing_files_exit_nonzero(tmp_path):
    assert S.main([str(tmp_path), "--vdd", "1.71"]) == 1


@pytest.mark.parametrize("worse", ["ycka", "yckb"])
def test_worst_of_the_two_outputs_in_either_order(worse):
    # unequal gains on the two buffer outputs: the figure is the worse one, whichever output holds it
    low, high = np.full(16, 0.3), np.full(16, 0.3)
    high[9] = 0.65
    gain_a, gain_b = (high, low) if worse == "ycka" else (low, high)
    figures = S.measure(synthetic(gain_a, gain_b=gain_b), VDD)
    assert figures["delay_ps_per_mv"] == pytest.approx(0.65, abs=0.002)
    # the per-code figures are CK's (ycka) alone
    assert figures["sens_c36_ps_per_mv"] == pytest.approx(0.65 if worse == "ycka" else 0.3, abs=0.002)


def test_a_garbled_raw_file_exits_nonzero(tmp_path, capsys):
    for tag in S.RUNS:
        (tmp_path / f"supply_{tag}.raw").write_bytes(b"Title: supply\nNo. Variables: x\n\x00\x13garbage")
    assert S.main([str(tmp_path), "--vdd", "1.71"]) == 1
    assert "supply:" in capsys.readouterr().err
