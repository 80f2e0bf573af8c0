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
