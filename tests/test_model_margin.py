"""Sampling margin: instants against the eye's crossings, on synthetic crossings and on the ideal model."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model.margin import margin_from_instants, model_margin  # noqa: E402

UI = 500e-12


def test_margin_is_the_nearer_crossing_band_edge():
    # crossings spread +-10 ps about 100 ps (mod UI); samplers at 300, 320, 380, 150 ps after them
    cross = 100e-12 + np.arange(50) * UI + np.tile([-10e-12, 10e-12], 25)
    inst = [np.array([300e-12 + 10 * UI]), np.array([320e-12]), np.array([380e-12]), np.array([150e-12])]
    m = margin_from_instants(inst, cross, UI)
    got = {d["sampler"]: (d["left_s"], d["right_s"]) for d in m["samplers"]}
    assert got["D0"] == pytest.approx((190e-12, 290e-12))
    assert got["D2"] == pytest.approx((270e-12, 210e-12))
    assert got["D3"] == pytest.approx((40e-12, 440e-12))
    assert m["worst_sampler"] == "D3" and m["worst_s"] == pytest.approx(40e-12)
    assert m["band_s"] == pytest.approx(20e-12)
    # the other order: D0 worst
    inst2 = [inst[3], inst[1], inst[2], inst[0]]
    m2 = margin_from_instants(inst2, cross, UI)
    assert m2["worst_sampler"] == "D0" and m2["worst_ui"] == pytest.approx(40e-12 / UI)


def test_each_sampler_counts_its_worst_instant():
    cross = np.arange(20) * UI
    inst = [np.array([250e-12, 260e-12, 100e-12]), np.array([250e-12])] * 2
    m = margin_from_instants(inst, cross, UI)
    assert m["samplers"][0]["margin_s"] == pytest.approx(100e-12)


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        margin_from_instants([np.array([1e-10])] * 3, np.arange(5) * UI, UI)
    with pytest.raises(ValueError):
        margin_from_instants([np.array([1e-10])] * 4, np.array([0.0]), UI)
    with pytest.raises(ValueError):
        margin_from_instants([np.array([])] * 4, np.arange(5) * UI, UI)


@pytest.mark.parametrize("offset,expect", [(0, 241.25e-12), (-1, 227.5e-12), (1, 210e-12)])
def test_model_margin_of_the_ideal_lane(offset, expect):
    # crossings at 210 ps after each bit start; code 7 puts D0 at 468.75 ps, 258.75 ps after a crossing
    m = model_margin(model_synth.params(), 7, offset, window=(20e-9, 60e-9), droop=False)
    assert m["worst_s"] == pytest.approx(expect, abs=0.3e-12)
    assert m["band_s"] < 0.5e-12
