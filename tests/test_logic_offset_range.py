"""The data offset range that bench logic reads from rtl/ (bench/logic/checks.py offset_range): stated once
in giquart_logic.sv, the same in reg_block.sv, holding 0 and within -32..31; and the check names and offsets
of the offset case that follow from it. The RTL's own clamp at both ends is bench logic's registers case."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import checks  # noqa: E402


def rtl_with(tmp_path, top=(-8, 7), block=None, extra=""):
    block = top if block is None else block
    for name, (lo, hi) in (("giquart_logic.sv", top), ("reg_block.sv", block)):
        (tmp_path / name).write_text(f"module m #(\n    parameter int OFFSET_MIN = {lo},   // note\n"
                                     f"    parameter int OFFSET_MAX = {hi}\n) ();\n{extra}endmodule\n")
    return tmp_path


def test_committed_range_is_read():
    lo, hi = checks.offset_range()
    assert (lo, hi) == (checks.OFFSET_MIN, checks.OFFSET_MAX)
    assert -32 <= lo < 0 < hi <= 31


@pytest.mark.parametrize("pair", [(-8, 7), (-5, 4), (-12, 10), (-1, 1), (-32, 31)])
def test_ranges_read(tmp_path, pair):
    assert checks.offset_range(rtl_with(tmp_path, pair)) == pair


@pytest.mark.parametrize("top,block,extra", [
    ((-8, 7), (-8, 6), ""),                                      # the two files disagree
    ((-6, 7), (-8, 7), ""),
    ((-8, 7), None, "    parameter int OFFSET_MAX = 9\n"),      # stated twice
    ((1, 7), None, ""),                                          # does not hold 0
    ((-8, -1), None, ""),
    ((-33, 7), None, ""),                                        # beyond the 6-bit offset
    ((-8, 32), None, ""),
])
def test_bad_ranges_fail(tmp_path, top, block, extra):
    with pytest.raises(ValueError):
        checks.offset_range(rtl_with(tmp_path, top, block, extra))


def test_offset_case_follows_the_range():
    names = checks.CASES["offset"]
    if checks.CROSSING is None:
        assert "offset_crossing_clamped" in names and "offset_crossing_errors" not in names
        assert checks.OFFSET_MIN > -8 and checks.OFFSET_MAX < 8
    else:
        assert "offset_crossing_errors" in names and "offset_crossing_clamped" not in names
        assert checks.CROSSING in (-8, 8) and checks.OFFSET_MIN <= checks.CROSSING <= checks.OFFSET_MAX
