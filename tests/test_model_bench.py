"""The model bench fails, with what it misses, when a deck or its environment is missing."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def test_missing_deck_fails_with_its_name(tmp_path):
    # a check that can't run fails: no tclsh is a failure, not a skip
    assert shutil.which("tclsh"), "tclsh is not on PATH: the model bench can't be run"
    (tmp_path / ".venv" / "bin").mkdir(parents=True)
    (tmp_path / ".venv" / "bin" / "python").symlink_to(ROOT / ".venv" / "bin" / "python")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_HEADER="h", SIGNOFF_NETLIST="n",
               SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25")
    res = subprocess.run(["tclsh", str(ROOT / "bench" / "model.tcl")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 1
    assert "bench/model/rot_table.sp does not exist" in res.stderr
    env.pop("SIGNOFF_HEADER")
    res = subprocess.run(["tclsh", str(ROOT / "bench" / "model.tcl")], cwd=tmp_path, env=env,
                         capture_output=True, text=True)
    assert res.returncode == 1 and "SIGNOFF_HEADER is not set" in res.stderr
