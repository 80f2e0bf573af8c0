"""giquart's logic bench in the data-rate modes (MODE, rtl/README.md "Data-rate modes"; model/modes.py): HR
(1 Gb/s) and FR (500 Mb/s) around the lane model of each mode, and the change of mode. cocotb on Icarus as
bench/logic/test_logic.py, one case a cocotb test, each recording the named checks of bench/logic/checks.py
(MODE_CASES). The lane of a mode is model.lane.LaneModel on model.params.for_mode(PARAMS, mode) (the
transmitter at the mode's rate); the harness reads the mode's first edge sampler's distance from the
crossings (HR D0, FR D1) as the edge error. Every case starts from reset (QR), writes MODE, waits until MODE
reads the mode in effect, and then restarts the sequencer, as the firmware does. Short: counts of words.

For each mode m of hr, fr:
- m_lock (0 ppm): starts from codes 0, 24 and half a UI from the crossing (the mode's UI: 32 codes in HR, 64
  in FR); each must lock within 1,000 words, the mean |edge error| over the 64 words after lock within
  CENTRED_CODES; then 12 data bits flipped after the model (the mode's data samples, one every 4 words) with
  12 flips of samples the mode does not read as data (e8, unread in HR and FR): ERR_COUNT counts exactly 12,
  sync holds, BIT_COUNT counts the mode's bits a word (8 or 4).
- m_track_p1000, m_track_m1000: lock (from code 40 at +1000 ppm, 0 at -1000), then TRACK_WORDS words:
  LOCKED all along, the code's mean rate within 5 % of the data's, no checker error or sync loss, BIT_COUNT =
  bits a word x words, |edge error| at most PHASE_MAX_CODES. In m_track_p1000 also the trajectory: the RTL's
  code word by word, from the start code's load through acquisition, lock and the window, equals
  model.loop.Loop(latency 1, mode=m) fed the same words; the neighbouring latencies do not match, nor does a
  loop of another reading: the old rule in the mode (QR's threshold, a lead of more than three, for the
  majority) and in HR QR's pairs.
- m_holdoff_p1000, m_holdoff_m1000: the tracking mode (LOOP_CFG.HOLDOFF, rtl/loop_track.sv) in the mode: MODE
  and HOLDOFF written, lock (from code 40 at +1000 ppm, 0 at -1000), HOLDOFF_SETTLE_WORDS, then TRACK_WORDS
  words with m_track's checks (LOCKED all along, the rate, no checker error or sync loss, |edge error| at most
  PHASE_MAX_CODES), and the trajectory: the RTL's code and loop_track's state (ENGAGED, RELEASED, F) word by
  word, from the start code's load, equal to model.loop.Loop(1, mode=m) with its holdoff following the
  register and its tracking the sequencer's state (holdoff_codes_equal); the specification's loop, QR's
  threshold in the mode, the phase path on every decision, F_KI 4, the latencies either side (and in HR
  QR's pairs) miss (holdoff_others_differ).
- m_holdoff_change: the mode's lane at +1000 ppm locked in the mode with HOLDOFF set; MODE = QR for 64 words
  and back, with no SEQ_START. The RTL restarts the lock detector at each change of the mode in effect, so
  LOCKED falls within CHANGE_FALL_WORDS of the write (the sequencer back in ACQUIRE, the lock-lost interrupt,
  the tracking mode stopped with its state clear: LOOP_CFG reads HOLDOFF alone); after the return the sequencer
  locks again on its own (ACQUIRE all the while, no restart, no load) and the mode acts again from the relock;
  then TRACK_WORDS words locked, clean, within PHASE_MAX_CODES (change_lock_falls, change_reacquires,
  change_tracks_after).
- m_stuck: the model's "constant" pattern, STUCK_TIMEOUT 64: STUCK_ERR 64 to 68 words after the start, no lock.
- mode_change (a QR lane at 0 ppm, the loop on): MODE resets to 0 and reads its field and the mode in effect;
  with OFFSET 5 applied, QR -> HR -> FR -> (a write of 3, ignored) -> QR: in each change the applied offset
  ramps to 0, then the mode in effect changes, then the offset ramps to the new mode's (QR ROT1 and ROT3, HR
  ROT3, FR none), one code a word, ROT2 16 codes after ROT0 all along; with the order of change
  (controls_in_order: no rotator more than a code a word) over the whole record.
Every case also checks controls_as_given and controls_in_order.
"""
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import modes, params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402

