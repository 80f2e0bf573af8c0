"""lane_report.py --mode (HR 1 Gb/s, FR 500 Mb/s) on synthetic raw files: which outputs are data, the eye on the
mode's UI and slots, the energy over the mode's bits."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import nrz_waveform, slot_jitter
from measure.prbs import prbs7
from measure.rawfile import write_raw

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "measure" / "lane_report.py"
sys.path.insert(0, str(ROOT / "bench" / "measure"))
import lane_report  # noqa: E402

VDD, SEED, PER, FIRST = 1.8, 127, 4e-9, 1e-9
UI = {"qr": 500e-12, "hr": 1e-9, "fr": 2e-9}
COLS = {"qr": list(range(8)), "hr": [1, 3, 5, 7], "fr": [3, 7]}
SWAPPED = {"hr": [0, 2, 4, 6], "fr": [1, 5]}      # the edge role's outputs (HR D0, D2; FR D1)
CYCLES = {"hr": 80, "fr": 140}
# per-slot boundary spreads: slot 0 of a 2-slot frame opens 1 + 0 - 0.1 = 0.9, slot 1 1 - 0.1 - 0 = 0.9; the
# fold on one UI 0.8; a 1-slot frame (FR) is the fold itself, 0.8
RANGES = [(-0.1, 0.1), (0.0, 0.0)]
NAMES = ["bits_checked", "bit_errors", "bit_delay", "eye_width_ui", "eye_width_all_ui", "eye_width_20mv_ui",
         "eye_width_p20mv_ui", "eye_width_m20mv_ui", "energy_pj_per_bit", "eye_width_ps", "power_mw",
         "bits_per_cycle"]
T0 = 0.3e-9


def window(mode):
    return FIRST + 2 * PER, FIRST + (CYCLES[mode] - 2) * PER      # keeps cycles 2..CYCLES-3


def kept(mode):
    return (CYCLES[mode] - 4) * len(COLS[mode])


def lane_file(path, mode, delay=5, data_cols=None, flips=(), isup=5e-3):
    """CLK250, D0..D7 with the mode's received bits (PRBS7 from `delay`) in data_cols (default the mode's own
    data outputs) and fixed-seed random bits in the others, the eye at the mode's UI, a constant supply."""
    cols = COLS[mode] if data_cols is None else data_cols
    cycles = CYCLES[mode]
    stream = np.array(prbs7(cycles * len(cols) + delay, SEED)[delay:])
    stream[list(flips)] ^= 1
    rng = np.random.default_rng(7)
    words = rng.integers(0, 2, size=(cycles, 8))
    words[:, cols] = stream.reshape(cycles, len(cols))
    edges = FIRST + PER * np.arange(cycles)
    tc, vc = [0.0], [0.0]
    for e in edges:
        tc += [e, e + 50e-12, e + PER / 2, e + PER / 2 + 50e-12]
        vc += [0, VDD, VDD, 0]
    vectors, times = {}, [tc]
    for col in range(8):
        td, vd = [0.0], [0.0]
        for n, e in enumerate(edges):
            td += [e + 300e-12, e + 350e-12]
            vd += [vd[-1], VDD * words[n][col]]
        vectors[f"v(d{col})"] = (td, vd)
        times.append(td)
    ui = UI[mode]
    nbits = int((edges[-1] + PER - T0) / ui) + 1
    bits = prbs7(nbits, SEED)
    te, ve = nrz_waveform(bits, T0, ui, slot_jitter(bits, RANGES, start=10))
    t = np.unique(np.concatenate(times + [te, [edges[-1] + PER]]))
    t = t[t >= 0]
    out = {"v(clk250)": np.interp(t, tc, vc)}
    out.update({name: np.interp(t, td, vd) for name, (td, vd) in vectors.items()})
    eye = np.interp(t, te, ve)
    out.update({"v(sp)": 1.6 + 0.1 * eye, "v(sn)": 1.6 - 0.1 * eye, "v(vdd_die)": np.full(t.size, 1.75),
                "v(vss_die)": np.full(t.size, 0.05), "i(vmeas)": np.full(t.size, isup)})
    write_raw(path, t, out)
    return path


def run(raw, mode, *extra, ui=None, t0=T0, min_bits=254):
    t1, t2 = window(mode)
    start = [] if t0 is None else ["--t0", repr(t0)]
    args = [sys.executable, str(SCRIPT), str(raw), "--vdd", "1.8", "--seed", str(SEED),
            "--ui", repr(UI[mode] if ui is None else ui), *start, "--window", repr(t1), repr(t2),
            "--min-bits", str(min_bits), "--mode", mode, *extra]
    return subprocess.run(args, capture_output=True, text=True, timeout=60)


def figures(proc):
    assert proc.returncode == 0, proc.stderr
    lines = proc.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    return {name: float(line.split(" = ")[1]) for name, line in zip(NAMES, lines)}


def test_data_columns_and_slots_of_each_mode():
    assert lane_report.data_columns("qr") == list(range(8))
    assert lane_report.data_columns("hr") == [1, 3, 5, 7]
    assert lane_report.data_columns("fr") == [3, 7]
    assert [lane_report.eye_slots(m) for m in ("qr", "hr", "fr")] == [4, 2, 1]
    with pytest.raises(ValueError):
        lane_report.data_columns("nokit")


