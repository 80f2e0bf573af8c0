"""The model bench's parameter extraction (bench/model/build_params.py) on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT))
import build_params as bp  # noqa: E402
from model.frontend import one_pole  # noqa: E402


def test_figures_take_the_last_of_each_and_missing_fails():
    found = bp.figures("a = 1\nb_ps = -2.5e-3\nnoise\na = 3\nc = failed\n")
    assert found == {"a": 3.0, "b_ps": -2.5e-3}
    with pytest.raises(bp.FitError):
        bp.figure(found, "c", "log")


def test_step_pulse_of_a_known_step():
    # x steps from -0.5 to +0.5 with a 100 ps ramp starting 50 ps after the step's bit boundary at 2 ns
    t = np.arange(0, 40e-9, 1e-12)
    x = -0.5 + np.clip((t - 2.05e-9) / 100e-12, 0, 1)
    pulse, before = bp.step_pulse(t, x, 2e-9, 39e-9, span=5e-9)
    assert before == pytest.approx(-0.5)
    tau = np.arange(len(pulse)) * bp.PULSE_DT
    # p = (s(t) - s(t - UI)) / 2: 0.5 V flat from 150 ps to 550 ps, back to 0 after 650 ps
    assert pulse[np.argmin(np.abs(tau - 300e-12))] == pytest.approx(0.5)
    assert pulse[np.argmin(np.abs(tau - 100e-12))] == pytest.approx(0.25)
    assert pulse[np.argmin(np.abs(tau - 700e-12))] == pytest.approx(0.0)
    with pytest.raises(bp.FitError):
        bp.step_pulse(t, x, 2e-9, 39e-9, span=50e-9)


def test_static_curve_must_be_monotonic_and_wide():
    x = np.linspace(-0.8, 0.8, 50)
    xs, ys = bp.static_curve(x[::-1], np.tanh(3 * x[::-1]))
    assert xs[0] == pytest.approx(-0.8) and ys[-1] == pytest.approx(np.tanh(2.4))
    with pytest.raises(bp.FitError):
        bp.static_curve(x, -np.abs(x))
    with pytest.raises(bp.FitError):
        bp.static_curve(x / 4, np.tanh(x))


def test_pole_fit_finds_a_known_pole_and_delay():
    dt = 1e-12
    t = np.arange(0, 20e-9, dt)
    bits = np.random.default_rng(3).integers(0, 2, 40) * 2 - 1
    x = 0.6 * bits[np.minimum((t / 500e-12).astype(int), 39)]
    fx, fy = np.linspace(-1, 1, 41), 0.4 * np.tanh(4 * np.linspace(-1, 1, 41))
    y = np.interp(t - 12e-12, t, one_pole(np.interp(x, fx, fy), dt, 30e-12))
    tau, delay, rms = bp.fit_pole(t, x, y, fx, fy, (2e-9, 18e-9), taus=np.arange(10e-12, 60e-12, 1e-12),
                                  delays=np.arange(-10e-12, 40e-12, 0.5e-12))
    assert tau == pytest.approx(30e-12, abs=0.6e-12) and delay == pytest.approx(12e-12, abs=0.6e-12)
    assert rms < 2e-3


def _log(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def test_samplers_in_sampler_order_and_a_missing_run_fails(tmp_path):
    for s in range(1, 9):
        _log(tmp_path / f"sampler_s{s}", "ngspice.log", f"trip_mv = {s - 4.5}\naperture_ps = {20 + s}\n")
    v, extra = bp.samplers(tmp_path, 8)
    assert v["offsets_v"] == pytest.approx([(s - 4.5) * 1e-3 for s in range(1, 9)])
    assert v["aperture_s"] == pytest.approx(24.5e-12)
    assert extra["sampler_offset_max_mv"] == pytest.approx(3.5)
    (tmp_path / "sampler_s5" / "ngspice.log").write_text("trip_mv = 1\n")
    with pytest.raises(bp.FitError):
        bp.samplers(tmp_path, 8)
    with pytest.raises(bp.FitError):
        bp.samplers(tmp_path, 4)


def test_supply_gain_sign_and_clock_path(tmp_path):
    rot = 300e-12 + np.arange(64) * 31.25e-12
    lines = []
    for c in range(0, 64, 4):
        sens = 0.3 if c != 20 else -0.5           # the largest magnitude is negative at code 20
        lines.append(f"sens_c{c}_ps_per_mv = {sens}")
        lines.append(f"delay_c{c}_ps = {1e12 * ((rot[c] + 150e-12) % 2e-9)}")
    lines += ["i_rotator_ua = 800", "i_clkbuf_ua = 60"]
    _log(tmp_path, "measure.log", "\n".join(lines) + "\n")
    v, extra = bp.supply(tmp_path, rot)
    # sens is -d(delay)/dV: -0.5 ps/mV means the delay rises 0.5 ps a mV of VDD
    assert v["supply_gain_s_per_v"] == pytest.approx(+0.5e-9)
    assert v["clk_delay_s"] == pytest.approx(150e-12)
    (tmp_path / "measure.log").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(bp.FitError):
        bp.supply(tmp_path, rot)


def test_droop_is_relative_to_the_level_before_the_step(tmp_path):
    t = np.arange(0, 200e-9, 20e-12)
    v = 1.79 - 0.03 * ((t > 60e-9) & (t < 70e-9))
    text = " time vdie\n" + "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n"
    _log(tmp_path, "droop.txt", text)
    _log(tmp_path, "ngspice.log", "droop_t_step_s = 6e-08\n")
    d, extra = bp.droop(tmp_path)
    assert extra["droop_min_mv"] == pytest.approx(-30, abs=1e-6) and extra["vdie_before_step_v"] == pytest.approx(1.79)
    assert len(d["droop_v"]) == 2000
    (tmp_path / "droop.txt").write_text(" time other\n0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(bp.FitError):
        bp.droop(tmp_path)


def test_frontend_deck_and_transmitter_agree_on_the_record():
    """The deck's tran ends where the transmitter's bits end; the step record holds the stored pulse; the PRBS
    window that build_params.frontend() fits and checks holds at least 40 bits."""
    import re
    import frontend_tx as tx
    deck = (ROOT / "bench" / "model" / "frontend.sp").read_text()
    found = re.findall(r"(?m)^tran\s+\S+\s+(\S+)n\s", deck)
    assert len(found) == 1
    t_step = tx.T0 + tx.HOLD * tx.UI
    t_prbs = t_step + tx.STEP * tx.UI
    t_end = tx.T0 + len(tx.bits()) * tx.UI
    assert len(tx.bits()) == tx.HOLD + tx.STEP + tx.PRBS
    assert float(found[0]) * 1e-9 == pytest.approx(t_end, abs=1e-15)
    assert t_prbs - t_step >= bp.PULSE_SPAN
    tk = tx.T0 + np.arange(len(tx.bits())) * tx.UI
    assert np.count_nonzero((tk >= t_prbs + 4e-9) & (tk < t_end - 1e-9)) >= 40
    idd = re.findall(r"(?m)^meas tran iddm avg i\(vdd\) from=(\S+)n to=(\S+)n", deck)
    assert len(idd) == 1 and float(idd[0][1]) * 1e-9 <= t_end


def test_frontend_deck_step_is_the_judged_one():
    """The tran's maximum step is the one judged against the 1 ps runs (the deck's header): 5 ps, the
    trapezoidal rule; 6 and 7 ps were too near or over the pulse's 1 % tolerance."""
    import re
    deck = (ROOT / "bench" / "model" / "frontend.sp").read_text()
    found = re.findall(r"(?m)^tran\s+1p\s+\S+\s+0\s+(\S+)p\s*$", deck)
    assert found == ["5"]
    assert re.findall(r"(?m)^\.options\s+method=(\S+)\s*$", deck) == ["trap"]


