"""The logic bench's helpers: word pairing, code unwrapping, rates, signed fields, the mode change's ramp path,
and the driver's summary."""
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import checks  # noqa: E402
import run_logic  # noqa: E402
from words import expected_rate, pair_words, ramp_path_ok, signed, slope, unwrap  # noqa: E402


def test_pair_words_takes_a_then_b_older_first():
    transfers = [(False, 0xEE, 0xEE), (True, 0x12, 0x34), (False, 0xAB, 0xCD), (True, 0x01, 0x02),
                 (False, 0x80, 0x40), (True, 0x55, 0x66)]
    assert pair_words(transfers) == [(1, 0xAB12, 0xCD34), (3, 0x8001, 0x4002)]   # the last A has no B yet


def test_pair_words_needs_alternating_edges_and_bytes():
    with pytest.raises(ValueError):
        pair_words([(True, 1, 1), (True, 2, 2)])
    with pytest.raises(ValueError):
        pair_words([(True, 1, 1), (False, 2, 2), (False, 3, 3)])
    with pytest.raises(ValueError):
        pair_words([(True, 256, 0), (False, 0, 0)])
    with pytest.raises(ValueError):
        pair_words([(True, 0, -1), (False, 0, 0)])


def test_unwrap_across_the_ends_both_ways():
    assert unwrap([62, 63, 0, 1, 0, 63, 62]) == [62, 63, 64, 65, 64, 63, 62]
    assert unwrap([1, 0, 63, 60]) == [1, 0, -1, -4]
    with pytest.raises(ValueError):
        unwrap([0, 32])
    with pytest.raises(ValueError):
        unwrap([0, 64])


def test_slope_of_known_lines():
    assert slope([3, 5, 7, 9]) == pytest.approx(2.0)
    assert slope([10, 9.5, 9, 8.5]) == pytest.approx(-0.5)
    assert slope([0, 1, 0, 1, 0, 1, 0, 1]) == pytest.approx(0.0476, abs=1e-3)
    with pytest.raises(ValueError):
        slope([1])


def test_expected_rate_sign_and_size():
    assert expected_rate(1000) == pytest.approx(-0.2557, abs=1e-4)   # 256 x / (1 + x): a faster TX lowers the code
    assert expected_rate(-1000) == pytest.approx(0.2563, abs=1e-4)
    assert expected_rate(3906.25) == pytest.approx(-0.996, abs=1e-3)  # about one code a word at the slew limit
    assert expected_rate(0) == 0
    with pytest.raises(ValueError):
        expected_rate(1e6)


def test_signed_fields():
    assert signed(0xFFFFFFF8, 32) == -8 and signed(7, 32) == 7 and signed(0x38, 6) == -8 and signed(0x1F, 6) == 31
    with pytest.raises(ValueError):
        signed(64, 6)


def lines(records):
    return [json.dumps(r) for r in records]


def test_summary_counts_misses_fails_and_unlisted_checks():
    exp = checks.expected()
    ok = [{"case": c, "check": k, "ok": True, "figures": {}} for c, k in exp]
    stuck = {"case": "stuck_lane", "figure": "stuck_lane_error", "value": 1}
    s = run_logic.summarise(lines(ok + [stuck]), exp)
    assert (s[0], s[2]) == (0, 1)
    assert run_logic.summarise(lines(ok[1:] + [stuck]), exp)[0] == 1          # one never ran
    one_bad = [dict(ok[3], ok=False)] + ok[:3] + ok[4:]
    s = run_logic.summarise(lines(one_bad), exp)
    assert (s[0], s[2]) == (1, 0)                                              # one failed; no stuck figure: 0
    twice = ok + [dict(ok[5], ok=False)]                                        # a pass and a fail: fails
    assert run_logic.summarise(lines(twice), exp)[0] == 1
    extra = ok + [{"case": "x", "check": "y", "ok": True, "figures": {}}]
    assert run_logic.summarise(lines(extra), exp)[0] == 1
    assert run_logic.summarise([], exp)[0] == len(exp)


