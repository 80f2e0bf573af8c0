"""bench/logic/order.py: the order rules of the rotator controls, on records with known answers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
sys.path.insert(0, str(ROOT))

import order  # noqa: E402
from model import codemap  # noqa: E402


def sequenced_record(code_path, offset=0):
    """A record (kind, packed) of A and B edges for ROT0's code path (one word a code), by model.codemap."""
    calls = []
    codes = codemap.rotator_codes(code_path[0], offset)
    calls.append(("B", codemap.pack(codes)))
    for c in code_path[1:]:
        new = codemap.rotator_codes(c, offset)
        calls.append(("A", codemap.pack_sequenced(codes, new, "A")))
        calls.append(("B", codemap.pack_sequenced(codes, new, "B")))
        codes = new
    return calls


def one_edge_record(code_path):
    """The old decode: every control of the new code on the A edge, nothing on B."""
    calls = [("B", codemap.pack(codemap.rotator_codes(code_path[0], 0)))]
    for c in code_path[1:]:
        p = codemap.pack(codemap.rotator_codes(c, 0))
        calls += [("A", p), ("B", p)]
    return calls


def test_sequenced_ramps_hold_every_rule_both_ways_and_over_the_wrap():
    up = list(range(0, 64)) + [0, 1, 2]
    down = [2, 1, 0] + list(range(63, -1, -1))
    for path in (up, down, [7, 8, 7, 8, 9, 8, 7], [63, 0, 63, 0, 1, 0, 63, 62], [15, 16, 17, 16, 15, 16]):
        calls = sequenced_record(path)
        assert order.record_faults(calls) == [], path
        events = order.boundary_events(calls)
        assert events and all(e["ok"] for e in events), path
    events = order.boundary_events(sequenced_record(up)) + order.boundary_events(sequenced_record(down))
    assert order.coverage(events) == []


def test_events_count_each_crossing_with_its_direction():
    events = order.boundary_events(sequenced_record([6, 7, 8, 9]))
    # ROT0 crosses 8 up, ROT1 16, ROT2 24, ROT3 32
    assert sorted((e["rotator"], e["boundary"], e["direction"]) for e in events) == [
        (0, 8, 1), (1, 16, 1), (2, 24, 1), (3, 32, 1)]
    events = order.boundary_events(sequenced_record([1, 0, 63]))
    assert sorted((e["rotator"], e["boundary"], e["direction"]) for e in events) == [
        (0, 0, -1), (1, 8, -1), (2, 16, -1), (3, 24, -1)]
    assert all(e["ok"] for e in events)


def test_the_one_edge_decode_fails_at_boundaries_only():
    # inside an octant the old decode (everything on the A edge) is the order itself
    assert order.record_faults(one_edge_record([3, 4, 5, 4])) == []
    across = [f for _, f in order.record_faults(one_edge_record([7, 8]))]
    assert any("rotator 0: selectors and cells changed on one edge" in f for f in across)
    assert any("rotator 0: SE changed with 1 / 0 cells on the even pair" in f for f in across)
    down = [f for _, f in order.record_faults(one_edge_record([16, 15]))]
    assert any("rotator 0: SO changed with 0 / 1 cells on the odd pair" in f for f in down)
    ev = order.boundary_events(one_edge_record([7, 8, 7]))
    assert ev and not any(e["ok"] for e in ev)


def test_w_first_on_a_step_down_is_caught():
    # 16 -> 15 (ROT0: SO1 -> SO0 with W 0 -> 1 cell): W first, on the A edge, puts a cell on SO1's pair while
    # it still selects (the selectors of 16 with the cells of 15 are code 17's word: the phase goes the wrong
    # way), and the selector then changes with a cell
    c16, c15 = codemap.rotator_codes(16, 0), codemap.rotator_codes(15, 0)
    start = codemap.pack(c16)
    w_first = codemap.pack_words([(codemap.decode(16)[0], codemap.decode(16)[1], codemap.decode(15)[2])]
                                 + [codemap.decode(c) for c in c15[1:]])
    assert codemap.phase_code(*codemap.words_of(*w_first)[0]) == 17
    calls = [("B", start), ("A", w_first), ("B", codemap.pack(c15))]
    faults = [f for _, f in order.record_faults(calls)]
    assert any("rotator 0: SO changed with 1 / 1 cells on the odd pair" in f for f in faults)
    assert any("rotator 0: its phase moved from code 17 to 15" in f for f in faults)
    assert any("rotator 0: changed on a B edge from a settled word" in f for f in faults)


def test_b_edge_rules_and_change_in_reset_are_caught():
    old, new = codemap.rotator_codes(7, 0), codemap.rotator_codes(8, 0)
    a = codemap.pack_sequenced(old, new, "A")      # between words on all four
    b = codemap.pack_sequenced(old, new, "B")      # settled 8, 16, 24, 32
    assert order.edge_faults("B", a, b) == []
    assert any("not settled after a B edge" in f for f in order.edge_faults("B", a, a))
    # a step inside an octant on a B edge: from a settled word
    p3, p4 = codemap.pack(codemap.rotator_codes(3, 0)), codemap.pack(codemap.rotator_codes(4, 0))
    assert any("rotator 0: changed on a B edge from a settled word" in f for f in order.edge_faults("B", p3, p4))
    assert order.edge_faults("A", p3, p4) == []
    assert any("in reset" in f for f in order.edge_faults("-", p3, p4))


