"""model.loop.SecondOrderLoop (a candidate for the tracking mode) and the loop latency's parts."""
import pytest

from model import loop
from model.loop import Loop, SecondOrderLoop, votes, word_of

D = [0, 1] * 8
EARLY = (word_of(D), word_of([0] + [1 - b for b in D[1:]]))   # 15 early, at most 1 late: a lead beyond three
LATE = (word_of(D), word_of(D))                              # 15 late
QUIET = (0, 0)                                                # no transition: no decision


def steps_of(lp, words):
    return [lp.word(*w) for w in words]


def test_engaged_then_let_go_after_eight_decisions_the_same_way():
    lp = SecondOrderLoop(0, code=10)
    got = steps_of(lp, [EARLY] * 12)
    # engaged: a step blocks the next two words' steps the same way (words 0, 3, 6 step); the eighth decision
    # in a row (word 7) lets the hold-off go: a step every word from there
    assert got == [1, 0, 0, 1, 0, 0, 1, 1, 1, 1, 1, 1]
    assert lp.blocked == 4
    assert lp.released_words == 5 and lp.engaged_words == 7
    assert lp.code == 10 + 8                                   # latency 0: each step in the code at once
    assert lp.f == 8 * SecondOrderLoop.KI                      # the frequency path took every phase step


def test_late_words_give_the_same_steps_the_other_way():
    lp = SecondOrderLoop(0, code=10)
    assert steps_of(lp, [LATE] * 12) == [-1, 0, 0, -1, 0, 0, -1, -1, -1, -1, -1, -1]
    assert lp.f == -8 * SecondOrderLoop.KI and lp.code == 2


def test_release_lasts_its_words_after_the_last_long_run():
    lp = SecondOrderLoop(0, code=0)
    steps_of(lp, [EARLY] * 8)                                  # released at word 7, 80 words of release
    alt = steps_of(lp, [LATE, EARLY] * 20)                     # every decision steps: no hold-off
    assert alt == [-1, 1] * 20 and lp.blocked == 4
    lp2 = SecondOrderLoop(0, code=0)
    steps_of(lp2, [EARLY] * 8)
    assert steps_of(lp2, [LATE]) == [-1]                       # the run broken; the release time still runs
    lp2.f = lp2.phi = 0                                         # the frequency path aside
    steps_of(lp2, [QUIET] * 78)                                 # words without a decision keep the run (1)
    assert lp2.release == 0
    assert steps_of(lp2, [LATE, LATE, LATE]) == [-1, 0, 0]     # engaged again: the hold-off blocks


def test_frequency_path_steps_at_its_rate_both_signs():
    for f, sign in ((256, 1), (-256, -1)):
        lp = SecondOrderLoop(0, code=20)
        lp.f = f                                                 # a quarter of a code a word
        got = steps_of(lp, [QUIET] * 8)
        assert got == [0, 0, 0, sign] * 2 and lp.code == 20 + 2 * sign
    lp = SecondOrderLoop(0, code=20)
    lp.f = 128                                                   # an eighth: a step each eighth word
    assert steps_of(lp, [QUIET] * 8) == [0] * 7 + [1]


def test_at_most_one_code_a_word_and_a_waiting_frequency_step():
    lp = SecondOrderLoop(0, code=0)
    lp.f, lp.phi = 200, 900                                      # a frequency step due on the first word
    assert steps_of(lp, [EARLY]) == [1]                          # never two codes in a word:
    assert lp.phi == SecondOrderLoop.F_UNIT                      # it waits, held at one step's worth
    assert steps_of(lp, [EARLY]) == [1]                          # and goes with the next (blocked) word
    assert lp.phi == 200 + SecondOrderLoop.KI and lp.code == 2
    # a frequency step that meets a phase step the other way cancels it
    lp = SecondOrderLoop(0, code=30)
    lp.phi = SecondOrderLoop.F_UNIT
    assert steps_of(lp, [LATE]) == [0] and lp.phi == 0 and lp.code == 30 and lp.f == -SecondOrderLoop.KI


def test_frequency_path_is_held_within_its_limit():
    lp = SecondOrderLoop(0, code=0)
    steps_of(lp, [EARLY] * 200)
    assert lp.f == SecondOrderLoop.F_MAX
    lp = SecondOrderLoop(0, code=0)
    steps_of(lp, [LATE] * 200)
    assert lp.f == -SecondOrderLoop.F_MAX


def test_out_of_tracking_it_is_the_specifications_loop():
    spec, cand = Loop(1, code=5), SecondOrderLoop(1, code=5)
    words = [EARLY] * 6 + [LATE] * 6
    assert [cand.word(*w, tracking=False) for w in words] == [spec.word(*w) for w in words]
    assert cand.f == 0 and cand.blocked == 0 and cand.code == spec.code


def test_latency_steps_the_code_later():
    lp = SecondOrderLoop(2, code=10)
    codes = []
    for _ in range(4):
        lp.word(*EARLY)
        codes.append(lp.code)
    assert codes == [10, 10, 11, 11]                             # word 0's step two words later, word 3's blocked


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        SecondOrderLoop(1, holdoff=False)
    with pytest.raises(ValueError):
        SecondOrderLoop(1, mode="hr")
    with pytest.raises(ValueError):
        SecondOrderLoop(1, mode="xr")
    with pytest.raises(ValueError):
        SecondOrderLoop(-1)
    with pytest.raises(ValueError):
        SecondOrderLoop(0).word(1 << 16, 0)


def test_latency_parts_add_up():
    assert loop.latency_ns() == pytest.approx(22.125)
    assert loop.latency_ns(boundary=True) == pytest.approx(26.125)
    assert loop.latency_ns() / 8.0 == pytest.approx(2.766, abs=1e-3)
    assert loop.LATENCY_PARTS_NS["afe_retiming"] == 8.0 and loop.LATENCY_PARTS_NS["logic"] == 12.0
    with pytest.raises(ValueError):
        loop.latency_ns(boundary=1)


def test_track_takes_the_candidate_by_name_only():
    from model.track import track
    with pytest.raises(ValueError):
        track(None, 0.0, 1, 10, 0.0, candidate="third")


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_candidate_on_the_lane_takes_the_offset_in_its_frequency_path(ppm):
    import sys
    from pathlib import Path
    import numpy as np
    sys.path.insert(0, str(Path(__file__).parent))
    import model_synth
    from model.track import track
    p = model_synth.params(sampler_noise_v=0.005)
    words, settle = 400, 400
    tau, rec = track(p, ppm, latency_words=1, words=words, tau_c=460e-12, settle_words=settle, holdoff=True,
                     candidate="second")
    assert rec["candidate"] == "second" and rec["engaged_words"] > 0.9 * words
    moved = np.unwrap(np.array(rec["codes"][settle:]) * 2 * np.pi / 64) * 64 / (2 * np.pi)
    need = -words * 8e-9 * (ppm * 1e-6) / (1 + ppm * 1e-6) / 31.25e-12      # -+102 codes
    assert moved[-1] - moved[0] == pytest.approx(need, abs=6)
    assert np.max(np.abs(tau - 460e-12)) < 6 * 31.25e-12
    with pytest.raises(ValueError):
        track(p, ppm, latency_words=1, words=10, tau_c=460e-12, settle_words=0, holdoff=False, candidate="second")
