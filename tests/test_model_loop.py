"""The loop: Alexander votes of hand-made words, the step rule, the latency."""
import pytest

from model import codemap, loop
from model.loop import Loop, step, votes, word_of


def test_votes_of_an_alternating_word_with_early_and_late_edges():
    d = [0, 1] * 8                      # 15 transitions inside the word, none at bit 0 (prev_d15 = 0)
    e_early = [0] + [1 - b for b in d[1:]]  # e[i] = d[i-1]: the old bit: early
    e_late = d                          # e[i] = d[i]: the new bit: late
    assert votes(word_of(d), word_of(e_early), 0) == (15, 0)
    assert votes(word_of(d), word_of(e_late), 0) == (0, 15)
    assert votes(d, e_early, 0) == (15, 0)     # sequences as well as integers


def test_prev_d15_counts_the_boundary_and_mixed_votes():
    d = [1] + [0] * 15                  # transitions at 0 (prev 0 -> 1) and 1 (1 -> 0)
    assert votes(word_of(d), 0b00, 0) == (1, 1)   # e0 = 0 = d[-1]: early; e1 = 0 = d[1]: late
    assert votes(word_of(d), 0b10, 0) == (2, 0)   # e0 = 0 early, e1 = 1 = d[0]: early
    assert votes(word_of(d), 0b01, 0) == (0, 2)   # e0 = 1 late, e1 = 0 = d[1] late
    assert votes(0xFFFF, 0, 1) == (0, 0)          # no transitions
    assert votes(0xFFFF, 0, 0) == (1, 0)          # one, at the boundary, early


def test_step_needs_a_lead_of_more_than_three():
    assert step(4, 0) == 1 and step(0, 4) == -1
    assert step(3, 0) == 0 and step(0, 3) == 0
    assert step(9, 5) == 1 and step(5, 9) == -1
    assert step(8, 5) == 0 and step(5, 8) == 0


def test_bad_words_fail():
    with pytest.raises(ValueError):
        votes(1 << 16, 0, 0)
    with pytest.raises(ValueError):
        votes([0, 1] * 7, 0, 0)
    with pytest.raises(ValueError):
        votes([0, 2] * 8, 0, 0)
    with pytest.raises(ValueError):
        votes(0, 0, 2)
    with pytest.raises(ValueError):
        step(17, 0)
    with pytest.raises(ValueError):
        Loop(-1)
    with pytest.raises(TypeError):
        Loop()                          # no hidden default latency


EARLY = (word_of([0, 1] * 8), word_of([0] + [1 - b for b in ([0, 1] * 8)[1:]]))
LATE = (word_of([0, 1] * 8), word_of([0, 1] * 8))


def test_early_word_delays_the_clock_after_the_latency():
    assert votes(*EARLY, 0)[0] == 15 and votes(*LATE, 0)[1] == 15
    for latency in (0, 1, 3):
        lp = Loop(latency, code=10)
        codes = []
        for _ in range(5):
            lp.word(*EARLY)
            codes.append(lp.code)
        assert codes == [10 + max(0, n + 1 - latency) for n in range(5)], latency


def test_late_words_wrap_below_zero_and_move_all_four():
    lp = Loop(0, code=1, offset=-2)
    lp.word(*LATE)
    lp.word(*LATE)
    assert lp.code == 63
    assert lp.codes() == codemap.rotator_codes(63, -2)
    assert codemap.unpack(*lp.controls()) == [63, 5, 15, 21]


def test_cycle_pairs_transfers_older_first():
    lp = Loop(0, code=10)
    d, e = EARLY
    assert lp.cycle(d & 0xFF, e & 0xFF) is None
    assert lp.cycle(d >> 8, e >> 8) == 1
    assert lp.code == 11
    # the same transfers in the other order are not the same word: the votes differ
    lp2 = Loop(0, code=10)
    lp2.cycle(d >> 8, e >> 8)
    lp2.cycle(d & 0xFF, e & 0xFF)
    assert lp2.trajectory[0][:2] != lp.trajectory[0][:2]


NEUTRAL = (0xFFFF, 0x0000)   # no transition after a 1: no vote, no step (prev_d15 1)


def opened(latency=0, code=20):
    """A Loop in the tracking mode whose rate gate has just opened: 256 words of tracking without a step."""
    lp = Loop(latency, code=code, holdoff=True)
    lp.prev_d15 = 1
    for n in range(loop.GATE_WORDS):
        assert not lp.engaged(), n          # off until the 256th word of tracking is judged
        lp.word(*NEUTRAL)
    assert lp.engaged() and lp.gate_net == 0 and lp.code == code
    return lp


def test_holdoff_allows_one_step_in_three_the_same_way():
    lp = opened()
    steps = [lp.word(*EARLY) for _ in range(9)]
    assert steps == [1, 0, 0] * 3 and lp.code == 23 and lp.blocked == 6
    spec = Loop(0, code=20)                 # the specification's loop steps every word
    assert [spec.word(*EARLY) for _ in range(9)] == [1] * 9


def test_holdoff_allows_the_opposite_step_at_once():
    lp = opened()
    # up; down at once (the other way); up and down blocked (each within two words of its own); down again
    assert [lp.word(*w) for w in (EARLY, LATE, EARLY, LATE, LATE, LATE)] == [1, -1, 0, 0, -1, 0]
    assert lp.code == 19


def test_rate_gate_closes_above_its_limit_and_out_of_track():
    lp = opened(code=0)
    # one step in three is 85 steps in 256 words, more than 72: the gate closes at its next judgement
    n = 0
    while lp.engaged():
        lp.word(*LATE)
        n += 1
        assert n <= 2 * loop.GATE_WORDS
    assert abs(lp.gate_net) > loop.GATE_LIMIT
    assert [lp.word(*LATE) for _ in range(3)] == [-1, -1, -1]   # the specification's slew again
    # out of TRACK the record is cleared: 256 words of tracking before the gate opens again
    lp2 = opened()
    lp2.word(*NEUTRAL, tracking=False)
    assert not lp2.engaged() and lp2.gate_subs == [] and not lp2.gate_ok
    for _ in range(loop.GATE_WORDS - 1):
        lp2.word(*NEUTRAL)
    assert not lp2.engaged()
    lp2.word(*NEUTRAL)
    assert lp2.engaged()


def test_rate_gate_counts_each_step_a_word_late_at_the_limit():
    # 72 net steps in the window keeps it open, 73 closes it: steps taken by the specification's loop while
    # tracking (holdoff off) are counted the same, so the gate is judged before the mode is turned on
    for steps, open_after in ((72, True), (73, False)):
        lp = Loop(0, code=0, holdoff=False)
        lp.prev_d15 = 0
        lp.word(*NEUTRAL, tracking=False)
        for n in range(loop.GATE_WORDS):
            # the gate counts the previous word's step, so the last word of the window counts word 254's
            w = EARLY if n < steps else NEUTRAL
            lp.word(*w)
        lp.holdoff = True
        assert lp.engaged() == open_after, steps
        assert lp.gate_net == steps


def test_holdoff_must_be_a_bool():
    with pytest.raises(ValueError):
        Loop(1, holdoff=1)
