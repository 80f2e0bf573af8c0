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


def tracking_loop(latency=0, code=20):
    lp = Loop(latency, code=code, holdoff=True)
    lp.prev_d15 = 1
    return lp


def test_tracking_mode_steps_on_two_decisions_then_releases_after_a_run():
    # EARLY words (a lead of 14, a decision up each): engaged, the phase path steps on every second decision
    # not dropped, a step dropping the next two words' decisions up; the twelfth decision in a row releases
    # the mode, and every decision steps from there
    lp = tracking_loop()
    steps, engaged, freq = [], [], []
    for _ in range(15):
        engaged.append(lp.engaged())
        steps.append(lp.word(*EARLY))
        freq.append(lp.f)
    assert steps == [0, 1, 0, 0, 0, 1, 0, 0, 0, 1, 0, 1, 1, 1, 1]
    assert engaged == [True] * 12 + [False] * 3 and lp.released()
    assert freq == [0, 6, 6, 6, 6, 12, 12, 12, 12, 18, 18, 24, 30, 36, 42]   # F_KI a phase step
    assert lp.blocked == 5 and lp.code == 27
    # the same words in the specification's loop: a step every word
    sp = Loop(0, code=20)
    sp.prev_d15 = 1
    assert [sp.word(*EARLY) for _ in range(4)] == [1, 1, 1, 1]


def test_frequency_path_alone_steps_f_codes_in_1024_words_and_the_release_ends():
    lp = tracking_loop(code=0)
    lp.f = loop.F_MAX
    lp.release = loop.RELEASE_WORDS - 1
    steps = [lp.word(*NEUTRAL) for _ in range(1024)]
    assert sum(steps) == loop.F_MAX == 300 and set(steps) == {0, 1}
    assert lp.code == 300 % 64 and lp.f == 300
    rel = [r for *_, r, _ in lp.trajectory]
    assert rel == [True] * (loop.RELEASE_WORDS - 1) + [False] * (1024 - loop.RELEASE_WORDS + 1)
    assert lp.engaged() and not lp.released()


def test_frequency_step_waits_for_a_phase_step_the_same_way_and_cancels_the_other_way():
    # a frequency step due (PHI + F >= 1024) meets a phase step down: no step; PHI less 1024, F less F_KI
    lp = tracking_loop()
    lp.f, lp.phi, lp.acc = 100, 1000, -1
    assert lp.word(*LATE) == 0 and lp.phi == 76 and lp.f == 94 and lp.hold_dn == 2
    # the same with a phase step up: one step, the frequency step waits (PHI held at 1024) for the next word
    lp = tracking_loop()
    lp.f, lp.phi, lp.acc = 100, 1000, 1
    assert lp.word(*EARLY) == 1 and lp.phi == 1024 and lp.f == 106
    assert lp.word(*NEUTRAL) == 1 and lp.phi == 1024 + 106 - 1024
    # and mirrored below zero
    lp = tracking_loop()
    lp.f, lp.phi, lp.acc = -100, -1000, 1
    assert lp.word(*EARLY) == 0 and lp.phi == -76 and lp.f == -94


def test_f_is_held_within_f_max_and_the_state_clears_out_of_track():
    lp = tracking_loop()
    lp.f, lp.acc = 298, 1
    lp.word(*EARLY)
    assert lp.f == 300
    lp.f, lp.acc, lp.hold_up = -298, -1, 0
    lp.word(*LATE)
    assert lp.f == -300
    # out of TRACK: the specification's loop, the state cleared (a step on the decision itself)
    lp.f, lp.phi, lp.acc, lp.run, lp.release = 200, 500, 1, 5, 7
    assert lp.word(*LATE, tracking=False) == -1
    assert (lp.f, lp.phi, lp.acc, lp.run, lp.release, lp.hold_up, lp.hold_dn) == (0, 0, 0, 0, 0, 0, 0)
    assert not lp.engaged(tracking=False) and not lp.released(tracking=False)


def test_a_decision_the_other_way_breaks_the_run():
    lp = tracking_loop()
    for _ in range(11):
        lp.word(*EARLY)
    lp.word(*LATE)                  # the run turns: 1 down
    assert lp.run == 1 and lp.run_dir == -1 and not lp.released()
    for _ in range(3):
        lp.word(*NEUTRAL)           # no decision: the run neither counts nor breaks
    assert lp.run == 1


def test_holdoff_must_be_a_bool():
    with pytest.raises(ValueError):
        Loop(1, holdoff=1)
