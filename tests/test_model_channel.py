"""model/channel.py (the channel as a scikit-rf Network) and bench/model/channel_eye.py: known answers on a
tiny Touchstone file (tests/cases/thru_08_200ps.s4p: two matched lines, SDD21 = 0.8 delayed 200 ps) and a
100 ohm load, and the failures of a missing or garbled channel or load."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import channel as ch  # noqa: E402
from model import params as mp  # noqa: E402

CASES = ROOT / "tests" / "cases"
THRU = CASES / "thru_08_200ps.s4p"
LOAD100 = CASES / "rx_load_100ohm.txt"
PARAMS = CASES / "model_params_tt.json"


def test_thru_pulse_known_answer():
    # into a matched 100 ohm load H = SDD21 / 2 = 0.4 delayed 200 ps: a bit of 1.45 V open circuit gives a
    # trapezoid of 0.58 V whose area is 0.58 V x UI, crossing half its height 200 ps + 15 ps after the start
    ntw = ch.read_touchstone(THRU)
    load = ch.read_load(LOAD100)
    for ui in (500e-12, 2e-9):
        pv = ch.pulse(ntw, load, ui, 1.45, 30e-12)
        t = np.arange(len(pv)) * 2e-12
        assert np.sum(pv) * 2e-12 / ui == pytest.approx(0.58, rel=2e-3)
        i = np.nonzero(pv > 0.29)[0][0]
        t50 = t[i - 1] + (0.29 - pv[i - 1]) / (pv[i] - pv[i - 1]) * 2e-12
        assert t50 == pytest.approx(215e-12, abs=1.5e-12)
    # the middle of a 2 ns bit, far from the band's ringing: the flat top
    assert np.interp(215e-12 + 1e-9, t, pv) == pytest.approx(0.58, rel=5e-3)


def test_load_reflection_moves_the_pulse_as_a_divider():
    # an open-ended line into 50 ohm differential (G = -1/3): the pads see 2 x 50 / (100 + 50) of the matched
    # case's level at DC, 0.58 x 2/3 x ... exactly: H(0) = 0.8 (1 + G) / (2 (1 - 0 G)) = 0.8 x 2/3 / 2
    ntw = ch.read_touchstone(THRU)
    f = np.array([1e6, 1e9, 1e10, 6e10])
    z = np.full(4, 50.0 + 0j)
    pv = ch.pulse(ntw, (f, z), 2e-9, 1.45, 30e-12)
    assert np.sum(pv) * 2e-12 / 2e-9 == pytest.approx(1.45 * 0.8 * (2 / 3) / 2, rel=2e-3)


def test_params_for_ui_changes_only_the_bit_and_its_pulse():
    p = mp.load(PARAMS)
    ntw = ch.read_touchstone(THRU)
    q = ch.params_for_ui(p, ntw, ch.read_load(LOAD100), 1e-9, "thru")
    assert q.ui_s == 1e-9 and len(q.pulse_in_v) == len(p.pulse_in_v)
    assert q.buf_tau_s == p.buf_tau_s and q.offsets_v == p.offsets_v and q.pulse_in_dc_v == p.pulse_in_dc_v
    assert "thru" in q.sources["pulse_in_v"]["bench"]
    assert np.sum(q.pulse_in_v) * 2e-12 / 1e-9 == pytest.approx(0.58, rel=2e-3)


def test_pulse_figures_both_orders():
    t = np.arange(2001) * 2e-12
    pv = np.exp(-0.5 * ((t - 1.0e-9) / 200e-12) ** 2)
    f = ch.pulse_figures(pv, 2e-12, 500e-12)
    assert f["peak_s"] == pytest.approx(1.0e-9, abs=0.1e-12) and f["peak_v"] == pytest.approx(1.0, abs=1e-6)
    assert f["post1_v"] == pytest.approx(np.exp(-0.5 * 2.5 ** 2), rel=1e-3)
    assert f["pre1_v"] == pytest.approx(np.exp(-0.5 * 2.5 ** 2), rel=1e-3)
    late = np.exp(-0.5 * ((t - 1.2e-9) / 200e-12) ** 2) * (1 + 0.2 * (t > 1.2e-9))
    g = ch.pulse_figures(late, 2e-12, 500e-12, t_main=1.0e-9)
    assert g["main_s"] == 1.0e-9 and g["post1_v"] > g["pre1_v"]


@pytest.mark.parametrize("text", [
    "",                                                         # empty
    "# Hz S RI R 50\n1e9 0.1 0.2 0.3\n",                        # a short row
    "this is not a touchstone file\n1 2 3\n",
])
def test_garbled_touchstone_fails(tmp_path, text):
    bad = tmp_path / "bad.s4p"
    bad.write_text(text)
    with pytest.raises(ch.ChannelError):
        ch.read_touchstone(bad)


def test_wrong_ports_band_or_gain_fails(tmp_path):
    import skrf
    with pytest.raises(ch.ChannelError, match="no such"):
        ch.read_touchstone(tmp_path / "none.s4p")
    f = np.linspace(1e9, 20e9, 20)
    two = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=np.zeros((20, 2, 2)), z0=50)
    two.write_touchstone(str(tmp_path / "two"))
    with pytest.raises(ch.ChannelError, match="2-port"):
        ch.read_touchstone(tmp_path / "two.s2p")
    s = np.zeros((20, 4, 4), complex)
    s[:, 2, 0] = 1.5
    with pytest.raises(ch.ChannelError, match="passive"):
        ch.check_network(ch.network_from_s(f, s), "gain")
    with pytest.raises(ch.ChannelError, match="10 GHz"):
        ch.check_network(ch.network_from_s(f / 4, np.zeros((20, 4, 4))), "narrow")


@pytest.mark.parametrize("text,match", [
    (None, "no receiver load"),
    (" frequency zd zd\n 1e6 100 0\n", "table"),
    (" frequency zd zd\n" + "".join(f" {f:g} 100 x\n" for f in np.logspace(6, 10, 12)), "parse"),
    (" frequency zd zd\n" + "".join(f" {f:g} -5 0\n" for f in np.logspace(6, 10, 12)), "negative"),
    (" frequency zd zd\n" + "".join(f" {f:g} 100 0\n" for f in np.logspace(10, 6, 12)), "increase"),
])
def test_garbled_load_fails(tmp_path, text, match):
    path = tmp_path / "rx_load.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ch.ChannelError, match=match):
        ch.read_load(path)


def test_channel_eye_script_runs_and_fails(tmp_path):
    py = str(ROOT / ".venv" / "bin" / "python")
    script = str(ROOT / "bench" / "model" / "channel_eye.py")
    res = subprocess.run([py, script, str(THRU), str(PARAMS), "--rx-load", str(LOAD100), "--modes", "fr",
                          "--words", "200", "--jobs", "2"], capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 0, res.stderr
    out = res.stdout
    for name in ("log10_ber_fr", "margin_ui_fr", "eye_opening_1e12_fr_d3_ps", "pulse_main_fr_mv",
                 "sdd21_1ghz_db", "fr_p1000_d3_left_ps", "fr_m1000_d3_right_ps"):
        assert f"\n{name} = " in "\n" + out, name
    # SDD21 of the file at 1 GHz: 20 log10(0.8) = -1.94 dB
    db = float(out.split("sdd21_1ghz_db = ")[1].split()[0])
    assert db == pytest.approx(-1.938, abs=0.01)
    bad = tmp_path / "bad.s4p"
    bad.write_text("garbled\n")
    res = subprocess.run([py, script, str(bad), str(PARAMS), "--rx-load", str(LOAD100)], capture_output=True,
                         text=True, cwd=ROOT)
    assert res.returncode == 1 and "channel_eye:" in res.stderr
    res = subprocess.run([py, script, str(THRU), str(PARAMS)], capture_output=True, text=True, cwd=ROOT)
    assert res.returncode == 1 and "no receiver load" in res.stderr


def test_bench_ladder_network_matches_the_ladders_own_fft(tmp_path):
    # the bench ladder as a Network into a matched 100 ohm load against bench/channel_ac.py's FFT of the
    # same ladder's SDD21 (its own DC extrapolation): the same pulse, peak within 0.2 %, time within 1 ps
    import channel_ac as ca
    ntw = ch.bench_ladder(tmp_path / "ladder", fmax=20e9)
    pv = ch.pulse(ntw, ch.read_load(LOAD100), 500e-12, 1.45, 30e-12)
    f, s = ca.sdd21("channel", str(tmp_path / "sdd"), fstart=10e6, fstop=20e9, points=2000)
    t_ref, y_ref = ca.pulse_from_s21(f, s, width=500e-12, edge=30e-12, td=0.0, vdiff=1.45)
    peak_ref, t_peak_ref = ca.main_cursor(t_ref, y_ref)
    got = ch.pulse_figures(pv, 2e-12, 500e-12)
    assert got["peak_v"] == pytest.approx(peak_ref, rel=2e-3)
    assert got["peak_s"] == pytest.approx(t_peak_ref, abs=1e-12)
