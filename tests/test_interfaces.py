"""The scripts of what giquart needs from its surroundings (docs/interfaces.md): bench/interfaces/clk_table.py's
moved bench phases (through plain `ngspice -b`, one thread, in a tmp folder: these fail, not skip, without
ngspice), bench/interfaces/ship_margin.py's changes to a params file and its inputs, and
bench/interfaces/return_loss.py's arithmetic and table reading."""
import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


ct = load("iface_clk_table", "bench/interfaces/clk_table.py")
sm = load("iface_ship_margin", "bench/interfaces/ship_margin.py")
rl = load("iface_return_loss", "bench/interfaces/return_loss.py")


# --- clk_table: the moved phases ------------------------------------------------------------------------------

def b_lines(text):
    return [l for l in text.splitlines() if l.startswith(("Bp", "Rp"))]


def test_unmoved_phases_are_phases_fn_line_for_line():
    fn = (ROOT / "bench" / "parts" / "phases_fn.sp").read_text()
    assert b_lines(ct.phases_part()) == b_lines(fn) and len(b_lines(fn)) == 16


def test_a_delay_moves_that_phase_alone():
    moved = b_lines(ct.phases_part({2: 5.0}))
    base = b_lines(ct.phases_part())
    diff = [(a, b) for a, b in zip(base, moved) if a != b]
    assert len(diff) == 1 and diff[0][1].startswith("Bp2 ") and "{t0+2*per/8+5p}" in diff[0][1]
    # PH6 (PH2's complement) keeps its own timing; a delay of PH6 moves PH6 alone
    moved6 = b_lines(ct.phases_part({6: -3.0}))
    diff6 = [b for a, b in zip(base, moved6) if a != b]
    assert len(diff6) == 1 and diff6[0].startswith("Bp6 ") and "{t0+2*per/8-3p}" in diff6[0]


def test_a_duty_change_moves_both_of_the_pair():
    moved = b_lines(ct.phases_part(None, {0: 10.0}))
    base = b_lines(ct.phases_part())
    diff = [b for a, b in zip(base, moved) if a != b]
    assert [d[:4] for d in diff] == ["Bp0 ", "Bp4 "] and all("trzd(time, {t0+0*per/8}, 10p)" in d for d in diff)


@pytest.mark.parametrize("text,kind,says", [("PH8:5", "delay", "PHk:PS"), ("PH2", "delay", "PHk:PS"),
                                            ("PH2:five", "delay", "PHk:PS"), ("PH5:5", "duty", "PH0..PH3"),
                                            ("PH1:500", "delay", "beyond")])
def test_garbled_changes_fail(text, kind, says):
    with pytest.raises(ct.InputError, match=says):
        ct.parse_change(text, kind)


def crossings(t, v, level, rising):
    s = np.sign(v - level)
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0))[0]
    return np.array([t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]) for i in idx])


