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


# --- bench/model/margin.py: the transistor side from a lane raw file, and the comparison with the model ----

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import importlib.util  # noqa: E402

from measure import rawfile  # noqa: E402
from model import params as mp  # noqa: E402
from model.lane import LaneModel  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_margin_cli", ROOT / "bench" / "model" / "margin.py")
cli = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cli)
CLOCKS = ("v(xafe.ckd0)", "v(xafe.ckd1)", "v(xafe.ckd2)", "v(xafe.ckd3)")
VDD = 1.8


def clock_wave(t, rises, edge=40e-12, high=1e-9):
    """0..VDD pulses whose rising 50 % crossings are at `rises`, linear edges of `edge`, `high` long."""
    knots_t, knots_v = [t[0]], [0.0]
    for r in rises:
        knots_t += [r - edge / 2, r + edge / 2, r + high - edge / 2, r + high + edge / 2]
        knots_v += [0.0, VDD, VDD, 0.0]
    knots_t.append(t[-1])
    knots_v.append(0.0)
    return np.interp(t, knots_t, knots_v)


def data_wave(t, crossings, slope_s=20e-12, level=0.2):
    """A differential that crosses zero at each of `crossings`, rising and falling in turn, linear through 0."""
    kt, kv = [], []
    sign = 1.0
    for c in crossings:
        kt += [c - slope_s, c + slope_s]
        kv += [-sign * level, sign * level]
        sign = -sign
    return np.interp(t, kt, kv)


def write_lane_raw(path, clock_phases, t_end=60e-9, dt=1e-12, drop=None, binary=True):
    """A lane-like raw file: crossings at 100 ps + n UI, +-10 ps in turn; clock i rising at its phase + n 2 ns."""
    t = np.arange(0.0, t_end, dt)
    n = np.arange(int(t_end / UI) + 2)
    cross = 100e-12 + n * UI + np.tile([-10e-12, 10e-12], len(n))[: len(n)]
    d = data_wave(t, cross)
    vec = {"v(xafe.sp)": 1.2 + d / 2, "v(xafe.sn)": 1.2 - d / 2}
    for name, ph in zip(CLOCKS, clock_phases):
        vec[name] = clock_wave(t, ph + np.arange(int(t_end / 2e-9) + 1) * 2e-9)
    if drop:
        vec.pop(drop)
    rawfile.write_raw(path, t, vec, binary=binary)
    return path


def synth_params_file(tmp_path, **changes):
    path = tmp_path / "params.json"
    mp.save(model_synth.params(**changes), path, "tests/test_model_margin.py: synthetic parameters")
    return path


# clock edges (s after each 2 ns cycle's start) and, with a 20 ps aperture, each sampler's instant phase after
# the crossings' mean (100 ps): D0 390 -> 290 ps (left 280, right 200); D1 720 -> 120 (110, 370);
# D2 1370 -> 270 (260, 220); D3 1770 -> 170 (160, 320). Worst: D1, 110 ps.
PHASES = (370e-12, 700e-12, 1350e-12, 1750e-12)
EXPECT = {"D0": (280e-12, 200e-12), "D1": (110e-12, 370e-12), "D2": (260e-12, 220e-12), "D3": (160e-12, 320e-12)}


@pytest.mark.parametrize("binary", [True, False])
def test_transistor_margin_known_answer(tmp_path, binary):
    raw = write_lane_raw(tmp_path / "lane.raw", PHASES, binary=binary)
    p = model_synth.params(aperture_s=20e-12)
    m = cli.transistor_margin(raw, p, VDD, (20e-9, 58e-9))
    got = {d["sampler"]: (d["left_s"], d["right_s"]) for d in m["samplers"]}
    for name, (left, right) in EXPECT.items():
        assert got[name] == pytest.approx((left, right), abs=0.2e-12), name
    assert m["worst_sampler"] == "D1" and m["worst_s"] == pytest.approx(110e-12, abs=0.2e-12)
    assert m["band_s"] == pytest.approx(20e-12, abs=0.2e-12)