def _paths_log(folder, **change):
    f = {"corr_ck_b_ps": 10.0, "corr_ck_c_ps": 11.0, "corr_ckb_b_ps": -4.0, "corr_ckb_c_ps": -3.0,
         "path_ck_b_ps": 100.0, "path_ckb_b_ps": 101.0, "path_ck_c_ps": 102.0, "path_ckb_c_ps": 100.5}
    f.update(change)
    _log(folder, "ngspice.log", "".join(f"{k} = {v}\n" for k, v in f.items() if v is not None))


def test_clock_paths_weigh_rot2_once_and_the_others_three_times(tmp_path):
    _paths_log(tmp_path)
    v, extra = bp.clk_paths(tmp_path)
    # ROT2 (B) once, the three others (C) three times: (10 + 3 x 11) / 4, (-4 - 3 x 3) / 4
    assert v["corr_ck_s"] == pytest.approx(10.75e-12)
    assert v["corr_ckb_s"] == pytest.approx(-3.25e-12)
    # the eight sampler clocks: E1 and E3 on B's paths, the six others on C's
    assert v["clk_delay_s"] == pytest.approx((100 + 101 + 3 * 102 + 3 * 100.5) / 8 * 1e-12)
    assert v["path_c_ck_s"] == pytest.approx(102e-12)
    # CK's own (100 + 3 x 102) / 4 = 101.5 and CKB's (101 + 3 x 100.5) / 4 = 100.625 ps, less their mean
    assert v["fold_ck_s"] == pytest.approx(0.4375e-12)
    assert v["fold_ckb_s"] == pytest.approx(-0.4375e-12)
    # the larger of B's and C's difference on each side: CK's 2 ps against CKB's 0.5
    assert extra["clk_paths_spread_ps"] == pytest.approx(2.0)


