"""bench/bringup/bringup.py for real: the firmware (built from fw/) on the logic in Icarus and the lane model
of tests/cases/model_params_tt.json at +1000 ppm; a short sweep, and a run that the firmware fails."""
import functools
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PYTHON = ROOT / ".venv" / "bin" / "python"
DRIVER = ROOT / "bench" / "bringup" / "bringup.py"
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def need_tools(test):
    """A check that can't run fails: without iverilog or make the test fails, it is not skipped."""
    @functools.wraps(test)
    def checked(*args, **kwargs):
        missing = [tool for tool in ("iverilog", "make") if shutil.which(tool) is None]
        assert not missing, f"{', '.join(missing)} not on PATH: the bring-up bench can't be run"
        return test(*args, **kwargs)
    return checked


def run(out, *flags):
    res = subprocess.run([str(PYTHON), str(DRIVER), str(PARAMS), "--out", str(out), "--ppm", "1000", *flags],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in res.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return res, figures


@need_tools
def test_short_run_locks_and_centres(tmp_path):
    res, f = run(tmp_path / "run", "--sweep-words", "16")
    assert res.returncode == 0, res.stderr
    assert f["fw_status_p1000"] == 0
    assert f["sweep_words"] == 16 and f["sweep_bits_per_offset"] == 256
    assert 1.0 < f["lock_time_us"] < 100.0
    assert f["lock_time_us"] == f["lock_time_p1000_us"]
    assert f["fw_margin_ui"] == pytest.approx(min(f["fw_margin_low_codes"], f["fw_margin_high_codes"]) / 16)
    doc = json.loads((tmp_path / "run" / "bringup.json").read_text())
    (r,) = doc["runs"]
    tr = r["trace"]
    assert r["status_name"] == "GQ_OK" and tr["reset_by"] == "firmware"
    assert len(tr["code"]) == len(tr["word_t_us"]) == len(tr["state"]) > 100
    assert all(0 <= c < 64 for c in tr["code"])
    # the firmware wrote each offset of its sweep (inside the clamp's range, -24..+13), then the centre
    values = [w["value"] - (1 << 32) if w["value"] & 0x80000000 else w["value"] for w in tr["offset_writes"]]
    assert values[-1] == f["fw_centre_offset_p1000"]
    offsets = [p["offset"] for p in r["report"]["points"]]
    assert len(offsets) == f["fw_sweep_offsets_p1000"] >= 3
    assert all(-24 <= o <= 13 and o in values for o in offsets)
    assert f["fw_clean_offsets_p1000"] == sum(p["clean"] for p in r["report"]["points"]) > 0
    # the time from the release of rst_n to the return
    assert tr["t_return_ns"] - tr["t_release_ns"] == pytest.approx(1000 * f["lock_time_us"], abs=1e-3)
    assert (tmp_path / "run" / "report_p1000.txt").read_text().startswith("status = GQ_OK")


@need_tools
def test_a_firmware_error_fails_the_driver_by_name(tmp_path):
    # LOCK_TIMEOUT of one word: the sequencer's LOCK_ERR before any lock
    res, f = run(tmp_path / "run", "--lock-timeout", "1")
    assert res.returncode == 2       # a firmware error, apart from a failed build or simulation (1)
    assert "GQ_ERR_LOCK_TIMEOUT at +1000 ppm" in res.stderr
    assert f["fw_status_p1000"] == 5
    assert "lock_time_us" not in f


@need_tools
def test_a_firmware_past_the_word_limit_fails(tmp_path):
    res, f = run(tmp_path / "run", "--max-words", "50")
    assert res.returncode == 1
    assert "ran past 50 words" in res.stderr
    assert not f


def run_mode(out, mode, *flags):
    res = subprocess.run([str(PYTHON), str(DRIVER), str(PARAMS), "--out", str(out), "--ppm", "1000", "--mode", mode,
                          "--jobs", "1", *flags], cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in res.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            figures[name] = float(value)
    return res, figures


@need_tools
def test_fr_run_skips_the_sweep(tmp_path):
    # FR on the logic and the lane model at FR's UI: MODE taken, locked, no sweep, one check of 4 bits a word
    res, f = run_mode(tmp_path / "run", "fr", "--sweep-words", "16")
    assert res.returncode == 0, res.stderr
    assert f["fw_status_p1000_fr"] == 0 and f["fw_margin_measured_fr"] == 0
    assert not [k for k in f if "margin_ui" in k or "margin_low" in k or not k.endswith("_fr")]
    assert f["fw_centre_bits_p1000_fr"] == 16 * 4
    assert 0.5 < f["lock_time_us_fr"] < 100.0
    doc = json.loads((tmp_path / "run" / "bringup.json").read_text())
    (r,) = doc["runs"]
    assert r["mode"] == "fr" and r["tag"] == "p1000_fr" and r["ui_s"] == pytest.approx(2e-9)
    assert 0 <= r["reference_code"] < 64
    assert r["report"]["mode_reg"] == 0x202            # MODE asked for and in effect: FR
    assert r["report"]["n_points"] == 0
    # OFFSET written only by the clamp's probe (-128, +127 clamped to -24 and +13, then 0)
    assert [w["value"] for w in r["trace"]["offset_writes"]] == [0x80, 0x7F, 0]
    text = (tmp_path / "run" / "report_p1000_fr.txt").read_text()
    assert text.startswith("status = GQ_OK") and "\nmargin_not_measured = 1\n" in text
    assert (tmp_path / "run" / "p1000_fr" / "sim.log").exists()


@need_tools
def test_hr_run_centres_in_its_ui(tmp_path):
    # HR: MODE taken, the sweep over the offsets with 8 bits a word, the margins over 32 codes a UI
    res, f = run_mode(tmp_path / "run", "hr", "--sweep-words", "16")
    assert res.returncode == 0, res.stderr
    assert f["fw_status_p1000_hr"] == 0
    assert f["sweep_bits_per_offset_hr"] == 16 * 8 and f["fw_sweep_bits_min_p1000_hr"] <= 16 * 8
    lo, hi = f["fw_margin_low_codes_p1000_hr"], f["fw_margin_high_codes_p1000_hr"]
    assert f["fw_margin_ui_hr"] == pytest.approx(min(lo, hi) / 32)
    doc = json.loads((tmp_path / "run" / "bringup.json").read_text())
    (r,) = doc["runs"]
    rep = r["report"]
    assert rep["mode_reg"] == 0x101 and r["ui_s"] == pytest.approx(1e-9)
    # an open high side is flagged, never an edge
    assert f["fw_margin_high_at_least_p1000_hr"] == (1 if rep["clean_high"] == rep["offset_max"] else 0)
    if f["fw_margin_high_at_least_p1000_hr"]:
        assert rep["edge_high"] == 0


@need_tools
def test_rerun_after_a_stuck_lane_without_reset(tmp_path):
    # the firmware on the logic with a lane that sends no transitions (GQ_ERR_STUCK_LANE, the sequencer left in
    # ERROR with STUCK_ERR), then again with bus.reset null on PRBS7: it waits out the START word, which
    # still shows STUCK_ERR (rtl/sequencer.sv), and brings the lane up
    res, f = run(tmp_path / "run", "--case", "rerun_after_stuck")
    assert res.returncode == 0, res.stderr
    assert f["fw_first_status_p1000"] == 4 and f["fw_status_p1000"] == 0
    assert "# case rerun_after_stuck:" in res.stdout
    # the margin's label beside the figure: 0 errors in one point's 1,024 bits, a rate below -ln(0.05) / 1024 =
    # 2.93e-3 at 95 % confidence, not 1e-12
    lines = res.stdout.splitlines()
    i = lines.index(f"fw_margin_ui = {f['fw_margin_ui']:.6g}")
    assert lines[i + 1] == ("# fw_margin_ui: margin_basis 0 errors in 1024 bits a point (an error rate below "
                            "2.93e-03 at 95 % confidence, not 1e-12)")
    doc = json.loads((tmp_path / "run" / "bringup.json").read_text())
    (r,) = doc["runs"]
    assert doc["case"] == "rerun_after_stuck" and doc["margin_basis"]["qr"].startswith("0 errors in 1024 bits")
    first = r["first"]
    assert first["status_name"] == "GQ_ERR_STUCK_LANE"
    assert first["status_reg"] & 0x1F == 0x0B                 # ERROR with STUCK_ERR before the second call
    assert r["trace"]["reset_by"].startswith("none") and len(r["trace"]["resets"]) == 1   # the first call's
    rep = r["report"]
    assert rep["lock_words"] > 0 and rep["zero_checks"] >= 1 and rep["zero_check"]["clean"] == 1
    # each point carries the tracking mode's state, read from LOOP_CFG after its count: ENGAGED and RELEASED
    # never both, FREQ within the frequency path's limit (about +-300, 1/1024 code a word)
    assert all(p["engaged"] in (0, 1) and p["released"] in (0, 1) and not (p["engaged"] and p["released"])
               and -320 <= p["freq"] <= 320 for p in rep["points"])
    assert rep["margin_basis_bits"] == 1024
    text = (tmp_path / "run" / "report_p1000.txt").read_text()
    assert ("\nmargin_basis = 0 errors in 1024 bits a point (an error rate below 2.93e-03 at 95 % confidence, "
            "not 1e-12)\n") in text
    # the exit state on the logic: the mission mode, IRQ_STATUS cleared, irq low (the run fails otherwise)
    assert r["figures"]["exit_ctrl"] == 0x0D and r["figures"]["exit_irq_status"] == 0
