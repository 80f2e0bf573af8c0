"""bench/model/case_params.py: the copy keeps every value, names the run and each block's view; missing input fails."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(ROOT / "bench" / "model"))
import case_params  # noqa: E402
import model_synth  # noqa: E402
from model import params as mp  # noqa: E402

CELLS = """* The cells of bench model
* rotator, extracted by Magic
.subckt rotator A B
.ends rotator

* rx_inbuf
.subckt rx_inbuf A B
.ends rx_inbuf
"""


def _run(tmp_path, cells=CELLS, run="the run of a test"):
    src = tmp_path / "run"
    src.mkdir(exist_ok=True)
    p = model_synth.params(clk_delay_s=123e-12)
    mp.save(p, src / "params.json", "written by a test")
    if cells is not None:
        (src / "cells.spice").write_text(cells)
    dest = tmp_path / "case.json"
    rc = case_params.main([str(src / "params.json"), str(dest), "--run", run])
    return rc, p, dest


def test_copy_keeps_values_and_names_run_and_views(tmp_path):
    rc, p, dest = _run(tmp_path)
    assert rc == 0
    q = mp.load(dest)
    assert q.values() == p.values() and q.sources == p.sources
    gen = json.loads(dest.read_text())["generated"]
    assert "the run of a test" in gen
    assert "extracted blocks: rotator;" in gen and "schematic blocks: rx_inbuf" in gen


def test_views_in_both_orders():
    swapped = "* rotator\n.subckt rotator A\n.ends\n* rx_inbuf, extracted by Magic\n.subckt rx_inbuf A\n.ends\n"
    assert case_params.cell_views_text(swapped) == {"rotator": "schematic", "rx_inbuf": "extracted"}
    assert case_params.cell_views_text(CELLS) == {"rotator": "extracted", "rx_inbuf": "schematic"}


@pytest.mark.parametrize("cells", [None, "", "* rotator\n.subckt sampler A\n.ends\n"])
def test_missing_or_garbled_cells_fail(tmp_path, cells):
    rc, _, dest = _run(tmp_path, cells=cells)
    assert rc == 1 and not dest.exists()


def test_missing_source_and_empty_run_fail(tmp_path):
    assert case_params.main([str(tmp_path / "none.json"), str(tmp_path / "c.json"), "--run", "x"]) == 1
    rc, _, dest = _run(tmp_path, run="  ")
    assert rc == 2 and not dest.exists()