from harness import (  # noqa: E402
    BIT_COUNT, CHK_STATUS, CNT_CLEAR, CNT_FREEZE, CTRL, ERR_COUNT, IRQ_STATUS, LOCK_TIME, LOCKED, LOOP_CFG, LOOP_EN,
    MODE, OFFSET, ROT_CODES, SEQ_START, ST_ERROR, ST_TRACK, START_CODE, STATUS, STUCK_ERR, STUCK_TIMEOUT,
    WORD_COUNT, Bench, DataMonitor, Results, TrackMonitor)
from replay import misses, reading, replay  # noqa: E402
from words import expected_rate, ramp_path_ok, signed, slope, unwrap  # noqa: E402
import order  # noqa: E402
import dataport  # noqa: E402

PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
PARAMS = model_params.load(PARAMS_PATH)
RTL_LATENCY_WORDS = 1        # as rtl/giquart_logic.sv states (test_logic's trajectory case reads and checks it)
MAX_LOCK_WORDS = 1000
MODE_WAIT_WORDS = 64         # a mode change: the offset's ramp to 0 (at most 32 codes) and a word or two
AFTER_LOCK_WORDS = 64
CENTRED_CODES = {"hr": 2.5, "fr": 2.5}     # mean |edge error| over the 64 words after lock (codes)
PHASE_MAX_CODES = {"hr": 8.0, "fr": 8.0}    # tracking: the largest |edge error| (codes): a quarter of HR's
                                            # UI (32 codes), an eighth of FR's (64): the data samplers
                                            # a quarter UI or more from the crossings
TRACK_WORDS = 256
RATE_TOLERANCE = 0.05
STUCK_WORDS = 64
PLANTED = 12
TRAJECTORY_MIN_WORDS = 300   # track_p1000: words compared with the model, from the start code's load
TRAJECTORY_START = 40
RAMP_WORDS = 33
CHANGE_OFFSET = 5
DATA_BITS_D8 = {"hr": (1, 3, 5, 7), "fr": (3, 7)}   # the bits of a transfer that are the mode's data samples
HOLDOFF = 1                  # LOOP_CFG.HOLDOFF: the tracking mode (rtl/loop_track.sv)
HOLDOFF_SETTLE_WORDS = 256   # the tracking mode's cases: words after lock before the window
CHANGE_PPM = 1000.0          # the mode change's lane
CHANGE_TRACK_WORDS = 256     # tracking in the mode before the change away
CHANGE_AWAY_WORDS = 64       # in QR: under the lock detector's two windows of 64 words, so no lock there
CHANGE_FALL_WORDS = 8        # LOCKED falls within this many words of the write away (the offset at 0: the
                             # mode in effect changes in a word or two, the lock detector restarts on the next)
CHANGE_SETTLE_WORDS = 64     # after the relock, before the window (the checker re-syncs)


def lane_for(mode, ppm=0.0, seed=1, pattern="prbs7"):
    return LaneModel(model_params.for_mode(PARAMS, mode), ppm=ppm, seed=seed, pattern=pattern, noise=True)


async def start(dut, mode, ppm=0.0, seed=1, pattern="prbs7", data=False):
    b = Bench(dut, lane_for(mode, ppm, seed, pattern), mode)
    if data:
        b.data = DataMonitor(dut, b)   # the data output once a word (harness.DataMonitor)
    await b.reset()
    return b


def data_check(res, b, mode, label, k0, k1, words, kind):
    """The data output over a tracking window of the mode: a valid word every 16 / n words (HR 2, FR 4), none
    flagged, locked at each, their bits one run of PRBS7 (dataport.window)."""
    per = 16 // modes.bits_per_word(mode)
    ok, fig = dataport.window(*b.data.valid(k0, k1), words_seen=words, per_valid=per)
    res.check(f"{label}_data_port", ok, per_valid=per, **fig)
    res.figure(f"{kind}_data_bits_{mode}_{label}", fig["bits"])


