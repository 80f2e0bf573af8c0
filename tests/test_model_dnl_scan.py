"""bench/model/dnl_scan.py: the table's deviation from the ideal line scales by s, and its INL / DNL figures."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
import dnl_scan  # noqa: E402
from model import params as mp  # noqa: E402

STEP_PS = 2000.0 / 64


def table(shift_code=None, shift_ps=0.0):
    t = 500e-12 + np.arange(64) * dnl_scan.STEP
    if shift_code is not None:
        t[shift_code] += shift_ps * 1e-12
    return t.tolist()


@pytest.mark.parametrize("code, ps", [(10, 5.0), (40, -3.0)])
def test_one_code_off_line(code, ps):
    inl, dnl, step = dnl_scan.lin(table(code, ps))
    assert inl == pytest.approx(abs(ps), abs=1e-9)
    assert dnl == pytest.approx(abs(ps), abs=1e-9)
    assert step == pytest.approx(STEP_PS + abs(ps), abs=1e-9)


def test_scale_multiplies_inl_and_dnl():
    t = table(10, 5.0)
    t[33] -= 2e-12
    base = dnl_scan.lin(t)
    for s in (0.0, 1.0, 2.0, 3.5):
        inl, dnl, _ = dnl_scan.lin(dnl_scan.scaled(t, s))
        assert inl == pytest.approx(s * base[0], abs=1e-9) and dnl == pytest.approx(s * base[1], abs=1e-9)
    assert np.allclose(dnl_scan.scaled(t, 1.0), t, atol=1e-21, rtol=0)
    # the line through the table's mean is kept: the mean delay does not move
    assert np.mean(dnl_scan.scaled(t, 2.0)) == pytest.approx(np.mean(t), abs=1e-21)


def test_missing_params_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["dnl_scan.py", str(tmp_path / "none.json"), str(tmp_path / "o.jsonl"), "1"])
    with pytest.raises(mp.ParamsError):
        dnl_scan.main()
