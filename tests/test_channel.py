"""The bench channel (bench/parts/channel.sp) through plain `ngspice -b`, one thread, in a tmp folder.

SDD21 = 2 * Vout_diff / Vsource_diff with 50 ohm per side at source and load (bench/channel_ac.py).
These tests fail, not skip, when ngspice is missing.
"""

import shutil

import numpy as np
import pytest

import channel_ac as ca

PULSE_PEAK_REL = 0.05   # transient and FFT pulse peaks agree within 5 %
PULSE_TIME_S = 10e-12   # and their main-cursor times within 10 ps

# A known answer for the bench and formula: 50 ohm in series with each line, no coupling, gives
# SDD21 = 2 * 50 / (50 + 50 + 50) = 2/3 (-3.52 dB) at every frequency; 25 ohm gives 0.8 (-1.94 dB).
THRU = """* series resistors for the SDD21 bench's known answer
.subckt thru50 IP IN OP ON
R1 IP OP 50
R2 IN ON 50
.ends thru50
.subckt thru25 IP IN OP ON
R1 IP OP 25
R2 IN ON 25
.ends thru25
"""


def test_ngspice_present():
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH: the channel tests can't run"


@pytest.mark.parametrize("part,expect", [("thru50", 2.0 / 3.0), ("thru25", 0.8)])
def test_sdd21_formula_known_answer(tmp_path, part, expect):
    inc = tmp_path / "thru.sp"
    inc.write_text(THRU)
    f, s = ca.sdd21(part, str(tmp_path), fstart=1e6, fstop=1e9, points=11, include=str(inc))
    assert np.allclose(s, expect, rtol=1e-6, atol=1e-9)


def test_route_sdd21_at_1ghz(tmp_path):
    f, s = ca.sdd21("route", str(tmp_path))
    loss = -ca.db(ca.at(f, s, 1e9))
    assert 3.8 <= loss <= 4.2, f"route SDD21 at 1 GHz is -{loss:.3f} dB, not -4.0 +- 0.2 dB"
    # Loss rises with frequency and the line is passive.
    assert np.all(np.abs(s) <= 1.0 + 1e-9)
    assert -ca.db(ca.at(f, s, 5e9)) > loss + 3.0
    # Delay: group delay at 1 GHz of the 40 mm route between 6 and 7 ps/mm.
    gd = -np.gradient(np.unwrap(np.angle(s)), 2 * np.pi * f)
    assert 6e-12 * 40 <= np.interp(1e9, f, gd) <= 7e-12 * 40


def test_channel_pulse_matches_s21(tmp_path):
    f, s = ca.sdd21("channel", str(tmp_path))
    # Pads add loss at 1 GHz, but not much.
    assert 0.0 < (-ca.db(ca.at(f, s, 1e9))) - 4.0 < 0.5
    t_tr, v_tr = ca.pulse_tran("channel", str(tmp_path))
    t_ff, v_ff = ca.pulse_from_s21(f, s)
    pk_tr, tm_tr = ca.main_cursor(t_tr, v_tr)
    pk_ff, tm_ff = ca.main_cursor(t_ff, v_ff)
    assert abs(pk_tr / pk_ff - 1.0) < PULSE_PEAK_REL, (pk_tr, pk_ff)
    assert abs(tm_tr - tm_ff) < PULSE_TIME_S, (tm_tr, tm_ff)
    # The pulse is plausible: below the matched lossless 0.5 V, above half of it, and late by the route.
    assert 0.25 < pk_tr < 0.5
    assert 0.3e-9 < tm_tr - (100e-12 + 15e-12 + 250e-12) < 0.6e-9
    # A swapped sign or a factor of 2 in the FFT path would fail: the two agree sample by sample too.
    assert np.max(np.abs(np.interp(t_tr, t_ff, v_ff) - v_tr)) < 0.02 * pk_tr


def test_main_cursor_known_answer():
    t = np.arange(0, 100) * 1e-12
    y = 1.0 - ((t - 40.3e-12) / 10e-12) ** 2
    pk, tm = ca.main_cursor(t, y)
    assert abs(pk - 1.0) < 1e-9 and abs(tm - 40.3e-12) < 1e-15


def _good_ac(path):
    path.write_text(" frequency v(a) v(a)\n 1e6 1 0\n 2e6 0.5 -0.1\n 3e6 0.25 -0.2\n")


def test_reader_good_file(tmp_path):
    p = tmp_path / "ok.txt"
    _good_ac(p)
    f, v = ca.read_wrdata(str(p), ["v(a)"], True)
    assert np.allclose(f, [1e6, 2e6, 3e6]) and np.allclose(v["v(a)"], [1, 0.5 - 0.1j, 0.25 - 0.2j])


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a)\n",
    " frequency v(a) v(a)\n 1e6 1 0\n 2e6 0.5\n 3e6 0.25 -0.2\n",            # a short line
    " frequency v(a) v(a)\n 1e6 1 0\n 2e6 0.5 x\n 3e6 0.25 -0.2\n",           # not a number
    " frequency v(a) v(a)\n 1e6 1 0\n 2e6 0.5 nan\n 3e6 0.25 -0.2\n",         # not finite
    " frequency v(b) v(b)\n 1e6 1 0\n 2e6 0.5 -0.1\n 3e6 0.25 -0.2\n",        # another vector
    " frequency v(a) v(a)\n 1e6 1 0\n 1e6 0.5 -0.1\n 3e6 0.25 -0.2\n",        # scale not increasing
    " frequency v(a)\n 1e6 1\n 2e6 0.5\n 3e6 0.25\n",                         # real where complex is due
])
def test_reader_garbled_raises(tmp_path, text):
    p = tmp_path / "bad.txt"
    p.write_text(text)
    with pytest.raises(ca.NgspiceError):
        ca.read_wrdata(str(p), ["v(a)"], True)


def test_reader_missing_raises(tmp_path):
    with pytest.raises(ca.NgspiceError):
        ca.read_wrdata(str(tmp_path / "none.txt"), ["v(a)"], True)


def test_failed_run_raises(tmp_path):
    # The part does not exist, so ngspice writes no output and the run must not pass.
    with pytest.raises(ca.NgspiceError):
        ca.sdd21("no_such_part", str(tmp_path), points=11)
