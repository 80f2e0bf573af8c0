"""lane_report.py end to end on synthetic raw files in the reader's format."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import nrz_waveform, slot_jitter
from measure.prbs import prbs7
from measure.rawfile import write_raw

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "measure" / "lane_report.py"
VDD, UI, SEED, T0 = 1.8, 500e-12, 127, 0.3e-9
PER = 8 * UI                                  # CLK250
FIRST = 1e-9                                  # first clock rise starts here, 50 ps ramp
CYCLES = 40
T1, T2 = FIRST + 2 * PER, FIRST + 38 * PER    # keeps the cycles 2..37 (sampled at edge + 2 ns)
KEPT = 36 * 8
# eye: boundary spreads per slot; slot s opening = 1 + lo[s+1] - hi[s]: 1.0, 0.85, 0.9, 0.85; fold 0.8
EYE_RANGES = [(-0.1, 0.0), (0.0, 0.1), (-0.05, 0.05), (-0.05, 0.05)]
NAMES = ["bits_checked", "bit_errors", "bit_delay", "eye_width_ui", "eye_width_all_ui", "eye_width_20mv_ui",
         "eye_width_p20mv_ui", "eye_width_m20mv_ui", "energy_pj_per_bit"]


def lane_file(path, words, isup=5e-3, garble=(0, 39), points=None, drop=()):
    """Clock, eight data outputs holding `words` (one row a cycle), eye at the samplers, supply."""
    edges = FIRST + PER * np.arange(CYCLES)
    tc, vc = [0.0], [0.0]
    for e in edges:
        tc += [e, e + 50e-12, e + PER / 2, e + PER / 2 + 50e-12]
        vc += [0, VDD, VDD, 0]
    data = []
    for col in range(8):
        td, vd = [0.0], [0.0]
        for n, e in enumerate(edges):
            level = 0.9 if (n in garble and col == 3) else VDD * words[n][col]
            td += [e + 300e-12, e + 350e-12]
            vd += [vd[-1], level]
        data.append((td, vd))
    nbits = int((edges[-1] + PER - T0) / UI) + 1
    bits = prbs7(nbits, SEED)
    te, ve = nrz_waveform(bits, T0, UI, slot_jitter(bits, EYE_RANGES, start=40))
    t = np.unique(np.concatenate([tc] + [d[0] for d in data] + [te, [edges[-1] + PER]]))
    t = t[t >= 0]
    if points is not None:
        t = t[:points]
    vectors = {"v(clk250)": np.interp(t, tc, vc)}
    for col, (td, vd) in enumerate(data):
        vectors[f"v(d{col})"] = np.interp(t, td, vd)
    eye = np.interp(t, te, ve)
    vectors.update({"v(sp)": 1.6 + 0.1 * eye, "v(sn)": 1.6 - 0.1 * eye,
                    "v(vdd_die)": np.full(t.size, 1.75), "v(vss_die)": np.full(t.size, 0.05),
                    "i(vmeas)": np.full(t.size, isup)})
    write_raw(path, t, {name: v for name, v in vectors.items() if name not in drop})
    return path


def sent_words(delay, flips=(), invert=False):
    bits = np.array(prbs7(CYCLES * 8 + delay, SEED)[delay:])
    bits[list(flips)] ^= 1
    return (1 - bits if invert else bits).reshape(CYCLES, 8)


def run(raw, *extra, window=(T1, T2), min_bits=254, t0=T0):
    start = [] if t0 is None else ["--t0", repr(t0)]
    args = [sys.executable, str(SCRIPT), str(raw), "--vdd", "1.8", "--seed", str(SEED), "--ui", "500e-12",
            *start, "--window", repr(window[0]), repr(window[1]), "--min-bits", str(min_bits), *extra]
    return subprocess.run(args, capture_output=True, text=True, timeout=60)


def figures(proc, names=NAMES):
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == names
    return {name: float(line.split(" = ")[1]) for name, line in zip(names, lines)}


def test_clean_lane(tmp_path):
    f = figures(run(lane_file(tmp_path / "lane.raw", sent_words(5))))
    assert (f["bits_checked"], f["bit_errors"], f["bit_delay"]) == (KEPT, 0, (16 + 5) % 127)
    assert f["eye_width_ui"] == pytest.approx(0.85, abs=1e-5)
    assert f["eye_width_all_ui"] == pytest.approx(0.8, abs=1e-5)
    assert f["energy_pj_per_bit"] == pytest.approx(1.7 * 5e-3 * UI * 1e12, rel=1e-5)


def test_eye_at_the_sampler_threshold(tmp_path):
    # the eye's ramps (0.1 UI from -0.2 V to +0.2 V differential) cross +-20 mV 0.005 UI from 0 V: each
    # side narrows by at most 0.01 UI; the two sides swap with the eye's inputs
    raw = lane_file(tmp_path / "lane.raw", sent_words(5))
    f = figures(run(raw, t0=None))
    for side in ("p", "m"):
        assert 0.85 - 0.01 - 1e-3 <= f[f"eye_width_{side}20mv_ui"] <= f["eye_width_ui"] + 1e-3
    assert f["eye_width_20mv_ui"] == min(f["eye_width_p20mv_ui"], f["eye_width_m20mv_ui"])
    g = figures(run(raw, "--eye-pos", "v(sn)", "--eye-neg", "v(sp)", t0=None))
    assert (g["eye_width_p20mv_ui"], g["eye_width_m20mv_ui"]) == (f["eye_width_m20mv_ui"], f["eye_width_p20mv_ui"])
    # at 0 V it is the eye itself; beyond the 0.2 V swing it is closed, 0, and not an error
    zero = [n.replace("20mv", "0mv") for n in NAMES]
    assert figures(run(raw, "--eye-threshold", "0", t0=None), zero)["eye_width_0mv_ui"] == pytest.approx(
        f["eye_width_ui"], abs=2e-3)
    wide = [n.replace("20mv", "300mv") for n in NAMES]
    h = figures(run(raw, "--eye-threshold", "0.3", t0=None), wide)
    assert (h["eye_width_300mv_ui"], h["eye_width_p300mv_ui"], h["eye_width_m300mv_ui"]) == (0, 0, 0)
    assert h["bit_errors"] == 0 and h["eye_width_ui"] == f["eye_width_ui"]


def test_boundary_from_the_crossings(tmp_path):
    # as the lane runs it: no --t0, the boundary comes from the eye's own crossings; the same figures
    f = figures(run(lane_file(tmp_path / "lane.raw", sent_words(5)), t0=None))
    assert (f["bits_checked"], f["bit_errors"]) == (KEPT, 0)
    assert f["eye_width_ui"] == pytest.approx(0.85, abs=1e-5)
    assert f["eye_width_all_ui"] == pytest.approx(0.8, abs=1e-5)


def test_two_planted_errors(tmp_path):
    # bit 8*2 is the first one kept; flips at kept bits 0 and 200, and one in a cycle left out
    f = figures(run(lane_file(tmp_path / "lane.raw", sent_words(5, flips=(16, 216, 3)))))
    assert (f["bits_checked"], f["bit_errors"], f["bit_delay"]) == (KEPT, 2, 21)


def test_delayed_copy_matches(tmp_path):
    f = figures(run(lane_file(tmp_path / "lane.raw", sent_words(77))))
    assert (f["bit_errors"], f["bit_delay"]) == (0, (16 + 77) % 127)


def test_inverted_copy_has_many_errors(tmp_path):
    f = figures(run(lane_file(tmp_path / "lane.raw", sent_words(5, invert=True))))
    assert 0.4 * KEPT < f["bit_errors"] < 0.6 * KEPT


def test_named_vectors_and_one_supply_node(tmp_path):
    raw = lane_file(tmp_path / "lane.raw", sent_words(5))
    swapped = ",".join(f"v(d{k})" for k in [1, 0, 2, 3, 4, 5, 6, 7])
    f = figures(run(raw, "--vsup", "v(vdd_die)", "--isup", "I(VMEAS)", "--clock", "v(clk250)"))
    assert f["energy_pj_per_bit"] == pytest.approx(1.75 * 5e-3 * UI * 1e12, rel=1e-5)
    assert figures(run(raw, "--data", swapped))["bit_errors"] >= 20     # D0, D1 differ in about half the words
    # the eye's sides swapped is the same eye; an eye measured at the wrong t0 is not
    f = figures(run(raw, "--eye-pos", "v(sn)", "--eye-neg", "v(sp)", "--t0", repr(T0 + 2 * UI)))
    assert f["eye_width_ui"] == pytest.approx(0.85, abs=1e-5)
    assert figures(run(raw, "--t0", repr(T0 + UI)))["eye_width_ui"] == pytest.approx(0.85, abs=1e-5)
    assert figures(run(raw, "--t0", repr(T0 + UI / 2)))["eye_width_ui"] < 0.3


@pytest.mark.parametrize("case, message", [
    ("empty", "empty capture"),
    ("missing vector", "no vector 'v(d7)'"),
    ("garbled cycle in window", "neither 0 nor 1"),
    ("too few bits", "bits received, need at least"),
    ("current sign swapped", "not positive"),
    ("window outside data", "outside the data"),
    ("no file", "no such raw file"),
    ("missing eye vector", "no vector 'v(sn)'"),
    ("negative threshold", "not a non-negative voltage"),
    ("three sampler clocks", "need the eight samplers'"),
    ("missing sampler clock", "no vector 'v(xafe.cke1)'"),
])
def test_failures_exit_nonzero(tmp_path, case, message):
    raw = tmp_path / "lane.raw"
    extra, window, min_bits = [], (T1, T2), 254
    if case == "empty":
        lane_file(raw, sent_words(5), points=0)
    elif case == "no file":
        raw = tmp_path / "none.raw"
    else:
        lane_file(raw, sent_words(5), isup=-5e-3 if case == "current sign swapped" else 5e-3)
    if case == "missing vector":
        lane_file(raw, sent_words(5), drop=("v(d7)",))
    if case == "missing eye vector":
        lane_file(raw, sent_words(5), drop=("v(sn)",))
    if case == "negative threshold":
        extra = ["--eye-threshold", "-0.02"]
    if case == "three sampler clocks":
        extra = ["--instants", "v(clk250),v(d0),v(d1)"]
    if case == "missing sampler clock":
        extra = ["--instants", ",".join(["v(clk250)"] + [f"v(xafe.cke{k})" for k in range(1, 8)])]
    if case == "garbled cycle in window":
        window = (FIRST, T2)                  # takes in cycle 0, whose D3 sits at vdd/2
    if case == "too few bits":
        min_bits = KEPT + 1
    if case == "window outside data":
        window = (T1, FIRST + 41 * PER)
    proc = run(raw, *extra, window=window, min_bits=min_bits)
    assert proc.returncode != 0 and proc.stdout == ""
    assert message in proc.stderr