@pytest.mark.parametrize("late", ["ck", "ckb"])
def test_a_slower_side_moves_its_own_table_either_way(tmp_path, late):
    # one side's four paths 40 ps longer than the other's (a weak converter output, every rotator alike):
    # the model's one path is their mean, and each side's table moves by +-20 ps, the late side later
    other = "ckb" if late == "ck" else "ck"
    _paths_log(tmp_path, **{f"path_{late}_b_ps": 140.0, f"path_{late}_c_ps": 140.0,
                            f"path_{other}_b_ps": 100.0, f"path_{other}_c_ps": 100.0})
    v, extra = bp.clk_paths(tmp_path)
    assert v["clk_delay_s"] == pytest.approx(120e-12)
    assert v[f"fold_{late}_s"] == pytest.approx(20e-12)
    assert v[f"fold_{other}_s"] == pytest.approx(-20e-12)
    assert extra["clk_path_ck_less_ckb_ps"] == pytest.approx(40.0 if late == "ck" else -40.0)
    assert extra["clk_paths_spread_ps"] == pytest.approx(0.0)


@pytest.mark.parametrize("change", [{"path_ck_b_ps": 105.5}, {"path_ckb_c_ps": 104.6},
                                    {"path_ck_c_ps": 96.5}, {"path_ckb_b_ps": 97.0}])
def test_rot2_and_the_others_apart_on_one_side_fail_whichever_is_off(tmp_path, change):
    _paths_log(tmp_path, **change)
    with pytest.raises(bp.FitError, match="spread"):
        bp.clk_paths(tmp_path)


@pytest.mark.parametrize("change", [{"corr_ck_b_ps": 13.5}, {"corr_ck_c_ps": 7.5}, {"corr_ckb_b_ps": -0.5},
                                    {"corr_ckb_c_ps": -6.5}])
def test_rotator_pins_loaded_apart_fail(tmp_path, change):
    _paths_log(tmp_path, **change)
    with pytest.raises(bp.FitError, match="not loaded alike"):
        bp.clk_paths(tmp_path)


@pytest.mark.parametrize("change", [{"path_ck_c_ps": None}, {"corr_ckb_b_ps": "failed"},
                                    {"path_ck_b_ps": 5.0}, {"path_ckb_c_ps": "nan"}])
def test_clock_paths_missing_garbled_or_absurd_fail(tmp_path, change):
    _paths_log(tmp_path, **change)
    with pytest.raises(bp.FitError):
        bp.clk_paths(tmp_path)
    (tmp_path / "ngspice.log").unlink()
    with pytest.raises(bp.FitError):
        bp.clk_paths(tmp_path)


def test_supply_deck_checks_the_clock_path_either_way():
    assert bp.supply_path_check(103e-12, 100e-12) == pytest.approx(3e-12)
    assert bp.supply_path_check(97e-12, 100e-12) == pytest.approx(-3e-12)
    with pytest.raises(bp.FitError):
        bp.supply_path_check(106e-12, 100e-12)
    with pytest.raises(bp.FitError):
        bp.supply_path_check(94e-12, 100e-12)
    with pytest.raises(bp.FitError):
        bp.supply_path_check(float("nan"), 100e-12)