def test_listed_misses_are_counted_apart_from_failures():
    exp = checks.expected()
    # the bench's own list may be empty (checks.LISTED_MISSES); the rule is tested on two of its checks
    listed = {exp[3]: "a listed miss for the test", exp[-2]: "another"}
    assert set(checks.LISTED_MISSES) <= set(exp)
    ok = [{"case": c, "check": k, "ok": True, "figures": {}} for c, k in exp]
    miss = [dict(r, ok=False) if (r["case"], r["check"]) in listed else r for r in ok]
    failures, listed_misses, *_ = run_logic.summarise(lines(miss), exp, listed)
    assert (failures, listed_misses) == (0, len(listed))
    # a listed miss that passes counts in neither; one that never ran is still a listed miss
    assert run_logic.summarise(lines(ok), exp, listed)[:2] == (0, 0)
    never = [r for r in ok if (r["case"], r["check"]) not in listed]
    assert run_logic.summarise(lines(never), exp, listed)[:2] == (0, len(listed))
    # a failed check that is not listed still counts as a failure
    one_bad = [dict(never[0], ok=False)] + never[1:]
    assert run_logic.summarise(lines(one_bad), exp, listed)[:2] == (1, len(listed))


def test_summary_rejects_garbled_results():
    exp = checks.expected()
    with pytest.raises(ValueError):
        run_logic.summarise(["{not json"], exp)
    with pytest.raises(ValueError):
        run_logic.summarise(lines([{"case": "a"}]), exp)
    with pytest.raises(ValueError):
        run_logic.summarise(lines([{"case": "stuck_lane", "figure": "stuck_lane_error", "value": 2}]), exp)


def test_training_trace_loader(tmp_path):
    import plot_training
    good = {"case": "track_p1000", "ppm": 1000.0, "seed": 31, "params": "x.json", "window_us": [1.0, 2.0],
            "columns": ["t_us", "code", "state", "crossing_code"], "points": [[0, 0, 1, 3.5], [0.008, 1, 1, None]]}
    path = tmp_path / "t.json"
    path.write_text(json.dumps(good))
    assert plot_training.load(path)["seed"] == 31
    for broken in (dict(good, points=good["points"][:1]), {k: v for k, v in good.items() if k != "ppm"},
                   dict(good, columns=["t", "code", "state", "crossing_code"])):
        path.write_text(json.dumps(broken))
        with pytest.raises(ValueError):
            plot_training.load(path)
    path.write_text("{")
    with pytest.raises(ValueError):
        plot_training.load(path)


def test_ramp_path_through_zero():
    qr_to_hr = [(5, 5), (4, 4), (3, 3), (2, 2), (1, 1), (0, 0), (0, 1), (0, 2), (0, 3), (0, 4), (0, 5)]
    assert ramp_path_ok(qr_to_hr, (5, 5), (0, 0), (0, 5))
    assert ramp_path_ok([(0, 0), (1, 1), (2, 2)], (0, 0), (0, 0), (2, 2))        # via at the start
    assert ramp_path_ok([(0, 3), (0, 2), (0, 1), (0, 0)], (0, 3), (0, 0), (0, 0))  # via at the end
    assert ramp_path_ok([(-3, -3), (-2, -2), (-1, -1), (0, 0)], (-3, -3), (0, 0), (0, 0))


def test_ramp_path_misses():
    assert not ramp_path_ok([(5, 5), (3, 3), (0, 0), (0, 5)], (5, 5), (0, 0), (0, 5))     # two codes a word
    assert not ramp_path_ok([(2, 2), (1, 1), (2, 2), (1, 1), (0, 0)], (2, 2), (0, 0), (0, 0))  # back and forth
    assert not ramp_path_ok([(5, 5), (4, 4), (4, 5)], (5, 5), (0, 0), (4, 5))            # never at 0
    assert not ramp_path_ok([(5, 5), (4, 4), (3, 3), (2, 2), (1, 1), (0, 0)], (5, 5), (0, 0), (0, 5))  # short
    assert not ramp_path_ok([(1, 1), (0, 0)], (5, 5), (0, 0), (0, 0))                   # another start
    assert not ramp_path_ok([], (0, 0), (0, 0), (0, 0))
    assert not ramp_path_ok([(0, 0), (0, 2)], (0, 0), (0, 0), (0, 2))                   # a jump after 0


def test_ramp_path_garbled():
    with pytest.raises(ValueError):
        ramp_path_ok([(0, 0, 0)], (0, 0), (0, 0), (0, 0))
    with pytest.raises(ValueError):
        ramp_path_ok([(0.5, 0)], (0, 0), (0, 0), (0, 0))
    with pytest.raises(ValueError):
        ramp_path_ok([(True, 0)], (0, 0), (0, 0), (0, 0))