async def set_mode(b, mode):
    """Write MODE and wait until the mode in effect (MODE bits 9:8) is the mode's; the words waited or None."""
    field = modes.FIELD[mode]
    await b.write(MODE, field)
    return await wait_mode(b, field)


async def wait_mode(b, field):
    start = b.a_count()
    while b.a_count() - start < MODE_WAIT_WORDS:
        if (await b.read(MODE)) == (field << 8) | field:
            return b.a_count() - start
    return None


async def counts(b):
    chk = await b.read(CHK_STATUS)
    return dict(err=await b.read(ERR_COUNT), bits=await b.read(BIT_COUNT), words=await b.read(WORD_COUNT),
                sync=chk & 1, lost=(chk >> 1) & 1, losses=chk >> 16)


def controls_check(res, b):
    res.check("controls_as_given", b.prediction_misses == 0 and len(b.calls) > 0, misses=b.prediction_misses,
              calls=len(b.calls))
    order.order_check(res, b.calls)


def first_state(b, since, state):
    return next((k for k in b.a_calls(since) if b.calls[k].state == state), None)


def edge_errors(b, first, n):
    return [b.calls[k].e0_error for k in b.a_calls(first)[:n]]


async def lock_from(b, code):
    """START_CODE = code and a restart; (lock time in words, A call of the first word in TRACK) or (None, None)."""
    await b.write(START_CODE, code)
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    lock_time = (await b.read(LOCK_TIME)) & 0xFFFF
    s = b.start_call(mark)
    k_lock = None if s is None else first_state(b, s, ST_TRACK)
    if waited is None or k_lock is None:
        return None, None
    return lock_time, k_lock


