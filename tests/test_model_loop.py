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