def test_transistor_margin_worst_in_the_other_order(tmp_path):
    # D1 and D3 the other way: D3 at 1200 + 20 -> 120 ps (left 110), the worst; D1 at 1270 -> 170 (160, 320)
    phases = (370e-12, 1250e-12, 1350e-12, 1200e-12)
    raw = write_lane_raw(tmp_path / "lane.raw", phases)
    m = cli.transistor_margin(raw, model_synth.params(aperture_s=20e-12), VDD, (20e-9, 58e-9))
    assert m["worst_sampler"] == "D3" and m["worst_s"] == pytest.approx(110e-12, abs=0.2e-12)
    d1 = m["samplers"][1]
    assert (d1["left_s"], d1["right_s"]) == pytest.approx((160e-12, 320e-12), abs=0.2e-12)


def test_cli_prints_both_margins_and_the_error(tmp_path, capsys):
    raw = write_lane_raw(tmp_path / "lane.raw", PHASES)
    params = synth_params_file(tmp_path, aperture_s=20e-12)
    rc = cli.main([str(params), "--code", "7", "--offset", "0", "--raw", str(raw), "--vdd", str(VDD),
                   "--window", "20e-9", "58e-9"])
    out = capsys.readouterr().out
    assert rc == 0
    got = {k.strip(): float(v) for k, v in (line.split("=") for line in out.splitlines())}
    model = model_margin(mp.load(params), 7, 0, window=(20e-9, 58e-9))
    assert got["transistor_margin_ps"] == pytest.approx(110, abs=0.2)
    assert got["model_margin_ps"] == pytest.approx(1e12 * model["worst_s"], abs=0.01)
    assert got["margin_error_pct"] == pytest.approx(100 * abs(model["worst_s"] - 110e-12) / 110e-12, abs=0.3)


def test_raw_made_from_the_model_agrees_with_the_model(tmp_path):
    # the model's own waveform and clocks written as a lane raw file: the two margins must agree
    p = model_synth.params(aperture_s=20e-12, clk_delay_s=40e-12)
    code, offset, window = 7, 1, (20e-9, 50e-9)
    lane = LaneModel(p, noise=False, rj_rms_s=0.0, droop=False)
    t = np.arange(18e-9, 52e-9, 1e-12)
    y = np.concatenate([lane.waveform(t[i:i + 2000]) for i in range(0, len(t), 2000)])
    from model import codemap
    u = lane._unwrapped(codemap.rotator_codes(code, offset))
    edges = np.array([lane.clock_edges(u, n) for n in range(8, 27)]) - p.aperture_s
    vec = {"v(xafe.sp)": 1.2 + y / 2, "v(xafe.sn)": 1.2 - y / 2}
    for name, j in zip(CLOCKS, (1, 3, 5, 7)):
        vec[name] = clock_wave(t, edges[:, j], high=0.9e-9)
    rawfile.write_raw(tmp_path / "lane.raw", t, vec)
    tm = cli.transistor_margin(tmp_path / "lane.raw", p, VDD, window)
    mm = model_margin(p, code, offset, window=window, droop=False)
    assert tm["worst_s"] == pytest.approx(mm["worst_s"], abs=0.3e-12)
    assert tm["worst_sampler"] == mm["worst_sampler"]
    # offset 1 puts the data samplers 290 ps after the crossings (test above: 210 ps right); 60 ps later here
    assert mm["worst_s"] == pytest.approx(210e-12 - 60e-12, abs=0.3e-12)


@pytest.mark.parametrize("case", ["no_file", "no_clock", "garbled", "no_vdd", "empty_window", "no_params"])
def test_cli_fails_on_missing_or_garbled_input(tmp_path, case, capsys):
    params = synth_params_file(tmp_path)
    raw = tmp_path / "lane.raw"
    args = [str(params), "--code", "7", "--offset", "0", "--raw", str(raw), "--vdd", str(VDD),
            "--window", "20e-9", "58e-9"]
    if case != "no_file":
        write_lane_raw(raw, PHASES, drop="v(xafe.ckd2)" if case == "no_clock" else None)
    if case == "garbled":
        raw.write_bytes(raw.read_bytes()[:-5000])
    if case == "no_vdd":
        i = args.index("--vdd")
        del args[i:i + 2]
    if case == "empty_window":
        args[-2:] = ["70e-9", "80e-9"]
    if case == "no_params":
        args[0] = str(tmp_path / "none.json")
    assert cli.main(args) == 1
    err = capsys.readouterr().err
    assert err.startswith("margin: ")
    if case == "no_clock":
        assert "xafe.ckd2" in err
