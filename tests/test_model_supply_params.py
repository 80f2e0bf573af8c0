"""build_params.supply on the supply gain deck's measure.log: one code an octant (bench/model/supply_gain.sp)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT))
import build_params as bp  # noqa: E402


def _log(folder, sens, missing=None, garble=None, timed=None):
    rot = 300e-12 + np.arange(64) * 31.25e-12
    lines = []
    for c, s in zip(range(4, 64, 8), sens):
        if c == missing:
            continue
        lines.append(f"sens_c{c}_ps_per_mv = {s}")
        if timed is None or c in timed:
            lines.append(f"delay_c{c}_ps = {1e12 * ((rot[c] + 150e-12 + 0.1e-12 * c) % 2e-9)}")
    lines += ["i_rotator_ua = 800", "i_clkbuf_ua = 60"]
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(garble, garble.replace("=", "= x"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "measure.log").write_text(text)
    return rot


@pytest.mark.parametrize("order", [(0.39, 0.41), (0.41, 0.39)])
def test_worst_octant_code_in_both_orders(tmp_path, order):
    sens = [0.38] * 8
    sens[2], sens[6] = order
    rot = _log(tmp_path, sens)
    v, extra = bp.supply(tmp_path, rot)
    assert v["supply_gain_s_per_v"] == pytest.approx(-0.41e-9)
    assert extra["supply_codes"] == 8
    # clk_delay: the mean of 150 ps + 0.1 ps x code over the octant codes (32 on average)
    assert v["clk_delay_s"] == pytest.approx(150e-12 + 3.2e-12, abs=1e-15)


def test_a_missing_octant_code_fails(tmp_path):
    rot = _log(tmp_path, [0.4] * 8, missing=28)
    with pytest.raises(bp.FitError):
        bp.supply(tmp_path, rot)


def test_a_garbled_delay_fails(tmp_path):
    rot = _log(tmp_path, [0.4] * 8, garble="delay_c20_ps =")
    with pytest.raises(bp.FitError):
        bp.supply(tmp_path, rot)


def test_one_timed_code_sets_the_clock_path(tmp_path):
    rot = _log(tmp_path, [0.4] * 8, timed=[4])
    v, extra = bp.supply(tmp_path, rot)
    assert v["clk_delay_s"] == pytest.approx(150e-12 + 0.4e-12, abs=1e-15)
    assert extra["supply_timed_codes"] == 1


def test_no_timed_code_fails(tmp_path):
    rot = _log(tmp_path, [0.4] * 8, timed=[])
    with pytest.raises(bp.FitError):
        bp.supply(tmp_path, rot)
