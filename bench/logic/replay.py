"""The RTL's loop against model.loop.Loop, word by word, on a case's record (pure Python: no simulator;
tests/test_logic_replay.py tests it).

A record is the harness's list of calls (harness.Call: kind "A" / "B" / "-", d8, e8, the sequencer's state
seen before the edge, codes()) and, for the tracking mode, a TrackMonitor's lists (harness.TrackMonitor.record:
LOOP_CFG.HOLDOFF, ENGAGED, RELEASED and F as loop_track holds them before each edge).

The pipeline (rtl/giquart_logic.sv, latency_words = L, test_logic's trajectory case): s is the last A edge of
a load's ramp (the code arrives there); word j is the transfers of calls first + 2j (A) and first + 2j + 1 (B),
first = s - 2L; its counts are registered on A edge first + 2j + 2 and its step is taken on A edge
t_j = first + 2j + 2 + 2L, where loop_track decides on it with the state it holds before that edge. The code
after word j in the model (latency m: the steps of words 0 .. j - m) is compared with ROT0's code at the B call
after A edge first + 2j + 2 (every step complete there: the cells move on the B edge at an octant boundary).
With a monitor the model follows the RTL: before word j its holdoff is the HOLDOFF register at t_j (unless
follow is False: the specification's loop throughout) and the word is fed with tracking = (the sequencer's
state at t_j is TRACK); its state between words (Loop.engaged(), released(), f, given that holdoff and
tracking) is compared with the monitor's entry t_j.

Other readings of the loop (READINGS) are model.loop's constants changed for one replay (reading()): a
reading that the RTL does not follow must miss.
"""
import contextlib

from model import loop as model_loop
from model.loop import Loop

from words import pair_words

ST_TRACK = 2    # the sequencer's TRACK (rtl/sequencer.sv)

# model.loop's constants as another reading of the loop would have them
READINGS = {
    # the specification's lead of more than three in every mode (HR and FR decided by it too: the old rule)
    "qr_threshold": {"THRESHOLDS": {"qr": 3, "hr": 3, "fr": 3}},
    # the tracking mode's phase path on every decision (ACC_STEP 1, the earlier candidate)
    "phase_every_decision": {"TRACK_ACC_STEP": 1},
    # the frequency path's gain 4 for 6 (the candidate before it)
    "f_ki_4": {"F_KI": 4},
}


@contextlib.contextmanager
def reading(name):
    """model.loop's constants as READINGS[name] has them, for the body of the with-block (None: as they are);
    restored after, whatever happens. A name not in READINGS, or a constant model.loop does not have, raises
    ValueError before anything changes."""
    if name is None:
        yield
        return
    if name not in READINGS:
        raise ValueError(f"no reading {name!r}: {sorted(READINGS)}")
    changes = READINGS[name]
    missing = [c for c in changes if not hasattr(model_loop, c)]
    if missing:
        raise ValueError(f"model.loop has no constant {missing[0]} (reading {name!r})")
    saved = {c: getattr(model_loop, c) for c in changes}
    try:
        for c, v in changes.items():
            setattr(model_loop, c, v)
        yield
    finally:
        for c, v in saved.items():
            setattr(model_loop, c, v)


def replay(calls, s, start_code, latency, rtl_latency, mode="qr", track=None, follow=True):
    """model.loop.Loop(latency, start_code, mode=mode) fed the words of the record from the ramp's last edge s
    (the module docstring), against the RTL's code and (track: a TrackMonitor's record) its tracking-mode state.

    Returns a dict: words compared, code_misses, first_code_miss (word index or None), state_misses,
    first_state_miss, steps (the model's), spec_words / mode_words (words decided with the mode off / acting:
    holdoff and tracking), engaged_words / released_words (the model's state before each word), blocked, f_min,
    f_max, loop (the Loop after the last word) and states ({t_j: (holdoff, engaged, released, f)}, the model's
    state before word j, keyed by the A edge t_j). ValueError on a record that does not hold the load's edge
    and the word before it, or whose edges do not alternate."""
    for name, v in (("s", s), ("latency", latency), ("rtl_latency", rtl_latency)):
        if isinstance(v, bool) or not isinstance(v, int) or v < 0:
            raise ValueError(f"{name} is a whole number >= 0, not {v!r}")
    first = s - 2 * rtl_latency
    if first < 1 or s >= len(calls) or calls[s].kind != "A":
        raise ValueError(f"the record has no A edge s = {s} with the word before it (first call {first})")
    if track is not None:
        lengths = {len(v) for v in track.values()}
        if set(track) != {"enable", "engaged", "released", "freq"} or lengths != {len(calls)}:
            raise ValueError("track is a TrackMonitor's record (enable, engaged, released, freq), one entry a call")
    words = pair_words([(c.kind == "A", c.d8, c.e8) for c in calls[first:]])
    lp = Loop(latency, code=start_code, mode=mode)
    lp.prev_d15 = (calls[first - 1].d8 >> 7) & 1
    out = dict(words=0, code_misses=0, first_code_miss=None, state_misses=0, first_state_miss=None, steps=0,
               spec_words=0, mode_words=0, engaged_words=0, released_words=0, states={})
    fs = []
    for j, (_, dw, ew) in enumerate(words):
        k = first + 2 * j + 2
        t = k + 2 * rtl_latency
        if k + 1 >= len(calls) or t >= len(calls):
            break
        tracking = calls[t].state == ST_TRACK
        if track is not None:
            lp.holdoff = bool(follow and track["enable"][t] == 1)
            state = (lp.holdoff, lp.engaged(tracking), lp.released(tracking), lp.f)
            rtl = (track["enable"][t] == 1, track["engaged"][t] == 1, track["released"][t] == 1, track["freq"][t])
            out["states"][t] = state
            if state[1:] != rtl[1:]:
                out["state_misses"] += 1
                if out["first_state_miss"] is None:
                    out["first_state_miss"] = j
            out["engaged_words"] += state[1]
            out["released_words"] += state[2]
            fs.append(lp.f)
        on = lp.holdoff and tracking
        out["mode_words" if on else "spec_words"] += 1
        out["steps"] += lp.word(dw, ew, tracking=tracking) != 0
        out["words"] += 1
        if lp.code != calls[k + 1].codes()[0]:
            out["code_misses"] += 1
            if out["first_code_miss"] is None:
                out["first_code_miss"] = j
    out.update(blocked=lp.blocked, f_min=min(fs, default=0), f_max=max(fs, default=0), loop=lp)
    return out


def misses(result):
    """A replay's misses in all: its code's and its state's."""
    return result["code_misses"] + result["state_misses"]