async def lock_case(dut, mode, seed):
    res = Results(f"{mode}_lock")
    b = await start(dut, mode, seed=seed)
    switched = await set_mode(b, mode)
    ref, _ = b.lane.reference_codes(mode=mode)
    ui = modes.UI_CODES[mode]
    starts = [("c0", 0), ("c24", 24), ("half_ui", (ref + ui // 2) % 64)]
    times = []
    for label, c in starts:
        lock_time, k_lock = await lock_from(b, c)
        if lock_time is None:
            res.check(f"lock_{label}", False, start_code=c, reference_code=ref, mode_switch_words=switched)
            res.check(f"centred_{label}", False, reason="no lock")
            continue
        await b.words(AFTER_LOCK_WORDS + 4)
        errs = edge_errors(b, k_lock, AFTER_LOCK_WORDS)
        mean_abs = sum(abs(x) for x in errs) / len(errs)
        times.append(lock_time)
        res.check(f"lock_{label}", switched is not None and lock_time <= MAX_LOCK_WORDS, start_code=c,
                  reference_code=ref, lock_time_words=lock_time, mode_switch_words=switched)
        res.check(f"centred_{label}", len(errs) == AFTER_LOCK_WORDS and mean_abs <= CENTRED_CODES[mode],
                  mean_abs_edge_codes=round(mean_abs, 2), max_abs_edge_codes=round(max(abs(x) for x in errs), 2),
                  limit=CENTRED_CODES[mode], code_at_lock=b.calls[k_lock].codes()[0])
    if times:
        res.figure(f"lock_words_{mode}", max(times))
    # planted errors on the mode's data samples, and as many flips of samples the mode does not read as data
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    await b.words(32)
    base = await counts(b)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    first = len(b.calls) + 8
    data_bits = DATA_BITS_D8[mode]
    planted = []
    for j in range(PLANTED):
        k = first + 8 * j + (j % 2)
        b.plant(k, d_mask=1 << data_bits[j % len(data_bits)], e_mask=1 << (j % 8))
        planted.append(k)
    await b.words(4 * PLANTED + 16)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    c = await counts(b)
    await b.write(CTRL, LOOP_EN)
    n = modes.bits_per_word(mode)
    res.check("planted_count_exact", base["err"] == 0 and base["bits"] > 0 and c["err"] == PLANTED
              and all(k < len(b.calls) for k in planted), planted=PLANTED, counted=c["err"], baseline=base)
    res.check("planted_sync_kept", c["losses"] == 0 and c["sync"] == 1 and c["bits"] == n * c["words"]
              and c["bits"] > 0, bits_per_word=n, **c)
    res.figure(f"errors_counted_{mode}", c["err"])
    controls_check(res, b)


async def track_case(dut, mode, label, ppm, seed, start_code=0, trajectory=False):
    res = Results(f"{mode}_track_{label}")
    b = await start(dut, mode, ppm=ppm, seed=seed, data=True)
    switched = await set_mode(b, mode)
    mark = len(b.calls)
    lock_time, k_lock = await lock_from(b, start_code)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    codes = unwrap([b.calls[k].codes()[0] for k in range(k0, k1) if b.calls[k].kind == "A"])
    rate = slope(codes)
    want = expected_rate(ppm)
    errs = [b.calls[k].e0_error for k in b.a_calls(k0) if k < k1]
    n = modes.bits_per_word(mode)
    res.check(f"{label}_locked", switched is not None and lock_time is not None and status & LOCKED
              and not irq_status & 0x8, lock_time_words=lock_time, status=hex(status), irq_status=hex(irq_status))
    res.check(f"{label}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm,
              rate_codes_per_word=round(rate, 4), expected=round(want, 4), words=len(codes))
    res.check(f"{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == n * c["words"]
              and c["bits"] > 0, bits_per_word=n, **c)
    res.check(f"{label}_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES[mode],
              max_abs_edge_codes=round(max(abs(x) for x in errs), 2),
              mean_edge_codes=round(sum(errs) / len(errs), 2), limit=PHASE_MAX_CODES[mode])
    data_check(res, b, mode, label, k0, k1, len(codes), "track")
    res.figure(f"track_rate_{mode}_{label}", rate)
    res.figure(f"track_phase_max_{mode}_{label}", max(abs(x) for x in errs))
    if trajectory:
        trajectory_checks(res, b, mode, mark, start_code)
    controls_check(res, b)


def trajectory_checks(res, b, mode, mark, start_code):
    """The RTL's code word by word against model.loop.Loop(mode=mode) fed the same words, from the start code's
    load (its ramp's last edge) to the end of the record, through acquisition, lock and tracking (the loop on
    all along, the specification's), as test_logic's trajectory case (bench/logic/replay.py)."""
    load = b.start_call(mark)
    s = None if load is None else last_busy(b, load)
    if s is None or b.calls[s + 1].codes()[0] != start_code:
        res.check("trajectory_codes_equal", False, reason="the start code was not loaded")
        res.check("trajectory_distinguished", False, reason="the start code was not loaded")
        return

    def compare(latency=RTL_LATENCY_WORDS, loop_mode=mode, name=None):
        with reading(name):
            return replay(b.calls, s, start_code, latency, RTL_LATENCY_WORDS, mode=loop_mode)

    r = compare()
    res.check("trajectory_codes_equal", r["code_misses"] == 0 and r["words"] >= TRAJECTORY_MIN_WORDS
              and r["steps"] > 20, words=r["words"], misses=r["code_misses"], first_miss=r["first_code_miss"],
              steps=r["steps"], latency_words=RTL_LATENCY_WORDS, mode=mode)
    other = {f"latency_{lat}": compare(latency=lat)["code_misses"]
             for lat in (RTL_LATENCY_WORDS - 1, RTL_LATENCY_WORDS + 1)}
    # the old rule (a lead of more than three) in this mode
    other["qr_threshold"] = compare(name="qr_threshold")["code_misses"]
    if mode == "hr":
        other["qr_pairs"] = compare(loop_mode="qr")["code_misses"]
    res.check("trajectory_distinguished", all(m > 0 for m in other.values()), misses_of_others=other)
    res.figure(f"trajectory_words_{mode}", r["words"])


def holdoff_replays(res, b, mon, mode, mark, start_code, min_words):
    """The tracking mode's trajectory in a mode: the RTL's code and loop_track's state word by word against
    model.loop.Loop(mode=mode) with its holdoff following LOOP_CFG.HOLDOFF and its tracking the sequencer's
    state (bench/logic/replay.py), from the start code's load to the end of the record (holdoff_codes_equal);
    the model of another reading misses (holdoff_others_differ): the specification's loop, the old rule (QR's
    threshold) in this mode, the phase path on every decision, F_KI 4, the latencies either side, and in HR
    QR's pairs. Returns the replay's dict (None where the start code was not loaded)."""
    load = b.start_call(mark)
    s = None if load is None else last_busy(b, load)
    if s is None or b.calls[s + 1].codes()[0] != start_code:
        res.check("holdoff_codes_equal", False, reason="the start code was not loaded")
        res.check("holdoff_others_differ", False, reason="the start code was not loaded")
        return None
    track = mon.record()

    def compare(latency=RTL_LATENCY_WORDS, loop_mode=mode, name=None, follow=True):
        with reading(name):
            return replay(b.calls, s, start_code, latency, RTL_LATENCY_WORDS, mode=loop_mode, track=track,
                          follow=follow)

    r = compare()
    res.check("holdoff_codes_equal", misses(r) == 0 and r["words"] >= min_words and r["mode_words"] >= min_words // 2
              and r["engaged_words"] > 0 and r["blocked"] > 0, words=r["words"], code_misses=r["code_misses"],
              first_code_miss=r["first_code_miss"], state_misses=r["state_misses"],
              first_state_miss=r["first_state_miss"], steps=r["steps"], spec_words=r["spec_words"],
              mode_words=r["mode_words"], engaged_words=r["engaged_words"], released_words=r["released_words"],
              blocked_steps=r["blocked"], f_min=r["f_min"], f_max=r["f_max"], mode=mode)
    other = {"spec_loop": misses(compare(follow=False))}
    for name in ("qr_threshold", "phase_every_decision", "f_ki_4"):
        other[name] = misses(compare(name=name))
    for lat in (RTL_LATENCY_WORDS - 1, RTL_LATENCY_WORDS + 1):
        other[f"latency_{lat}"] = misses(compare(latency=lat))
    if mode == "hr":
        other["qr_pairs"] = misses(compare(loop_mode="qr"))
    res.check("holdoff_others_differ", all(m > 0 for m in other.values()), misses_of_others=other)
    return r


async def holdoff_case(dut, mode, label, ppm, seed, start_code):
    """The tracking mode in a mode at ppm: lock with HOLDOFF set, HOLDOFF_SETTLE_WORDS, a window of TRACK_WORDS
    (as track_case), and the trajectory with the mode's state (holdoff_replays)."""
    res = Results(f"{mode}_holdoff_{label}")
    b = Bench(dut, lane_for(mode, ppm, seed), mode)
    mon = TrackMonitor(dut, b)
    b.data = DataMonitor(dut, b)
    await b.reset()
    switched = await set_mode(b, mode)
    await b.write(LOOP_CFG, HOLDOFF)
    mark = len(b.calls)
    lock_time, k_lock = await lock_from(b, start_code)
    await b.words(HOLDOFF_SETTLE_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    ks = [k for k in b.a_calls(k0) if k < k1]
    codes = unwrap([b.calls[k].codes()[0] for k in ks])
    rate = slope(codes)
    want = expected_rate(ppm)
    errs = [b.calls[k].e0_error for k in ks]
    n = modes.bits_per_word(mode)
    released = sum(1 for k in ks if mon.released[k] == 1)
    fs = [mon.freq[k] for k in ks]
    res.check(f"{label}_locked", switched is not None and lock_time is not None and status & LOCKED
              and not irq_status & 0x8 and all(b.calls[k].state == ST_TRACK for k in ks),
              lock_time_words=lock_time, status=hex(status), irq_status=hex(irq_status))
    res.check(f"{label}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm,
              rate_codes_per_word=round(rate, 4), expected=round(want, 4), words=len(codes))
    res.check(f"{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == n * c["words"]
              and c["bits"] > 0, bits_per_word=n, **c)
    res.check(f"{label}_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES[mode],
              max_abs_edge_codes=round(max(abs(x) for x in errs), 2),
              mean_edge_codes=round(sum(errs) / len(errs), 2), limit=PHASE_MAX_CODES[mode],
              released_words=released, freq_mean=round(sum(fs) / len(fs), 1), freq_min=min(fs), freq_max=max(fs))
    data_check(res, b, mode, label, k0, k1, len(ks), "holdoff")
    holdoff_replays(res, b, mon, mode, mark, start_code, HOLDOFF_SETTLE_WORDS + TRACK_WORDS + 100)
    res.figure(f"holdoff_rate_{mode}_{label}", rate)
    res.figure(f"holdoff_phase_max_{mode}_{label}", max(abs(x) for x in errs))
    res.figure(f"holdoff_released_words_{mode}_{label}", released)
    res.figure(f"holdoff_freq_mean_{mode}_{label}", sum(fs) / len(fs))
    controls_check(res, b)


async def holdoff_change_case(dut, mode, seed):
    """A change of the mode in effect while the lane tracks in the tracking mode: the mode's lane at +1000 ppm,
    locked in the mode with HOLDOFF set, CHANGE_TRACK_WORDS words; MODE = QR (the lane's data read in the wrong
    mode) for CHANGE_AWAY_WORDS words, then MODE = the lane's mode again, with no SEQ_START: the RTL restarts
    the lock detector at each change of the mode in effect (rtl/giquart_logic.sv), so LOCKED falls, the
    sequencer goes back to ACQUIRE (the lock-lost interrupt) and the tracking mode stops (its state clear), and
    after the return the sequencer locks again on its own and the mode acts again; then a window of
    TRACK_WORDS: LOCKED all along, no checker error or sync loss, |edge error| at most PHASE_MAX_CODES."""
    res = Results(f"{mode}_holdoff_change")
    field = modes.FIELD[mode]
    b = Bench(dut, lane_for(mode, CHANGE_PPM, seed), mode)
    mon = TrackMonitor(dut, b)
    await b.reset()
    switched = await set_mode(b, mode)
    await b.write(LOOP_CFG, HOLDOFF)
    lock_time, k_lock = await lock_from(b, 0)
    await b.words(CHANGE_TRACK_WORDS)
    acting_before = [k for k in b.a_calls(len(b.calls) - 2 * 64) if mon.engaged[k] == 1 or mon.released[k] == 1]
    await b.write(IRQ_STATUS, 0xF)
    mark_away = len(b.calls)
    await b.write(MODE, 0)
    away_words = await wait_mode(b, 0)
    await b.words(CHANGE_AWAY_WORDS)
    status_away = await b.read(STATUS)
    irq_away = await b.read(IRQ_STATUS)
    cfg_away = await b.read(LOOP_CFG)
    mark_back = len(b.calls)
    await b.write(MODE, field)
    back_words = await wait_mode(b, field)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(CHANGE_SETTLE_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    # the fall: the first A edge after the write away whose state is not TRACK
    k_fall = next((k for k in b.a_calls(mark_away) if b.calls[k].state != ST_TRACK), None)
    k_relock = None if k_fall is None else next((k for k in b.a_calls(k_fall) if b.calls[k].state == ST_TRACK), None)
    fall_words = None if k_fall is None else (k_fall - mark_away) // 2
    relock_words = None if k_relock is None else (k_relock - mark_back) // 2
    between = [] if k_fall is None or k_relock is None else [k for k in b.a_calls(k_fall) if k < k_relock]
    # the tracking mode stopped from the edge after the fall (its state cleared there) to the relock
    stopped = [k for k in between[1:] if mon.engaged[k] or mon.released[k] or mon.freq[k]]
    no_restart = all(b.calls[k].state == 1 and not b.calls[k].load for k in between)
    acting_after = [k for k in b.a_calls(k_relock + 2) if k < k1] if k_relock is not None else []
    res.check("change_lock_falls", switched is not None and lock_time is not None and len(acting_before) == 64
              and k_fall is not None and fall_words <= CHANGE_FALL_WORDS and not status_away & LOCKED
              and irq_away & 0x8 and cfg_away == HOLDOFF and between and not stopped,
              fall_words=fall_words, away_switch_words=away_words, status_away=hex(status_away),
              irq_away=hex(irq_away), loop_cfg_away=hex(cfg_away), mode_stopped_misses=len(stopped),
              acting_in_last_64_before=len(acting_before))
    res.check("change_reacquires", waited is not None and k_relock is not None and back_words is not None
              and no_restart and acting_after and all(mon.engaged[k] == 1 or mon.released[k] == 1
                                                      for k in acting_after),
              relock_words=relock_words, back_switch_words=back_words, acquire_words=len(between),
              acquire_only=no_restart)
    ks = [k for k in b.a_calls(k0) if k < k1]
    errs = [b.calls[k].e0_error for k in ks]
    n = modes.bits_per_word(mode)
    res.check("change_tracks_after", status & LOCKED and not irq_status & 0x8
              and all(b.calls[k].state == ST_TRACK for k in ks) and c["err"] == 0 and c["losses"] == 0
              and c["bits"] == n * c["words"] and c["bits"] > 0 and max(abs(x) for x in errs) <= PHASE_MAX_CODES[mode],
              status=hex(status), irq_status=hex(irq_status), max_abs_edge_codes=round(max(abs(x) for x in errs), 2),
              **c)
    if fall_words is not None:
        res.figure(f"holdoff_change_fall_words_{mode}", fall_words)
    if relock_words is not None:
        res.figure(f"holdoff_change_relock_words_{mode}", relock_words)
    controls_check(res, b)


async def stuck_case(dut, mode, seed):
    res = Results(f"{mode}_stuck")
    b = await start(dut, mode, seed=seed, pattern="constant")
    switched = await set_mode(b, mode)
    await b.write(STUCK_TIMEOUT, STUCK_WORDS)
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(STUCK_WORDS + 24)
    s = b.start_call(mark)
    k_err = None if s is None else first_state(b, s, ST_ERROR)
    status = await b.read(STATUS)
    words_to_flag = None if (s is None or k_err is None) else (k_err - s) // 2
    res.check("stuck_flag", switched is not None and status & STUCK_ERR and not status & LOCKED, status=hex(status))
    res.check("stuck_timing", words_to_flag is not None and STUCK_WORDS <= words_to_flag <= STUCK_WORDS + 4,
              words_to_flag=words_to_flag, timeout=STUCK_WORDS)
    res.figure(f"stuck_lane_error_{mode}", 1 if status & STUCK_ERR else 0)
    controls_check(res, b)


def last_busy(b, s):
    last = None
    for k in b.a_calls(s):
        if b.calls[k].busy != 1:
            return last
        last = k
    return None


@cocotb.test()
async def hr_lock(dut):
    await lock_case(dut, "hr", 201)


@cocotb.test()
async def hr_track_p1000(dut):
    await track_case(dut, "hr", "p1000", 1000.0, 202, start_code=TRAJECTORY_START, trajectory=True)


@cocotb.test()
async def hr_track_m1000(dut):
    await track_case(dut, "hr", "m1000", -1000.0, 203)


@cocotb.test()
async def hr_stuck(dut):
    await stuck_case(dut, "hr", 204)


@cocotb.test()
async def fr_lock(dut):
    await lock_case(dut, "fr", 211)


@cocotb.test()
async def fr_track_p1000(dut):
    await track_case(dut, "fr", "p1000", 1000.0, 212, start_code=TRAJECTORY_START, trajectory=True)


@cocotb.test()
async def fr_track_m1000(dut):
    await track_case(dut, "fr", "m1000", -1000.0, 213)


@cocotb.test()
async def fr_stuck(dut):
    await stuck_case(dut, "fr", 214)


@cocotb.test()
async def hr_holdoff_p1000(dut):
    await holdoff_case(dut, "hr", "p1000", 1000.0, 205, TRAJECTORY_START)


@cocotb.test()
async def hr_holdoff_m1000(dut):
    await holdoff_case(dut, "hr", "m1000", -1000.0, 206, 0)


@cocotb.test()
async def hr_holdoff_change(dut):
    await holdoff_change_case(dut, "hr", 207)


@cocotb.test()
async def fr_holdoff_p1000(dut):
    await holdoff_case(dut, "fr", "p1000", 1000.0, 215, TRAJECTORY_START)


@cocotb.test()
async def fr_holdoff_m1000(dut):
    await holdoff_case(dut, "fr", "m1000", -1000.0, 216, 0)


@cocotb.test()
async def fr_holdoff_change(dut):
    await holdoff_change_case(dut, "fr", 217)


def rel_codes(call):
    """ROT1, ROT2, ROT3 after ROT0 (codes mod 64) at a call."""
    c = call.codes()
    return [(c[1] - c[0]) % 64, (c[2] - c[0]) % 64, (c[3] - c[0]) % 64]


@cocotb.test()
async def mode_change(dut):
    res = Results("mode_change")
    b = Bench(dut, LaneModel(PARAMS, ppm=0.0, seed=221, noise=True), "qr")
    b.data = DataMonitor(dut, b)
    await b.reset()
    reset_mode = await b.read(MODE)
    await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(OFFSET, CHANGE_OFFSET)
    await b.words(CHANGE_OFFSET + 4)
    o = CHANGE_OFFSET
    legs = []
    for to, start_off, end_off in ((1, (o, o), (0, o)), (2, (0, o), (0, 0)), (0, (0, 0), (o, o))):
        mark = len(b.calls)
        await b.write(MODE, to)
        pending = await b.read(MODE)
        words = await wait_mode(b, to)
        await b.words(o + 4)
        reg = await b.read(MODE)
        rot = await b.read(ROT_CODES)
        off = signed(await b.read(OFFSET), 32)
        path = []
        for k in range(mark, len(b.calls)):
            if b.calls[k].kind == "B":
                r = rel_codes(b.calls[k])
                if r[1] != 16:
                    path = None
                    break
                p = ((r[0] - 8 + 32) % 64 - 32, (r[2] - 24 + 32) % 64 - 32)
                if not path or path[-1] != p:
                    path.append(p)
        f = [(rot >> s) & 63 for s in (0, 8, 16, 24)]
        rel_reg = [(f[1] - f[0]) % 64, (f[3] - f[0]) % 64]
        legs.append(dict(to=to, pending_read=hex(pending), switch_words=words, read=hex(reg), offset=off,
                         rot_codes_rel=rel_reg, path=path,
                         ok=(path is not None and ramp_path_ok(path, start_off, (0, 0), end_off) and words is not None
                             and reg == (to << 8 | to) and off == o
                             and rel_reg == [8 + end_off[0], 24 + end_off[1]])))
        if to == 2:   # in FR: a write of 3 leaves MODE as it was
            await b.write(MODE, 3)
            await b.words(4)
            legs[-1]["after_write_3"] = hex(await b.read(MODE))
            legs[-1]["ok"] = legs[-1]["ok"] and legs[-1]["after_write_3"] == hex(0x202)
    res.check("mode_reset", reset_mode == 0, mode=hex(reset_mode))
    res.check("mode_pending_reads", [leg["pending_read"] for leg in legs] == [hex(0x001), hex(0x102), hex(0x000)],
              reads=[leg["pending_read"] for leg in legs])
    res.check("mode_change_ramps", all(leg["ok"] for leg in legs), legs=legs)
    # the data output: the port gathers words of the new width from the change on (u_data.width_q, the width
    # of the word each A edge took), and the first valid word of each new width is flagged: the first word
    # itself in QR, the second in HR, the fourth in FR (words_after 0, 1, 3)
    ent = b.data.entries
    changes = [i for i in range(1, len(ent)) if None not in (ent[i][5], ent[i - 1][5]) and ent[i][5] != ent[i - 1][5]]
    firsts = []
    for i in changes:
        j = next((j for j in range(i, len(ent)) if ent[j][2] == 1), None)
        firsts.append(None if j is None else dict(width=(ent[i - 1][5], ent[i][5]), words_after=j - i,
                                                  flag=ent[j][3]))
    res.check("mode_change_data_flagged", len(changes) == 3 and all(
        f is not None and f["flag"] == 1 and f["words_after"] == 16 // f["width"][1] - 1 for f in firsts),
        changes=len(changes), first_valid=firsts)
    res.figure("mode_switch_words_max", max((leg["switch_words"] or 999) for leg in legs))
    controls_check(res, b)
