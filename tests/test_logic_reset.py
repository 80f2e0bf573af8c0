"""Bench logic_reset: the unknown-output count of bench/logic/unknowns.py on known logs, the product's reset
test in Icarus, and the same test on a copy of rtl/ with a planted unreset register
(tests/cases/logic_unreset.patch, a deliberate test bug), which must fail."""
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import unknowns  # noqa: E402

KNOWN = {"clk125": "0", "irq": "0", "rot_se": "0" * 16, "rot_so": "0" * 16, "rot_w": "1" * 32, "reg_rdata": "0" * 32,
         "data_word": "0" * 16, "data_valid": "0", "data_flag": "0", "data_locked": "0"}


def line(tag, **change):
    values = dict(KNOWN, **change)
    return "OUT " + tag + " " + " ".join(f"{k}={v}" for k, v in values.items())


def log(*lines, end=True):
    return "\n".join(list(lines) + (["END"] if end else [])) + "\n"


def test_all_known_counts_zero():
    points = unknowns.parse(log(line("in_reset"), line("run_0"), line("read_00")))
    assert unknowns.count(points) == (0, 0)


def test_union_counts_a_bit_once_and_distinct_bits_each():
    same = unknowns.parse(log(line("in_reset", irq="x"), line("run_0", irq="x"), line("run_1")))
    assert unknowns.count(same) == (1, 1)
    apart = unknowns.parse(log(line("in_reset"), line("run_0", rot_w="x" + "1" * 31),
                               line("run_1", rot_w="1" * 31 + "z")))
    assert unknowns.count(apart) == (2, 0)
    wide = unknowns.parse(log(line("in_reset", reg_rdata="x" * 32), line("run_0", clk125="z")))
    assert unknowns.count(wide) == (33, 32)


@pytest.mark.parametrize("text", [
    log(line("in_reset"), line("run_0"), end=False),                              # no END: did not finish
    log(line("run_0")),                                                          # no in_reset
    log(line("in_reset")),                                                       # nothing after release
    log(line("in_reset"), line("run_0", irq="01")),                               # wrong width
    log(line("in_reset"), line("run_0", irq="q")),                                # not a logic value
    log(line("in_reset"), line("run_0").replace(" irq=0", "")),                   # an output missing
    log(line("in_reset"), line("run_0").replace("irq=0", "irq=0 irq=0")),          # repeated
])
def test_garbled_logs_fail(text):
    with pytest.raises(ValueError):
        unknowns.parse(text)


def run_reset(rtl, out):
    if not shutil.which("iverilog") or not shutil.which("tclsh"):
        pytest.fail("iverilog and tclsh are needed for the reset test")
    r = subprocess.run(["tclsh", "bench/logic/reset.tcl", str(rtl), str(out)], cwd=ROOT, capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)$", r.stdout, re.M))
    assert {"unknown_outputs", "unknown_in_reset", "output_bits", "checkpoints"} <= set(figures), r.stdout
    return {k: int(v) for k, v in figures.items()}


def test_product_resets_every_output(tmp_path):
    f = run_reset(ROOT / "rtl", tmp_path)
    assert f["output_bits"] == 117 and f["checkpoints"] > 64
    assert f["unknown_outputs"] == 0


def test_planted_unreset_register_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "cases" / "logic_unreset.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    f = run_reset(copy / "rtl", tmp_path / "run")
    assert f["unknown_outputs"] > 0
    assert (ROOT / "rtl" / "reg_block.sv").read_text() != (copy / "rtl" / "reg_block.sv").read_text()