@pytest.mark.parametrize("mode", ["hr", "fr"])
def test_clean_lane_in_a_lower_mode(tmp_path, mode):
    f = figures(run(lane_file(tmp_path / "lane.raw", mode), mode))
    n = len(COLS[mode])
    assert (f["bits_checked"], f["bit_errors"], f["bit_delay"]) == (kept(mode), 0, (2 * n + 5) % 127)
    assert f["bits_per_cycle"] == n
    # the eye on the mode's UI: HR's two slots open 0.9 each (the fold 0.8); FR's one slot is the fold, 0.8
    worst = {"hr": 0.9, "fr": 0.8}[mode]
    assert f["eye_width_ui"] == pytest.approx(worst, abs=1e-5)
    assert f["eye_width_all_ui"] == pytest.approx(0.8, abs=1e-5)
    assert f["eye_width_ps"] == pytest.approx(worst * UI[mode] * 1e12, abs=1e-2)
    # the same 8.5 mW (1.7 V x 5 mA) over the mode's bits: 8.5 pJ a bit at 1 Gb/s, 17 at 500 Mb/s
    assert f["power_mw"] == pytest.approx(8.5, rel=1e-5)
    assert f["energy_pj_per_bit"] == pytest.approx(8.5 * UI[mode] * 1e9, rel=1e-5)


@pytest.mark.parametrize("mode", ["hr", "fr"])
def test_boundary_from_the_crossings(tmp_path, mode):
    f = figures(run(lane_file(tmp_path / "lane.raw", mode), mode, t0=None))
    assert (f["bits_checked"], f["bit_errors"]) == (kept(mode), 0)
    assert f["eye_width_ui"] == pytest.approx({"hr": 0.9, "fr": 0.8}[mode], abs=1e-5)


@pytest.mark.parametrize("mode", ["hr", "fr"])
def test_planted_errors_and_delay(tmp_path, mode):
    n = len(COLS[mode])
    # received bit 2n is the first one kept: flips at kept bits 0 and 100, and one in a cycle left out
    f = figures(run(lane_file(tmp_path / "lane.raw", mode, delay=77, flips=(2 * n, 2 * n + 100, 1)), mode))
    assert (f["bit_errors"], f["bit_delay"]) == (2, (2 * n + 77) % 127)


@pytest.mark.parametrize("mode", ["hr", "fr"])
def test_swapped_roles_are_caught(tmp_path, mode):
    # the data on the edge role's outputs (the even data samples in HR, D1 in FR) and random bits where the
    # data should be: read as the mode says, about half the bits are wrong
    f = figures(run(lane_file(tmp_path / "lane.raw", mode, data_cols=SWAPPED[mode]), mode))
    assert 0.35 * kept(mode) < f["bit_errors"] < 0.65 * kept(mode)


def test_quarter_rate_reading_of_a_half_rate_lane_fails_to_match(tmp_path):
    # the HR file read as QR (all eight outputs, at 500 ps) is not the sent PRBS7: its random edge samples
    # interleaved with the data leave about a quarter of the 608 bits wrong at the best alignment
    raw = lane_file(tmp_path / "lane.raw", "hr")
    proc = subprocess.run([sys.executable, str(SCRIPT), str(raw), "--vdd", "1.8", "--seed", str(SEED),
                           "--ui", "500e-12", "--t0", repr(T0), "--window", *map(repr, window("hr")),
                           "--min-bits", "254"], capture_output=True, text=True, timeout=60)
    assert proc.returncode == 0, proc.stderr
    errors = int(proc.stdout.splitlines()[1].split(" = ")[1])
    assert errors > 0.15 * kept("hr") * 2


def test_explicit_qr_is_the_default(tmp_path):
    # the quarter rate's report is the same with and without --mode qr, and has no mode figures
    import test_measure_lane_report as qr
    raw = qr.lane_file(tmp_path / "lane.raw", qr.sent_words(5))
    a, b = qr.run(raw), qr.run(raw, "--mode", "qr")
    assert a.returncode == 0 and a.stdout == b.stdout
    assert [line.split(" = ")[0] for line in a.stdout.splitlines()] == qr.NAMES


@pytest.mark.parametrize("mode, ui, message", [
    ("hr", 500e-12, "is not mode hr's UI"),
    ("fr", 1e-9, "is not mode fr's UI"),
    ("hr", 2e-9, "is not mode hr's UI"),
])
def test_wrong_ui_for_the_mode_fails(tmp_path, mode, ui, message):
    proc = run(lane_file(tmp_path / "lane.raw", mode), mode, ui=ui)
    assert proc.returncode != 0 and proc.stdout == "" and message in proc.stderr


def test_unknown_mode_or_short_data_list_fails(tmp_path):
    raw = lane_file(tmp_path / "lane.raw", "hr")
    proc = run(raw, "hr", "--data", "v(d1),v(d3)")
    assert proc.returncode != 0 and "eight" in proc.stderr and proc.stdout == ""
    proc = run(raw, "hr", "--data", "v(d0),v(d0),v(d2),v(d2),v(d4),v(d4),v(d6),v(d6)")
    assert proc.returncode != 0 and "more than once" in proc.stderr and proc.stdout == ""
    t1, t2 = window("hr")
    proc = subprocess.run([sys.executable, str(SCRIPT), str(raw), "--vdd", "1.8", "--seed", "127", "--ui", "1e-9",
                           "--window", repr(t1), repr(t2), "--min-bits", "254", "--mode", "nokit"],
                          capture_output=True, text=True, timeout=60)
    assert proc.returncode != 0 and "invalid choice" in proc.stderr and proc.stdout == ""


def test_too_few_mode_bits_fail(tmp_path):
    # FR keeps two bits a cycle: 272 in this file, short of 300
    proc = run(lane_file(tmp_path / "lane.raw", "fr"), "fr", min_bits=300)
    assert proc.returncode != 0 and "bits received, need at least" in proc.stderr
