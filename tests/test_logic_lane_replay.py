"""bench/logic/lane_replay.py: the transistor lane's D0..D7 replayed into the RTL's data output.

Pure parts (the mode's data samples, the port's place among them, the figures of a made-up record), then runs
of the RTL in Icarus on small raw files made here (a CLK250 square wave and D0..D7 / E0..E7 carrying PRBS7,
the layout of the lane's raw file): a known answer (every bit counted, none wrong), one flipped bit (one error,
the port still equal to the samples), a lost transfer (errors), in HR too; a missing raw file and a garbled
output level fail."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "bench" / "logic", ROOT / "bench"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import dataport  # noqa: E402
import lane_replay  # noqa: E402
from measure import rawfile  # noqa: E402

PY = str(ROOT / ".venv" / "bin" / "python")
SCRIPT = str(ROOT / "bench" / "logic" / "lane_replay.py")
VDD = 1.8
PERIOD = 4e-9


def write_lane_raw(path, d_bits, e_bits=None, garble=None):
    """A raw file of len(d_bits) // 8 CLK250 cycles from t = 4 ns: D0..D7 of cycle j = d_bits[8j..8j+7],
    settled from the clock's rise to the next (sampled at mid-period), E likewise (0 if not given)."""
    n = len(d_bits) // 8
    e_bits = e_bits if e_bits is not None else [0] * len(d_bits)
    t, clk, d, e = [], [], [[] for _ in range(8)], [[] for _ in range(8)]
    for j in range(n):
        t0 = 4e-9 + j * PERIOD
        for dt, c in ((0.0, 0.0), (0.05e-9, VDD), (2.0e-9, VDD), (2.05e-9, 0.0)):
            t.append(t0 + dt)
            clk.append(c)
            for i in range(8):
                d[i].append(VDD * d_bits[8 * j + i])
                e[i].append(VDD * e_bits[8 * j + i])
    vec = {"v(clk250)": clk}
    vec.update({f"v(d{i})": d[i] for i in range(8)})
    vec.update({f"v(e{i})": e[i] for i in range(8)})
    if garble is not None:
        vec["v(d3)"][garble] = VDD / 2
    rawfile.write_raw(path, np.array(t), {k: np.array(v) for k, v in vec.items()})
    return 4e-9, 4e-9 + n * PERIOD


def run(args, tmp):
    return subprocess.run([PY, SCRIPT, *map(str, args)], cwd=tmp, capture_output=True, text=True, timeout=300)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        out[name] = int(value)
    return out


# --- pure parts
def test_data_samples_per_mode():
    tr = [(0b10110010, 0), (0b01001101, 0xFF)]
    assert lane_replay.data_samples(tr, "qr") == [0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 1, 1, 0, 0, 1, 0]
    assert lane_replay.data_samples(tr, "hr") == [1, 0, 1, 1, 0, 1, 0, 0]       # D1 D3 D5 D7
    assert lane_replay.data_samples(tr, "fr") == [0, 1, 1, 0]                   # D3 D7


def test_compare_port():
    s = [int(b) for b in dataport.prbs7(100)]
    assert lane_replay.compare_port(s[17:60], s) == (17, 0)
    bad = list(s[17:60])
    bad[5] ^= 1
    assert lane_replay.compare_port(bad, s) == (17, 1)
    with pytest.raises(ValueError):
        lane_replay.compare_port(s + [0], s)
    with pytest.raises(ValueError):
        lane_replay.compare_port([], s)


