"""The bench transmitter (bench/tx.py): levels, bit timing and edges, from its PWL and from ngspice."""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import tx
from measure.prbs import prbs7

BENCH = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench")


def _wave(pts):
    t = np.array([p[0] for p in pts])
    v = np.array([p[1] for p in pts])
    assert np.all(np.diff(t) > 0), "PWL times must increase"
    return lambda x: np.interp(x, t, v)


def test_sent_bits_are_prbs7():
    assert tx.sent_bits(50, 0x35) == prbs7(50, 0x35)
    assert tx.sent_bits(300) == prbs7(300, 0x7F)


@pytest.mark.parametrize("bits,seed", [(0, 0x7F), (-3, 0x7F), (2.5, 0x7F), (10, 0), (10, 128), (10, -1)])
def test_bad_count_or_seed_fails(bits, seed, tmp_path):
    with pytest.raises(ValueError):
        tx.tx_subckt(bits=bits, seed=seed)
    with pytest.raises(ValueError):
        tx.write_tx(str(tmp_path / "tx.sp"), bits=bits, seed=seed)


def test_pwl_levels_and_edges():
    ui, edge, t0 = 500e-12, 30e-12, 2e-9
    bits = tx.sent_bits(127, 0x7F)
    w = _wave(tx.pwl_points(bits, ui, edge, t0, 1.925, 0.475))
    mid = t0 + (np.arange(len(bits)) + 0.5) * ui
    assert np.allclose(w(mid), np.where(np.array(bits) == 1, 1.925, 0.475))
    # The first bit's level is held from 0 to t0.
    assert np.allclose(w(np.linspace(0, t0, 9)), 1.925 if bits[0] else 0.475)
    # First change of bit: the edge starts at the bit boundary and ends `edge` later, linear between.
    n = next(i for i in range(1, len(bits)) if bits[i] != bits[i - 1])
    tb = t0 + n * ui
    lo, hi = (0.475, 1.925) if bits[n] else (1.925, 0.475)
    assert w(tb) == pytest.approx(lo) and w(tb + edge) == pytest.approx(hi)
    assert w(tb + edge / 2) == pytest.approx((lo + hi) / 2)
    assert w(tb + edge / 4) == pytest.approx(lo + (hi - lo) / 4)


def test_subckt_text_and_command_line(tmp_path):
    out = tmp_path / "tx.sp"
    subprocess.run([sys.executable, os.path.join(BENCH, "tx.py"), str(out), "--bits", "20", "--seed", "0x35"],
                   check=True)
    text = out.read_text()
    assert ".subckt tx TXP TXN" in text and ".ends tx" in text
    assert "Rtxp sp TXP 50" in text and "Rtxn sn TXN 50" in text
    bad = subprocess.run([sys.executable, os.path.join(BENCH, "tx.py"), str(tmp_path / "b.sp"), "--seed", "0"],
                         capture_output=True)
    assert bad.returncode != 0 and not (tmp_path / "b.sp").exists()


def test_levels_into_matched_load_in_ngspice(tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH"
    bits = tx.write_tx(str(tmp_path / "tx.sp"), bits=16, seed=0x7F)
    deck = (
        "* tx into a matched 100 ohm differential load\n.include tx.sp\nXtx p n tx\nRl p n 100\n"
        ".control\nset num_threads=1\ntran 1p 10.5n 0 1p\n"
        "wrdata w.txt v(p) v(n)\n.endc\n.end\n"
    )
    (tmp_path / "d.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp_path, check=True, capture_output=True)
    a = np.loadtxt(tmp_path / "w.txt")
    t, vp, vn = a[:, 0], a[:, 1], a[:, 3]
    mid = 2e-9 + (np.arange(16) + 0.5) * 500e-12
    vd = np.interp(mid, t, vp - vn)
    vc = np.interp(mid, t, (vp + vn) / 2)
    # 1.45 Vppd into a matched load: +-0.725 V differential (each side +-0.3625 V); 1 means TXP high.
    assert np.allclose(vd, np.where(np.array(bits) == 1, 0.725, -0.725), atol=1e-4)
    assert np.allclose(np.interp(mid, t, vp), 1.2 + np.where(np.array(bits) == 1, 0.3625, -0.3625), atol=1e-4)
    assert np.allclose(vc, 1.2, atol=1e-4)
    # The first change of bit crosses zero half an edge (15 ps) after its boundary.
    n = next(i for i in range(1, 16) if bits[i] != bits[i - 1])
    tb = 2e-9 + n * 500e-12
    sel = (t > tb - 50e-12) & (t < tb + 50e-12)
    d = (vp - vn)[sel] * (1 if bits[n] else -1)
    k = np.argmax(d > 0)
    tc = np.interp(0.0, d[k - 1:k + 1], t[sel][k - 1:k + 1])
    assert abs(tc - (tb + 15e-12)) < 2e-12


@pytest.mark.parametrize("ui", [1e-9, 2e-9])
def test_lower_modes_ui_from_the_command_line(tmp_path, ui):
    # HR (1 ns) and FR (2 ns) as the lane writes them: `--ui`, the same 30 ps edges, PRBS7 from 127
    out = tmp_path / "tx.sp"
    subprocess.run([sys.executable, os.path.join(BENCH, "tx.py"), str(out), "--bits", "274", "--seed", "127",
                    "--ui", repr(ui), "--t0", "2e-9"], check=True)
    text = out.read_text()
    assert f"bits=274 seed=0x7F ui={ui:.4g} edge=3e-11" in text
    body = text.split("Vtxp sp 0 PWL(\n", 1)[1].split(" )", 1)[0]
    pts = [tuple(float(x) for x in line[2:].split()) for line in body.splitlines()]
    w = _wave(pts)
    bits = prbs7(274, 127)
    mid = 2e-9 + (np.arange(274) + 0.5) * ui
    assert np.allclose(w(mid), np.where(np.array(bits) == 1, 1.925, 0.475), atol=1e-6)
    # every change starts on a boundary of the mode's UI and lasts 30 ps; the PWL ends at the last bit's end
    starts = [t for (t, v), (t2, v2) in zip(pts, pts[1:]) if v != v2]
    assert len(starts) == sum(b != a for a, b in zip(bits, bits[1:]))
    k = (np.array(starts) - 2e-9) / ui
    assert np.allclose(k, np.round(k), atol=1e-6)
    assert all(t2 - t == pytest.approx(30e-12) for (t, v), (t2, v2) in zip(pts, pts[1:]) if v != v2)
    assert pts[-1][0] == pytest.approx(2e-9 + 274 * ui)
