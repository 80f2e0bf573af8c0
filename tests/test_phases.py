"""The bench's clock phases: bench/parts/phases_fn.sp (behavioural sources, no breakpoints) against
bench/parts/phases.sp (PULSE sources), through plain `ngspice -b`, one thread, in a tmp folder.

The two parts must give the same eight trapezoids; the known answers are read off the trapezoid itself
(vdd = 1.8 V: vhi = 1.8, vlo = 1.4, tr = 150 ps, per = 2 ns, t0 = 1 ns, PHk rising at t0 + k*250 ps).
These tests fail, not skip, when ngspice is missing.
"""

import os
import shutil
import subprocess

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run(tmp_path, stop="12n"):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH: the phases tests can't run"
    deck = tmp_path / "ph.sp"
    out = tmp_path / "ph.txt"
    names = " ".join(f"v(a{k}) v(b{k})" for k in range(8))
    deck.write_text(f"""* phases against phases_fn
.param vdd=1.8
.include {ROOT}/bench/parts/phases.sp
.include {ROOT}/bench/parts/phases_fn.sp
Xa a0 a1 a2 a3 a4 a5 a6 a7 phases
Xb b0 b1 b2 b3 b4 b5 b6 b7 phases_fn
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 1p {stop} 0 1p
wrdata {out} {names}
quit
.endc
.end
""")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert out.exists(), "ngspice wrote no data"
    data = np.loadtxt(out, skiprows=1)
    t = data[:, 0]
    a = data[:, 1::2]
    b = data[:, 2::2]
    return t, a, b


def value_at(t, v, when):
    return float(np.interp(when, t, v))


@pytest.fixture(scope="module")
def waves(tmp_path_factory):
    return run(tmp_path_factory.mktemp("phases"))


def test_behavioural_phases_equal_the_pulse_phases(waves):
    t, a, b = waves
    assert len(t) > 10000 and t[-1] == pytest.approx(12e-9)
    assert np.max(np.abs(a - b)) < 1e-9


@pytest.mark.parametrize("k, when, expect", [
    (0, 0.5e-9, 1.4),              # PH0 low before its first edge
    (0, 1.075e-9, 1.6),            # half way up its first rise
    (0, 1.5e-9, 1.8),              # high
    (0, 2.075e-9, 1.6),            # half way down (falls at t0 + per/2)
    (0, 2.5e-9, 1.4),              # low again
    (4, 1.075e-9, 1.6),            # PH4, the complement, half way down
    (4, 1.5e-9, 1.4),
    (3, 1.7e-9, 1.4),              # PH3 low until t0 + 750 ps
    (3, 1.825e-9, 1.6),            # then half way up
    (3, 9.825e-9, 1.6),            # four periods later the same
    (7, 9.825e-9, 1.6),
    (7, 10.5e-9, 1.4),
])
def test_behavioural_phases_known_answers(waves, k, when, expect):
    t, a, b = waves
    assert value_at(t, b[:, k], when) == pytest.approx(expect, abs=1e-6)