def test_figures_of_a_record():
    bits = dataport.prbs7(8 * 40)
    tr = [(sum(bits[8 * j + i] << i for i in range(8)), 0) for j in range(40)]
    words = [sum(bits[16 * j + i] << i for i in range(16)) for j in range(20)]
    first = 100
    # the port's valid word j, read at call first + 2 + 2 j (QR: per 1), holds transfers 2j - 2, 2j - 1 here
    port = [[first + 2 + 2 * j, words[j - 1] if 0 < j <= 20 else 0, 1, 0, 1] for j in range(23)]
    f = lane_replay.figures(dict(first_call=first, port=port), tr, "qr")
    assert f["replay_bit_errors"] == 0 and f["replay_port_mismatches"] == 0 and f["replay_flagged"] == 0
    assert f["replay_words"] == f["replay_bits"] // 16 and 15 <= f["replay_words"] <= 19
    with pytest.raises(lane_replay.ReplayError):
        lane_replay.figures(dict(first_call=first, port=port[:2]), tr, "qr")


# --- runs of the RTL
def test_known_answer_and_faults(tmp_path):
    bits = dataport.prbs7(8 * 40, state=0x35)
    w1, w2 = write_lane_raw(tmp_path / "lane.raw", bits, e_bits=bits)
    r = run([tmp_path / "lane.raw", "--vdd", VDD, "--window", w1, w2, "--code", 57, "--offset", 0,
             "--out", tmp_path / "ok"], tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["replay_transfers"] == 40
    assert f["replay_bits"] == 16 * f["replay_words"] and f["replay_words"] >= 15
    assert (f["replay_bit_errors"], f["replay_port_mismatches"], f["replay_flagged"]) == (0, 0, 0)
    # one D bit flipped in the middle: one error at the port, which still gives the lane's samples
    flipped = list(bits)
    flipped[8 * 20 + 3] ^= 1
    w1, w2 = write_lane_raw(tmp_path / "flip.raw", flipped)
    r = run([tmp_path / "flip.raw", "--vdd", VDD, "--window", w1, w2, "--code", 57, "--offset", 0,
             "--out", tmp_path / "flip"], tmp_path)
    f = figures(r.stdout)
    assert (f["replay_bit_errors"], f["replay_port_mismatches"]) == (1, 0)
    # a transfer lost on the lane: the port's bits no longer one run of PRBS7
    lost = bits[:8 * 20] + bits[8 * 21:] + bits[:8]
    w1, w2 = write_lane_raw(tmp_path / "lost.raw", lost)
    r = run([tmp_path / "lost.raw", "--vdd", VDD, "--window", w1, w2, "--code", 57, "--offset", 0,
             "--out", tmp_path / "lost"], tmp_path)
    f = figures(r.stdout)
    assert f["replay_bit_errors"] > 10 and f["replay_port_mismatches"] == 0


def test_known_answer_hr(tmp_path):
    # HR: the data samples are D1 D3 D5 D7 (PRBS7 on them, the even outputs their edges)
    data = dataport.prbs7(4 * 48, state=0x11)
    bits = []
    for j in range(48):
        for i in range(4):
            bits += [data[4 * j + i], data[4 * j + i]]      # edge sample = data sample here
    w1, w2 = write_lane_raw(tmp_path / "hr.raw", bits)
    r = run([tmp_path / "hr.raw", "--vdd", VDD, "--window", w1, w2, "--code", 49, "--offset", 0,
             "--mode", "hr", "--out", tmp_path / "hr"], tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["replay_bits"] >= 128 and (f["replay_bit_errors"], f["replay_port_mismatches"]) == (0, 0)


def test_missing_and_garbled_raw_fail(tmp_path):
    r = run([tmp_path / "none.raw", "--vdd", VDD, "--window", 4e-9, 100e-9, "--code", 1, "--offset", 0,
             "--out", tmp_path / "none"], tmp_path)
    assert r.returncode == 1 and "lane_replay" in r.stderr and "replay_bits" not in r.stdout
    bits = dataport.prbs7(8 * 30)
    w1, w2 = write_lane_raw(tmp_path / "g.raw", bits, garble=42)
    r = run([tmp_path / "g.raw", "--vdd", VDD, "--window", w1, w2, "--code", 1, "--offset", 0,
             "--out", tmp_path / "g"], tmp_path)
    assert r.returncode == 1 and "neither 0 nor 1" in r.stderr