def test_a_two_code_jump_is_caught_per_edge_and_per_word():
    p0 = codemap.pack(codemap.rotator_codes(3, 0))
    p2 = codemap.pack(codemap.rotator_codes(5, 0))
    assert any("moved from code 3 to 5" in f for f in order.edge_faults("A", p0, p2))
    # two one-code moves in one word (A edge and an extra A-like move before the B edge) are a word's jump
    p1 = codemap.pack(codemap.rotator_codes(4, 0))
    calls = [("B", p0), ("A", p1), ("A", p2), ("B", p2)]
    assert any("moved from code 3 to 5 in one word" in f for _, f in order.record_faults(calls))
    # a step down across a boundary then a step down inside the octant: one code each word (B to B), two
    # codes between two A edges 4 ns apart, which the rules allow (one code a CLK250 cycle)
    assert order.record_faults(sequenced_record([1, 0, 63, 62])) == []


def test_unequal_offsets_cross_at_other_codes():
    calls = sequenced_record(list(range(10, 30)), offset=-3)
    assert order.record_faults(calls) == []
    ev = order.boundary_events(calls)
    # ROT1 at c + 5: codes 15..34, crossing 16, 24 and 32 (ROT0: 16, 24)
    assert {(e["rotator"], e["boundary"]) for e in ev if e["rotator"] == 1} == {(1, 16), (1, 24), (1, 32)}
    assert {(e["rotator"], e["boundary"]) for e in ev if e["rotator"] == 0} == {(0, 16), (0, 24)}
    assert all(e["ok"] for e in ev)


def test_garbled_input_raises():
    with pytest.raises(ValueError):
        order.edge_faults("C", (0, 0, 0), (0, 0, 0))
    with pytest.raises(ValueError):
        order.edge_faults("A", (1 << 16, 0, 0), (0, 0, 0))
    with pytest.raises(ValueError):
        order.record_faults([("A", (0, 0))])
    assert order.phase_of(((1, 1, 0, 0), (1, 0, 0, 0), (0,) * 8)) == (None, False)


class _Res:
    def __init__(self):
        self.got = []

    def check(self, name, ok, **figures):
        self.got.append((name, bool(ok), figures))
        return ok


class _Call:
    def __init__(self, kind, controls):
        self.kind, self.controls = kind, controls


def test_order_check_records_pass_and_fail():
    good = [_Call(k, p) for k, p in sequenced_record([6, 7, 8, 9, 8, 7])]
    r = _Res()
    assert order.order_check(r, good)
    name, ok, fig = r.got[0]
    assert name == "controls_in_order" and ok and fig["crossings_up"] == 4 and fig["crossings_down"] == 4
    bad = [_Call(k, p) for k, p in one_edge_record([6, 7, 8])]
    r = _Res()
    assert not order.order_check(r, bad)
    assert r.got[0][2]["faults"] > 0
    r = _Res()
    assert not order.order_check(r, [])                     # nothing recorded: a failure, not a pass


def test_ramp_path_the_shorter_way_a_tie_up():
    assert order.ramp_path(10, 13, 5, hold=0) == ([11, 12, 13, 13, 13], 3)
    assert order.ramp_path(13, 10, 4, hold=0) == ([12, 11, 10, 10], 3)
    assert order.ramp_path(62, 1, 4, hold=0) == ([63, 0, 1, 1], 3)            # up over the wrap
    assert order.ramp_path(1, 62, 4, hold=0) == ([0, 63, 62, 62], 3)          # down over the wrap
    path, n = order.ramp_path(0, 32, 33, hold=0)                               # a tie: up
    assert n == 32 and path[0] == 1 and path[31] == 32 and path[32] == 32
    path, n = order.ramp_path(0, 33, 32, hold=0)                               # 33 up is 31 down
    assert n == 31 and path[0] == 63 and path[30] == 33
    assert order.ramp_path(5, 5, 2, hold=0) == ([5, 5], 0)
    import pytest
    with pytest.raises(ValueError):
        order.ramp_path(64, 0, 1)


def test_ramp_path_after_the_loads_hold():
    # the logic's load holds the code on its own edge, then ramps: one word later, one word longer busy
    assert order.LOAD_HOLD_WORDS == 1
    assert order.ramp_path(10, 13, 6) == ([10, 11, 12, 13, 13, 13], 4)
    assert order.ramp_path(13, 10, 5) == ([13, 12, 11, 10, 10], 4)
    assert order.ramp_path(5, 5, 2) == ([5, 5], 1)


def test_moves_ok_per_rotator_mod_64():
    assert order.moves_ok([[0, 8, 16, 24], [63, 8, 17, 23], [62, 9, 17, 23]])
    assert not order.moves_ok([[0, 8, 16, 24], [0, 10, 16, 24]])       # ROT1 two codes
    assert not order.moves_ok([[0, 8, 16, 24], [0, 8, 16, 26]])        # ROT3, the last
    assert order.moves_ok([])


def test_kept_words_equal_computed_ones():
    # order._word keeps its answers for plain-int tuples: equal to the computation, for lists as well
    packed = codemap.pack([7, 15, 23, 31])
    for r in range(4):
        assert order._word(packed, r) == order._word_of(packed, r) == order._word(list(packed), r)
        assert order._word(packed, r) == tuple(tuple(x) for x in codemap.decode([7, 15, 23, 31][r]))