@pytest.fixture(scope="module")
def moved_waves(tmp_path_factory):
    """PH2 delayed by 7 ps and the pair PH1/PH5 given 12 ps more of PH1 high, against the bench's phases."""
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH: the moved phases can't be checked"
    tmp = tmp_path_factory.mktemp("moved")
    (tmp / "moved.sp").write_text(ct.phases_part({2: 7.0}, {1: 12.0}))
    out = tmp / "w.txt"
    names = " ".join(f"v(a{k}) v(b{k})" for k in range(8))
    (tmp / "d.sp").write_text(f"""* moved phases
.param vdd=1.8
.include {ROOT}/bench/parts/phases_fn.sp
.include {tmp}/moved.sp
Xa a0 a1 a2 a3 a4 a5 a6 a7 phases_fn
Xb b0 b1 b2 b3 b4 b5 b6 b7 phases_moved
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 0.5p 8n 0 0.5p
wrdata {out} {names}
quit
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(tmp / "d.sp")], cwd=tmp, capture_output=True, text=True, timeout=120)
    assert out.exists(), "ngspice wrote no data"
    d = np.loadtxt(out, skiprows=1)
    return d[:, 0], d[:, 1::2], d[:, 2::2]


def test_moved_phases_known_answers(moved_waves):
    t, a, b = moved_waves
    mid = 1.6
    for k in (0, 3, 4, 6, 7):         # untouched
        assert np.max(np.abs(a[:, k] - b[:, k])) < 1e-9, k
    for rising in (True, False):
        # PH2: both edges 7 ps late
        d = crossings(t, b[:, 2], mid, rising) - crossings(t, a[:, 2], mid, rising)
        assert np.allclose(d, 7e-12, atol=0.05e-12), d
    # PH1 rises where it did and falls 12 ps late; PH5 (its complement) falls where it did and rises 12 ps late
    assert np.allclose(crossings(t, b[:, 1], mid, True) - crossings(t, a[:, 1], mid, True), 0, atol=0.05e-12)
    assert np.allclose(crossings(t, b[:, 1], mid, False) - crossings(t, a[:, 1], mid, False), 12e-12, atol=0.05e-12)
    assert np.allclose(crossings(t, b[:, 5], mid, True) - crossings(t, a[:, 5], mid, True), 12e-12, atol=0.05e-12)
    assert np.allclose(crossings(t, b[:, 5], mid, False) - crossings(t, a[:, 5], mid, False), 0, atol=0.05e-12)
    assert np.max(np.abs(b[:, 1] + b[:, 5] - 3.2)) < 1e-9      # still exact complements


def test_clk_table_fails_on_a_folder_that_is_not_a_model_run(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "bench/interfaces/clk_table.py"), "--from", str(tmp_path),
                        "--out", str(tmp_path / "o"), "--none"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 1 and "not a model bench run folder" in r.stderr


def test_corner_from_a_header():
    text = "* slow\n.param MC_MM_SWITCH=0\n.temp 125\n.param vdd=1.71\n"
    assert ct.corner_of(text) == ("slow", "ss", 1.71, 125.0)
    with pytest.raises(ct.InputError):
        ct.corner_of("* nowhere\n.temp 25\n")


# --- ship_margin: the changes to a params file -----------------------------------------------------------------

def test_swing_scales_the_pads_pulse_and_jitter_is_set():
    import model_synth
    p = model_synth.params(pulse_in_dc_v=0.004)
    q = sm.changed(p, rj_ps=4.5, vppd=0.725)
    assert q.rj_rms_s == pytest.approx(4.5e-12) and q.tx_vppd_v == 0.725
    assert np.allclose(q.pulse_in_v, 0.5 * np.asarray(p.pulse_in_v))     # half the swing, same sign
    assert q.pulse_in_dc_v == pytest.approx(0.002)
    assert q.buf_in_v == p.buf_in_v and q.buf_out_v == p.buf_out_v and q.buf_tau_s == p.buf_tau_s
    same = sm.changed(p)
    assert same.pulse_in_v == p.pulse_in_v and same.rj_rms_s == p.rj_rms_s
    skewed = model_synth.params(offsets_v=[0.01, -0.02, 0, 0, 0, 0, 0, 0.003])
    assert sm.changed(skewed, no_offsets=True).offsets_v == [0.0] * 8
    assert sm.changed(skewed).offsets_v == [0.01, -0.02, 0, 0, 0, 0, 0, 0.003]


@pytest.mark.parametrize("kw", [{"rj_ps": -1.0}, {"rj_ps": float("nan")}, {"vppd": 0.0}, {"vppd": 9.0}])
def test_bad_changes_fail(kw):
    import model_synth
    with pytest.raises(sm.InputError):
        sm.changed(model_synth.params(), **kw)


@pytest.mark.parametrize("text", ["0", "a:b", "1:2:3", ""])
def test_garbled_offsets_fail(text):
    with pytest.raises(sm.InputError):
        sm.parse_offsets(text)
    assert sm.parse_offsets("-1:2") == {1000.0: -1, -1000.0: 2}


def test_ship_margin_fails_on_missing_or_garbled_params(tmp_path):
    script = str(ROOT / "bench/interfaces/ship_margin.py")
    r = subprocess.run([sys.executable, script, str(tmp_path / "none.json")], capture_output=True, text=True)
    assert r.returncode == 1 and "ship_margin:" in r.stderr
    bad = tmp_path / "bad.json"
    bad.write_text('{"format": "giquart-model-params 1", "values": {"corner": "slow"}}')
    r = subprocess.run([sys.executable, script, str(bad)], capture_output=True, text=True)
    assert r.returncode == 1 and "ship_margin:" in r.stderr


def test_the_loop_is_the_one_that_ships():
    # the tracking mode (LOOP_CFG.HOLDOFF = 1) is estimate.py's "holdoff" loop; the latency is the logic's
    assert sm.LOOP == "holdoff" and "holdoff" in sm.est.LOOPS
    text = (ROOT / "rtl" / "giquart_logic.sv").read_text()
    assert sm.latency_words() == int(re.search(r"latency_words = ([0-9]+)", text).group(1))


# --- return_loss -------------------------------------------------------------------------------------------------

def test_return_loss_known_answers():
    # |S11| = 0.2 for 150 ohm and for 66.7 ohm on 100 ohm: 13.98 dB both; 25 ohm common mode: 50 ohm gives 1/3
    assert rl.return_loss([150.0], 100.0)[0] == pytest.approx(13.979, abs=1e-3)
    assert rl.return_loss([100.0 / 1.5], 100.0)[0] == pytest.approx(13.979, abs=1e-3)
    assert rl.return_loss([50.0], 25.0)[0] == pytest.approx(9.542, abs=1e-3)
    # a capacitive load: 100 ohm with j100 in series gives |S| = 1/sqrt(5)
    assert rl.return_loss([100 + 100j], 100.0)[0] == pytest.approx(-20 * np.log10(1 / np.sqrt(5)), abs=1e-6)
    assert rl.return_loss([1e12], 100.0)[0] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_found_in_both_orders(order):
    f = np.logspace(7, np.log10(3e9), 51)
    rl_db = np.linspace(30, 10, 51)[::order]
    out = rl.figures(f, rl_db, "dd")
    assert out["rl_dd_min_db"] == pytest.approx(10.0)
    assert out["rl_dd_min_at_ghz"] == pytest.approx(3.0 if order == 1 else 0.01)
    x = (np.log10(1e9) - 7) / (np.log10(3e9) - 7)
    assert out["rl_dd_1g_db"] == pytest.approx((30 - 20 * x) if order == 1 else (10 + 20 * x), abs=1e-6)


def test_a_table_short_of_3_ghz_fails():
    with pytest.raises(rl.RLError, match="reach"):
        rl.figures(np.logspace(7, 9, 20), np.ones(20), "dd")


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(rl.RLError):
        rl.read_z(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("frequency zr zi\n1e7 100 oops\n")
    with pytest.raises(rl.RLError):
        rl.read_z(bad)
    short = tmp_path / "short.txt"
    short.write_text("frequency zr zi\n1e7 100 0\n2e7 100 0\n")
    with pytest.raises(rl.RLError):
        rl.read_z(short)
    r = subprocess.run([sys.executable, str(ROOT / "bench/interfaces/return_loss.py"), "--read", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "return_loss:" in r.stderr


def test_pad_capacitance_is_the_channel_parts():
    text = (ROOT / "bench" / "parts" / "channel.sp").read_text()
    assert rl.pad_cap() == re.search(r"^Cpop OP 0 (\S+)$", text, re.M).group(1)
    assert f"Cpadp rxp 0 {rl.pad_cap()}" in rl.body(rl.pad_cap())


# --- ph_load -----------------------------------------------------------------------------------------------------

pl = load("iface_ph_load", "bench/interfaces/ph_load.py")

ROT = """* a toy rotator
.subckt rotator PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 SE0 CK VDD VSS
X1 a PH0 b VSS sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 a PH0 c VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 m=2
""" + "".join(f"X{3 + k} a PH{k} b VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n" for k in range(1, 8)) + """C1 PH0 VSS 2f
C2 PH0 PH4 1.5e-15
C3 VDD PH4 0.5f
.ends
"""


def test_rotator_pins_known_answers():
    pins = pl.rotator_pins(ROT)
    assert [g[3] for g in pins["PH0"]["gates"]] == [1, 2] and pins["PH0"]["gates"][0][1:3] == (3.0, 0.15)
    assert pins["PH0"]["cap_f"] == pytest.approx(3.5e-15) and pins["PH4"]["cap_f"] == pytest.approx(2.0e-15)
    assert pins["PH1"]["cap_f"] == 0.0


def test_rotator_pins_fail_on_a_pin_with_no_gate_or_a_wrong_port_order():
    with pytest.raises(pl.LoadError, match="drives no gate"):
        pl.rotator_pins(ROT.replace("X10 a PH7 b", "X10 a PHx b"))
    with pytest.raises(pl.LoadError, match="first ports"):
        pl.rotator_pins(ROT.replace("PH0 PH1 PH2 PH3", "PH1 PH0 PH2 PH3", 1))
    with pytest.raises(pl.LoadError, match="no .subckt rotator"):
        pl.rotator_pins("* nothing\n")


def test_afe_nets_are_giquart_afes():
    nets = pl.afe_nets((ROOT / "rx" / "giquart_afe.sp").read_text())
    text = (ROOT / "rx" / "giquart_afe.sp").read_text()
    n = len(re.findall(r"^Xrot[0-9] PH0 PH1 PH2 PH3 PH4 PH5 PH6 PH7 ", text, re.M))
    assert n == 4 and all(v["rotators"] == n for v in nets.values())
    c = pl.spice_number(re.search(r"^Cwph2 PH2 VSS (\S+)$", text, re.M).group(1))
    assert nets["PH2"]["wire_f"] == pytest.approx(c)


@pytest.mark.parametrize("text,value", [("45f", 45e-15), ("1.5e-15", 1.5e-15), ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert pl.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(pl.LoadError):
        pl.spice_number("4x5")


def test_the_measured_pin_alone_carries_ac_and_its_complement_is_opposite():
    d = pl.deck("h", "n", "PH2", "low")
    assert "Vph2 ph2 0 DC {vdd-0.4} AC 1m" in d and "Vph6 ph6 0 DC {vdd}\n" in d
    assert d.count(" AC 1m") == 1
    d = pl.deck("h", "n", "PH5", "high")
    assert "Vph5 ph5 0 DC {vdd} AC 1m" in d and "Vph1 ph1 0 DC {vdd-0.4}\n" in d
