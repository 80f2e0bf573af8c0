"""bench/parts/phases_fn.sp (the bench phases without breakpoints) against bench/parts/phases.sp (PULSE
sources), through plain `ngspice -b`, one thread, in a tmp folder: the same eight waveforms. Fails, not
skips, when ngspice is missing."""

import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PARTS = ROOT / "bench" / "parts"


def run(tmp_path, vdd=1.8, t_end=9e-9):
    deck = tmp_path / "phases.sp"
    deck.write_text(f"""phases_fn against phases
.param vdd={vdd}
.include {PARTS / 'phases.sp'}
.include {PARTS / 'phases_fn.sp'}
Xa a0 a1 a2 a3 a4 a5 a6 a7 phases
Xb b0 b1 b2 b3 b4 b5 b6 b7 phases_fn
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {t_end} 0 1p
wrdata {tmp_path / 'out.txt'} {' '.join(f'v(a{k}) v(b{k})' for k in range(8))}
quit
.endc
.end
""")
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    res = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert res.returncode == 0, res.stdout + res.stderr
    data = np.loadtxt(tmp_path / "out.txt", skiprows=1)
    return data[:, 0], data[:, 1::2], data[:, 2::2]


def test_the_two_parts_give_the_same_phases(tmp_path):
    t, a, b = run(tmp_path)
    assert t[-1] > 8.9e-9 and a.shape == (t.size, 8)
    assert np.max(np.abs(a - b)) < 1e-6
    # the waveform itself (no load: the pins are the sources): PH0 low (VDD - 0.4 V) until t0 = 1 ns, at
    # mid-swing 75 ps later, high from 1.15 ns to 2 ns; PH4 its complement; PH1 250 ps after PH0
    v = lambda k, when: np.interp(when, t, b[:, k])
    assert abs(v(0, 0.5e-9) - 1.4) < 1e-9 and abs(v(0, 1.075e-9) - 1.6) < 1e-6 and abs(v(0, 1.5e-9) - 1.8) < 1e-9
    assert abs(v(4, 1.5e-9) - 1.4) < 1e-9 and abs(v(1, 1.325e-9) - 1.6) < 1e-6
    assert abs(v(0, 3.075e-9) - 1.6) < 1e-6 and abs(v(0, 2.075e-9) - 1.6) < 1e-6   # period 2 ns, falls at 2 ns
