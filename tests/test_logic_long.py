"""bench/logic/run_long.py (make logic-long): its cases and options, and its verdict on recorded results (the
summary of run_logic, with a case that recorded nothing counted as all its checks failed)."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import checks  # noqa: E402
import run_long  # noqa: E402
from run_logic import summarise  # noqa: E402


def test_cases_are_every_mode_and_sign():
    assert list(checks.LONG_CASES) == ["long_qr_p1000", "long_qr_m1000", "long_hr_p1000", "long_hr_m1000",
                                       "long_fr_p1000", "long_fr_m1000"]
    for case, names in checks.LONG_CASES.items():
        assert names[:5] == [f"{case}_{c}" for c in ("locked", "errors", "phase", "rate", "codes_equal")]
        assert names[5:] == ["controls_as_given", checks.ORDER_CHECK]
    # not in the CI bench's cases
    assert not set(checks.LONG_CASES) & set(checks.CASES)


def test_options():
    a = run_long.parse_args(["--out", "x", "--jobs", "1", "--cases", "long_fr_m1000,long_qr_p1000"])
    assert (a.out, a.jobs, a.cases) == ("x", 1, ["long_fr_m1000", "long_qr_p1000"])
    assert run_long.parse_args([]).cases == list(checks.LONG_CASES) and run_long.parse_args([]).jobs == 2
    for bad in (["--cases", "long_qr_p2000"], ["--cases", ""], ["--jobs", "0"]):
        with pytest.raises(SystemExit):
            run_long.parse_args(bad)


def test_verdict_counts_each_missing_or_failed_check():
    case = "long_hr_m1000"
    expected = [(case, c) for c in checks.LONG_CASES[case]]
    lines = [json.dumps({"case": case, "check": c, "ok": True, "figures": {}}) for c in checks.LONG_CASES[case]]
    assert summarise(lines, expected)[0] == 0
    failed = list(lines)
    failed[2] = json.dumps({"case": case, "check": f"{case}_phase", "ok": False, "figures": {"max": 9.1}})
    assert summarise(failed, expected)[0] == 1
    assert summarise(lines[:-2], expected)[0] == 2        # two checks never recorded
    assert summarise([], expected)[0] == len(expected)   # a case that crashed
