"""bench/logic/replay.py: the RTL's loop against model.loop.Loop on a record. Known answers on records written
here by model.loop itself in the RTL's timing (latency_words 1), so that replaying them matches exactly; a
changed code, state, latency or reading must miss by the count planted, and a garbled record must fail."""
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import loop as model_loop  # noqa: E402
from model.loop import Loop  # noqa: E402
import replay  # noqa: E402

START = 20
S = 3            # the load's last A edge: calls alternate B (even) and A (odd); first = S - 2 = 1


class Call:
    def __init__(self, kind):
        self.kind, self.d8, self.e8, self.state, self.code = kind, 0, 0, 1, START

    def codes(self):
        return [self.code, (self.code + 8) % 64, (self.code + 16) % 64, (self.code + 24) % 64]


def biased_word(rng, p_early, prev):
    """A QR word (d, e) whose pairs vote early with probability p_early where d changes."""
    d = [rng.randint(0, 1) for _ in range(16)]
    e = []
    for i in range(16):
        before = prev if i == 0 else d[i - 1]
        e.append(before if rng.random() < p_early else d[i])
    return model_loop.word_of(d), model_loop.word_of(e)


def make_record(n=600, holdoff=True, mode="qr", seed=5, off=range(0), not_tracking=range(0)):
    """Calls and a monitor's record for n words written by Loop(1, START, mode) in the RTL's timing: word j's
    transfers at calls 1 + 2j (A) and 2 + 2j (B), its step's edge t_j = 2j + 5 (state before it there), the code
    after word j at call 2j + 4 (the B call after A edge 2j + 3). holdoff: the register for every word but those
    in `off`; the sequencer in TRACK but for the words in `not_tracking`. The votes lean early for 200 words,
    then late for 200, then neither (so that the tracking mode steps, releases and learns)."""
    rng = random.Random(seed)
    calls = [Call("A" if i % 2 else "B") for i in range(2 * n + 4)]
    track = {name: [0] * len(calls) for name in ("enable", "engaged", "released", "freq")}
    ref = Loop(1, code=START, mode=mode)
    calls[0].d8 = 0x80
    ref.prev_d15 = 1
    prev = 1
    for j in range(n):
        p = 0.8 if j < 200 else 0.2 if j < 400 else 0.5
        dw, ew = biased_word(rng, p, prev)
        prev = dw >> 15
        a, b, t = calls[1 + 2 * j], calls[2 + 2 * j], 2 * j + 5
        a.d8, a.e8, b.d8, b.e8 = dw & 0xFF, ew & 0xFF, dw >> 8, ew >> 8
        tracking = j not in not_tracking
        calls[t].state = replay.ST_TRACK if tracking else 1
        ref.holdoff = holdoff and j not in off
        track["enable"][t] = int(ref.holdoff)
        track["engaged"][t] = int(ref.engaged(tracking))
        track["released"][t] = int(ref.released(tracking))
        track["freq"][t] = ref.f
        ref.word(dw, ew, tracking=tracking)
        calls[2 * j + 4].code = ref.code
    return calls, track, ref


def test_replay_matches_its_own_loop():
    calls, track, ref = make_record(off=range(450, 480), not_tracking=range(0, 40))
    r = replay.replay(calls, S, START, 1, 1, track=track)
    assert (r["words"], r["code_misses"], r["state_misses"]) == (600, 0, 0)
    assert r["loop"].code == ref.code and r["loop"].f == ref.f
    # the mode acted in 600 - 40 - 30 words; it was engaged and released in some, and blocked steps
    assert r["mode_words"] == 530 and r["spec_words"] == 70
    assert r["engaged_words"] > 0 and r["released_words"] > 0 and r["blocked"] > 0
    assert r["engaged_words"] + r["released_words"] == 530   # each word the mode acts: one or the other
    calls, _, _ = make_record(holdoff=False)
    r = replay.replay(calls, S, START, 1, 1)
    assert (r["words"], r["code_misses"]) == (600, 0) and r["steps"] > 50


def test_planted_misses_are_counted_exactly():
    calls, track, _ = make_record()
    calls[2 * 300 + 4].code = (calls[2 * 300 + 4].code + 1) % 64     # the code after word 300
    track["freq"][2 * 100 + 5] += 6                                   # F before word 100
    r = replay.replay(calls, S, START, 1, 1, track=track)
    assert (r["code_misses"], r["first_code_miss"]) == (1, 300)
    assert (r["state_misses"], r["first_state_miss"]) == (1, 100)
    assert replay.misses(r) == 2


def test_other_latencies_and_readings_miss():
    calls, track, _ = make_record()
    for lat in (0, 2):
        assert replay.replay(calls, S, START, lat, 1, track=track)["code_misses"] > 0
    for name in ("phase_every_decision", "f_ki_4"):
        with replay.reading(name):
            assert replay.misses(replay.replay(calls, S, START, 1, 1, track=track)) > 0
    # the specification's loop where the RTL's mode acted: its state (and code) differ
    r = replay.replay(calls, S, START, 1, 1, track=track, follow=False)
    assert r["state_misses"] > 0 and r["mode_words"] == 0
    # QR's threshold in HR (the old rule) misses an HR record
    calls, _, _ = make_record(holdoff=False, mode="hr")
    assert replay.replay(calls, S, START, 1, 1, mode="hr")["code_misses"] == 0
    with replay.reading("qr_threshold"):
        assert replay.replay(calls, S, START, 1, 1, mode="hr")["code_misses"] > 0


def test_reading_restores_model_constants():
    assert (model_loop.F_KI, model_loop.TRACK_ACC_STEP, model_loop.THRESHOLDS["hr"]) == (6, 2, 0)
    with replay.reading("f_ki_4"):
        assert model_loop.F_KI == 4
    with pytest.raises(RuntimeError):
        with replay.reading("qr_threshold"):
            assert model_loop.THRESHOLDS["hr"] == 3
            raise RuntimeError("inside")
    with replay.reading(None):
        pass
    assert (model_loop.F_KI, model_loop.TRACK_ACC_STEP, model_loop.THRESHOLDS["hr"]) == (6, 2, 0)
    with pytest.raises(ValueError, match="no reading"):
        with replay.reading("f_ki_5"):
            pass


def test_garbled_record_fails():
    calls, track, _ = make_record(n=50)
    with pytest.raises(ValueError, match="no A edge"):
        replay.replay(calls, S + 1, START, 1, 1)               # a B edge
    with pytest.raises(ValueError, match="no A edge"):
        replay.replay(calls, 1, START, 1, 1)                   # no word before the first
    with pytest.raises(ValueError, match="TrackMonitor"):
        replay.replay(calls, S, START, 1, 1, track={k: v[:-1] for k, v in track.items()})
    with pytest.raises(ValueError, match="whole number"):
        replay.replay(calls, S, START, -1, 1)
    calls[7].d8 = 256
    with pytest.raises(ValueError, match="8-bit"):
        replay.replay(calls, S, START, 1, 1)
