"""giquart's logic bench, the tracking mode (LOOP_CFG.HOLDOFF; rtl/loop_track.sv, model.loop.Loop(holdoff=True):
the second-order loop that the firmware sets after lock) in QR: cocotb on Icarus around the lane model, as
bench/logic/test_logic.py, one case a cocotb test, each recording the named checks of bench/logic/checks.py
(HOLDOFF_CASES). loop_track's register and outputs are read at every clk250 edge (harness.TrackMonitor) and the
RTL is replayed on model.loop.Loop word by word (bench/logic/replay.py). Short: counts of words.

- holdoff_trajectory (+1000 ppm from reset): LOOP_CFG reads 0 at reset; the specification's loop until lock and
  64 words more, then LOOP_CFG = 0xFFFFFFFF (HOLDOFF alone is writable) for 768 words, HOLDOFF 0 for 32 words
  (the mode's state clears while the sequencer tracks) and HOLDOFF 1 for 256 more, LOOP_CFG read every 32
  words. The RTL's code word by word equals model.loop.Loop at the stated latency fed the same words, the
  model's holdoff following the register and its `tracking` the sequencer's state at the edge that takes each
  word's step (holdoff_codes_equal: both loops, phase steps blocked, the release at the mode's start); its
  state between words (engaged(), released(), f) equals loop_track's at every word (holdoff_state_equal); the
  mode acts exactly where HOLDOFF and TRACK hold, its state cleared elsewhere (holdoff_acts_in_track); every
  read of LOOP_CFG gives HOLDOFF, ENGAGED, RELEASED and FREQ as the model holds them at its edge
  (holdoff_register_reads); the model of another reading misses: the specification's loop, the phase path on
  every decision, F_KI 4, the latencies either side (holdoff_others_differ).
- holdoff_track_p1000 .. holdoff_track_m3000: HOLDOFF written right after reset (the mode acts from lock on);
  after lock and SETTLE_WORDS more (the frequency path learns the offset), a window of WINDOW_WORDS: LOCKED all
  along, the code's mean rate within 5 % of the data's, no checker error or sync loss, |E0| at most 7 codes;
  `_mode`: at +-1000 ppm ENGAGED in every word of the window, FREQ within FREQ_TOL of the offset's
  -256 x / (1 + x) x 1024 in every word and its mean within FREQ_MEAN_TOL, and the code's dither (less its
  line) at most 4.5 codes peak to peak; at +-2000 and +-3000 ppm (beyond F_MAX's 1,144 ppm) FREQ's mean within
  FREQ_MEAN_TOL of its limit (-300 for a faster transmitter), at the limit in a quarter of the words at least,
  and the mode released in some words.
- holdoff_ramp: +1000 ppm with the mode engaged (all of the 256 words before the ramp), then a ramp to +2500 ppm
  over 2,048 words (0.73 ppm a word) and 512 words there: LOCKED all along, no checker error or sync loss
  (no slip), |E0| at most 7 codes, the code's rate over the last 512 words within 5 % of the data's at +2500
  ppm; ramp_mode: FREQ's mean over those words within FREQ_MEAN_TOL of its limit and the mode released in some
  words of the ramp and after (printed: the offset at the first release, holdoff_ramp_release_ppm).
- holdoff_sj_0p5mhz, holdoff_sj_10mhz: +1000 ppm with sinusoidal jitter on the transmitter (model.lane's sj:
  2 UI pp at 0.5 MHz, 0.3 UI pp at 10 MHz), HOLDOFF after reset, lock, SETTLE_WORDS, a window of WINDOW_WORDS
  (4 periods at 0.5 MHz): no checker error or sync loss, LOCKED held, and the RTL's code and state equal to the
  model's word for word from the start code's load to the end.
Every case also checks that the controls the logic presented were those the harness gave the model, and their
order of change.
"""
import re
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import loop as model_loop, params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402

from harness import (  # noqa: E402
    BIT_COUNT, CHK_STATUS, CNT_CLEAR, CNT_FREEZE, CTRL, ERR_COUNT, IRQ_STATUS, LOCKED, LOOP_CFG, LOOP_EN, ST_TRACK,
    STATUS, WORD_COUNT, Bench, DataMonitor, Results, TrackMonitor)
from replay import reading, replay, misses  # noqa: E402
from words import expected_rate, signed, slope, unwrap  # noqa: E402
import order  # noqa: E402
import dataport  # noqa: E402

HOLDOFF, ENGAGED, RELEASED = 1 << 0, 1 << 8, 1 << 9
PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
PARAMS = model_params.load(PARAMS_PATH)
MAX_LOCK_WORDS = 1000
RATE_TOLERANCE = 0.05
PHASE_MAX_CODES = 7.0       # as test_logic's tracking cases: the data samplers never within a code of a crossing
DITHER_MAX_CODES = 4.5      # the mode at +-1000 ppm: peak to peak of the code less its line
# The frequency path at +-1000 ppm. F moves by F_KI (6) a phase step; the offset needs
# F0 = -256 x / (1 + x) x 1024 = -261.9 (+1000 ppm) / +262.4 (-1000). On the model (model.loop.Loop on the lane
# model with tests/cases/model_params_tt.json, QR, seeds 1 to 3, 3,500 words from 500 words after the mode
# started: build/co/scratch/fdev.py, a hand run of 2026-12-21) F stayed within -276..-246 (+-16 of F0, under
# three steps) wherever the mode was engaged, and a window's mean within 4 of F0. So FREQ_TOL is four steps
# (24: 94 ppm), one more than the model's spread, and FREQ_MEAN_TOL one step (6: 23 ppm); either is far below
# the 262 that a path not learning the offset would leave.
FREQ_TOL = 24
FREQ_MEAN_TOL = 6
# beyond F_MAX (2,000 and 3,000 ppm) F sits at its limit but for the steps against it (each decision a phase
# step while released, +-6 each): on the same model runs its mean over 600 to 1,100 words was within 7 of the
# limit and it was at the limit in 49 % (-2000 ppm) and 80 % (+3000) of the words
FREQ_LIMIT_MEAN_TOL = 12
FREQ_AT_LIMIT_MIN = 0.25
SETTLE_WORDS = {"p1000": 512, "m1000": 512, "p2000": 256, "m2000": 256, "p3000": 256, "m3000": 256}
WINDOW_WORDS = {"p1000": 1024, "m1000": 1024, "p2000": 512, "m2000": 512, "p3000": 512, "m3000": 512}
TRACK_PPMS = {"p1000": 1000.0, "m1000": -1000.0, "p2000": 2000.0, "m2000": -2000.0, "p3000": 3000.0,
              "m3000": -3000.0}
RAMP_FROM, RAMP_TO, RAMP_START_WORDS, RAMP_WORDS, RAMP_HOLD_WORDS = 1000.0, 2500.0, 1000, 2048, 512
SJ_CASES = {"0p5mhz": (2.0, 0.5e6, 0.0), "10mhz": (0.3, 10e6, 0.0)}   # (UI pp, Hz, rad), at +1000 ppm
SJ_SETTLE_WORDS, SJ_WINDOW_WORDS = 512, 1024
TRAJ_BEFORE_WORDS, TRAJ_MODE_WORDS, TRAJ_OFF_WORDS, TRAJ_AGAIN_WORDS, TRAJ_READ_EVERY = 64, 768, 32, 256, 32


def stated_latency():
    found = re.findall(r"latency_words = ([0-9]+)", (ROOT / "rtl" / "giquart_logic.sv").read_text())
    if len(found) != 1:
        raise ValueError(f"rtl/giquart_logic.sv states 'latency_words = N' {len(found)} times, not once")
    return int(found[0])


RTL_LATENCY_WORDS = stated_latency()


def offset_freq(ppm):
    """The F (1/1024 code a word) that moves the code at the data's rate: expected_rate x 1024."""
    return expected_rate(ppm) * model_loop.F_UNIT


async def start(dut, ppm, seed, ramp=None, sj=None, data=False):
    lane = LaneModel(PARAMS, ppm=ppm, seed=seed, noise=True, ramp=ramp, sj=sj)
    b = Bench(dut, lane)
    mon = TrackMonitor(dut, b)
    if data:
        b.data = DataMonitor(dut, b)
    await b.reset()
    return b, mon


def controls_check(res, bench):
    res.check("controls_as_given", bench.prediction_misses == 0 and len(bench.calls) > 0,
              misses=bench.prediction_misses, calls=len(bench.calls))
    # the rotator controls' order of change on the whole record (bench/logic/order.py)
    order.order_check(res, bench.calls)


async def counts(bench):
    chk = await bench.read(CHK_STATUS)
    return dict(err=await bench.read(ERR_COUNT), bits=await bench.read(BIT_COUNT),
                words=await bench.read(WORD_COUNT), sync=chk & 1, lost=(chk >> 1) & 1, losses=chk >> 16)


def a_edges(bench, first, last):
    return [k for k in range(first, last) if bench.calls[k].kind == "A"]


def last_busy(bench, s):
    """The last A edge at or after A edge s on which code_counter was busy (the load, then its ramp), before the
    first free one (test_logic's trajectory case takes its start there); None if the record ends busy."""
    last = None
    for k in bench.a_calls(s):
        if bench.calls[k].busy != 1:
            return last
        last = k
    return None


def start_edge(bench):
    """(s, start code): the last edge of the first load's ramp after reset (None, None if there is none)."""
    load = bench.start_call(0)
    s = None if load is None else last_busy(bench, load)
    if s is None:
        return None, None
    return s, bench.calls[s + 1].codes()[0]


def model_replay(bench, mon, s, code, latency=None, follow=True, name=None):
    """bench/logic/replay.replay of the case's record with the RTL's latency (unless given) and the monitor."""
    with reading(name):
        return replay(bench.calls, s, code, RTL_LATENCY_WORDS if latency is None else latency, RTL_LATENCY_WORDS,
                      track=mon.record(), follow=follow)


def others(bench, mon, s, code):
    """The misses of the model of each other reading (code and state): the specification's loop, the phase path on
    every decision, F_KI 4, and the neighbouring latencies."""
    out = {"spec_loop": misses(model_replay(bench, mon, s, code, follow=False))}
    for name in ("phase_every_decision", "f_ki_4"):
        out[name] = misses(model_replay(bench, mon, s, code, name=name))
    for lat in (RTL_LATENCY_WORDS - 1, RTL_LATENCY_WORDS + 1):
        if lat >= 0:
            out[f"latency_{lat}"] = misses(model_replay(bench, mon, s, code, latency=lat))
    return out


def codes_state_figures(r):
    return dict(words=r["words"], code_misses=r["code_misses"], first_code_miss=r["first_code_miss"],
                state_misses=r["state_misses"], first_state_miss=r["first_state_miss"], steps=r["steps"],
                spec_words=r["spec_words"], mode_words=r["mode_words"], engaged_words=r["engaged_words"],
                released_words=r["released_words"], blocked_steps=r["blocked"], f_min=r["f_min"], f_max=r["f_max"],
                latency_words=RTL_LATENCY_WORDS)


@cocotb.test()
async def holdoff_trajectory(dut):
    """The RTL against model.loop.Loop in both loops, word by word, its state and LOOP_CFG's reads."""
    res = Results("holdoff_trajectory")
    b, mon = await start(dut, ppm=1000.0, seed=171)
    cfg_reset = await b.read(LOOP_CFG)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(TRAJ_BEFORE_WORDS)
    await b.write(LOOP_CFG, 0xFFFFFFFF)           # only bit 0 is writable
    reads = []

    async def read_every(n):
        for _ in range(n // TRAJ_READ_EVERY):
            await b.words(TRAJ_READ_EVERY - 2)    # a read takes two words
            reads.append(await b.read_at(LOOP_CFG))

    await read_every(TRAJ_MODE_WORDS)
    # LOOP_CFG = 0 and, back to back, a read loaded on the next A edge: the first edge with the mode off
    # (HOLDOFF 0 from the write's edge), before which loop_track still holds F (it clears it on that edge)
    d = b.dut
    await FallingEdge(d.clk125)
    d.reg_addr.value, d.reg_wdata.value, d.reg_we.value = LOOP_CFG, 0, 1
    await FallingEdge(d.clk125)
    d.reg_we.value, d.reg_re.value = 0, 1
    k_off = len(b.calls)
    await FallingEdge(d.clk125)
    d.reg_re.value, d.reg_addr.value = 0, 0xFC
    off_read = (int(d.reg_rdata.value), k_off)
    reads.append(off_read)
    await read_every(TRAJ_OFF_WORDS)
    await b.write(LOOP_CFG, HOLDOFF)
    await read_every(TRAJ_AGAIN_WORDS)
    res.check("holdoff_reset_off", cfg_reset == 0 and waited is not None, loop_cfg=hex(cfg_reset))
    s, code = start_edge(b)
    names = ("holdoff_codes_equal", "holdoff_state_equal", "holdoff_acts_in_track", "holdoff_register_reads",
             "holdoff_others_differ")
    if s is None:
        for name in names:
            res.check(name, False, reason="no load of the start code after reset")
        controls_check(res, b)
        return
    r = model_replay(b, mon, s, code)
    fig = codes_state_figures(r)
    res.check("holdoff_codes_equal", r["code_misses"] == 0 and r["words"] >= 1150 and r["spec_words"] >= 150
              and r["mode_words"] >= 950 and r["blocked"] > 50, **fig)
    res.check("holdoff_state_equal", r["state_misses"] == 0 and r["engaged_words"] > 0 and r["released_words"] > 0
              and r["f_min"] <= -200, **fig)
    # the mode acts (engaged or released) exactly where HOLDOFF and TRACK hold before the edge, never both, and
    # its state is clear (F 0, not released) from the edge after one where it did not act
    bad = []
    for k in b.a_calls(2):
        on = mon.enable[k] == 1 and b.calls[k].state == ST_TRACK
        acts = (mon.engaged[k], mon.released[k])
        if acts not in ((1, 0), (0, 1)) if on else acts != (0, 0):
            bad.append((k, "acts", on, acts))
        prev = k - 2
        if prev >= 0 and b.calls[prev].kind == "A" and not (mon.enable[prev] == 1 and b.calls[prev].state == ST_TRACK):
            if mon.freq[k] != 0:
                bad.append((k, "freq after off", mon.freq[k]))
    tracked = sum(1 for k in b.a_calls(2) if mon.enable[k] == 1 and b.calls[k].state == ST_TRACK)
    res.check("holdoff_acts_in_track", not bad and tracked >= 950, misses=len(bad), first=bad[:3],
              words_acting=tracked)
    # every read of LOOP_CFG against the model's state at its edge (and loop_track's, the monitor's)
    read_bad, n_eng, n_rel = [], 0, 0
    for v, k in reads:
        st = r["states"].get(k)
        f = signed((v >> 16) & 0xFFFF, 16)
        got = (bool(v & HOLDOFF), bool(v & ENGAGED), bool(v & RELEASED), f)
        mon_k = (mon.enable[k] == 1, mon.engaged[k] == 1, mon.released[k] == 1, mon.freq[k])
        # FREQ reads F where the mode acts (engaged or released) and 0 elsewhere (the register map): the
        # model's F and loop_track's own clear on the edge after the mode stops acting
        st = None if st is None else (st[0], st[1], st[2], st[3] if st[1] or st[2] else 0)
        mon_k = (mon_k[0], mon_k[1], mon_k[2], mon_k[3] if mon_k[1] or mon_k[2] else 0)
        other_bits = v & 0xFCFE
        if st is None or got != st or got != mon_k or other_bits:
            read_bad.append(dict(edge=k, read=hex(v), model=st, rtl=mon_k))
        n_eng += got[1]
        n_rel += got[2]
    res.check("holdoff_register_reads", not read_bad and len(reads) >= 30 and n_eng > 0 and n_rel > 0,
              reads=len(reads), misses=read_bad[:3], reads_engaged=n_eng, reads_released=n_rel)
    # the read loaded on the first edge after HOLDOFF's write of 0: loop_track still holds F before it (it
    # clears F on that edge), and LOOP_CFG.FREQ reads 0, the mode not acting
    v, k = off_read
    res.check("holdoff_freq_off_reads_0", (v >> 16) == 0 and v & (ENGAGED | RELEASED) == 0
              and mon.freq[k] not in (0, None), read=hex(v), loop_track_f=mon.freq[k])
    other = others(b, mon, s, code)
    res.check("holdoff_others_differ", all(m > 0 for m in other.values()), misses_of_others=other)
    res.figure("holdoff_trajectory_words", r["words"])
    controls_check(res, b)


def dither_pp(codes):
    n = len(codes)
    a = slope(codes)
    mean_x, mean_y = (n - 1) / 2.0, sum(codes) / n
    res = [c - (mean_y + a * (i - mean_x)) for i, c in enumerate(codes)]
    return max(res) - min(res)


async def holdoff_tracking(dut, label, ppm, seed):
    res = Results(f"holdoff_track_{label}")
    b, mon = await start(dut, ppm=ppm, seed=seed, data=True)
    await b.write(LOOP_CFG, HOLDOFF)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(SETTLE_WORDS[label])
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(WINDOW_WORDS[label])
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    ks = a_edges(b, k0, k1)
    codes = unwrap([b.calls[k].codes()[0] for k in ks])
    rate = slope(codes)
    want = expected_rate(ppm)
    errs = [b.calls[k].e0_error for k in ks]
    engaged = sum(1 for k in ks if mon.engaged[k] == 1)
    released = sum(1 for k in ks if mon.released[k] == 1)
    fs = [mon.freq[k] for k in ks]
    f_mean = sum(fs) / len(fs)
    res.check(f"{label}_locked", waited is not None and status & LOCKED and not irq_status & 0x8
              and all(b.calls[k].state == ST_TRACK for k in ks), status=hex(status), irq_status=hex(irq_status))
    res.check(f"{label}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm,
              rate_codes_per_word=round(rate, 4), expected=round(want, 4), words=len(codes))
    res.check(f"{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
              and c["bits"] > 0, **c)
    res.check(f"{label}_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES,
              max_abs_e0_codes=round(max(abs(x) for x in errs), 2), mean_e0_codes=round(sum(errs) / len(errs), 2))
    pp = dither_pp(codes)
    fig = dict(engaged_words=engaged, released_words=released, words=len(ks), freq_mean=round(f_mean, 1),
               freq_min=min(fs), freq_max=max(fs), dither_pp_codes=round(pp, 2))
    if abs(ppm) * 1e-6 * 256 * model_loop.F_UNIT < model_loop.F_MAX:
        f0 = offset_freq(ppm)
        res.check(f"{label}_mode", engaged == len(ks) and all(abs(f - f0) <= FREQ_TOL for f in fs)
                  and abs(f_mean - f0) <= FREQ_MEAN_TOL and pp <= DITHER_MAX_CODES, offset_freq=round(f0, 1),
                  freq_tol=FREQ_TOL, freq_mean_tol=FREQ_MEAN_TOL, dither_limit=DITHER_MAX_CODES, **fig)
    else:
        lim = -model_loop.F_MAX if ppm > 0 else model_loop.F_MAX
        at = sum(1 for f in fs if f == lim)
        res.check(f"{label}_mode", abs(f_mean - lim) <= FREQ_LIMIT_MEAN_TOL and at >= FREQ_AT_LIMIT_MIN * len(fs)
                  and all(abs(f) <= model_loop.F_MAX for f in fs) and released > 0, limit=lim, at_limit_words=at,
                  **fig)
    # the data output over the window: every word valid, none flagged, locked, one run of PRBS7
    ok, dfig = dataport.window(*b.data.valid(k0, k1), words_seen=len(ks), per_valid=1)
    res.check(f"{label}_data_port", ok, **dfig)
    res.figure(f"holdoff_data_bits_{label}", dfig["bits"])
    res.figure(f"holdoff_rate_{label}", rate)
    res.figure(f"holdoff_dither_pp_{label}", pp)
    res.figure(f"holdoff_freq_mean_{label}", f_mean)
    res.figure(f"holdoff_released_words_{label}", released)
    controls_check(res, b)


def tracking_case(label):
    async def case(dut):
        await holdoff_tracking(dut, label, TRACK_PPMS[label], 200 + list(TRACK_PPMS).index(label))
    case.__name__ = case.__qualname__ = f"holdoff_track_{label}"
    return cocotb.test()(case)


holdoff_track_p1000 = tracking_case("p1000")
holdoff_track_m1000 = tracking_case("m1000")
holdoff_track_p2000 = tracking_case("p2000")
holdoff_track_m2000 = tracking_case("m2000")
holdoff_track_p3000 = tracking_case("p3000")
holdoff_track_m3000 = tracking_case("m3000")


@cocotb.test()
async def holdoff_ramp(dut):
    """+1000 ppm with the mode engaged, then a ramp to +2500 ppm over 2,048 words and 512 words there."""
    res = Results("holdoff_ramp")
    start_bit = 16 * RAMP_START_WORDS
    lane_ramp = (RAMP_TO, start_bit, 16 * RAMP_WORDS)
    b, mon = await start(dut, ppm=RAMP_FROM, seed=231, ramp=lane_ramp)
    await b.write(LOOP_CFG, HOLDOFF)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    t0 = b.lane.bit_start(start_bit)
    while b.lane.bit_at(b.lane.cycles_done() * 2e-9) < start_bit + 16 * (RAMP_WORDS + RAMP_HOLD_WORDS):
        await b.words(64)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    ks = a_edges(b, k0, k1)
    t_call = [k * 4e-9 for k in ks]    # a call a clk250 edge, 4 ns (the lane's frame, to a few ns)
    before = [k for k, t in zip(ks, t_call) if t < t0]
    ramp_ks = [k for k, t in zip(ks, t_call) if t >= t0]
    errs = [b.calls[k].e0_error for k in ks]
    engaged_before = sum(1 for k in before[-256:] if mon.engaged[k] == 1)
    release = next((k for k in ramp_ks if mon.released[k] == 1), None)
    release_ppm = None if release is None else float(b.lane.ppm_at(release * 4e-9))
    end = ks[-RAMP_HOLD_WORDS:]
    end_codes = unwrap([b.calls[k].codes()[0] for k in end])
    rate = slope(end_codes)
    want = expected_rate(RAMP_TO)
    fs = [mon.freq[k] for k in end]
    f_mean = sum(fs) / len(fs)
    released = sum(1 for k in ramp_ks if mon.released[k] == 1)
    res.check("ramp_locked", waited is not None and status & LOCKED and not irq_status & 0x8
              and all(b.calls[k].state == ST_TRACK for k in ks), status=hex(status), irq_status=hex(irq_status))
    res.check("ramp_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
              and c["bits"] > 0, **c)
    res.check("ramp_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES,
              max_abs_e0_codes=round(max(abs(x) for x in errs), 2))
    res.check("ramp_mode", len(before) >= 256 and engaged_before == 256 and release is not None
              and abs(f_mean + model_loop.F_MAX) <= FREQ_LIMIT_MEAN_TOL, engaged_in_last_256_before=engaged_before,
              released_at_ppm=None if release_ppm is None else round(release_ppm, 1), released_words=released,
              freq_mean_end=round(f_mean, 1), words_before_ramp=len(before))
    res.check("ramp_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, rate_codes_per_word=round(rate, 4),
              expected=round(want, 4))
    if release_ppm is not None:
        res.figure("holdoff_ramp_release_ppm", release_ppm)
    res.figure("holdoff_ramp_freq_mean_end", f_mean)
    controls_check(res, b)


def sj_case(label):
    async def case(dut):
        res = Results(f"holdoff_sj_{label}")
        sj = SJ_CASES[label]
        b, mon = await start(dut, ppm=1000.0, seed=241 + list(SJ_CASES).index(label), sj=sj)
        await b.write(LOOP_CFG, HOLDOFF)
        waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
        await b.words(SJ_SETTLE_WORDS)
        await b.write(IRQ_STATUS, 0xF)
        await b.write(CTRL, LOOP_EN | CNT_CLEAR)
        k0 = len(b.calls)
        await b.words(SJ_WINDOW_WORDS)
        await b.write(CTRL, LOOP_EN | CNT_FREEZE)
        k1 = len(b.calls)
        c = await counts(b)
        status = await b.read(STATUS)
        irq_status = await b.read(IRQ_STATUS)
        ks = a_edges(b, k0, k1)
        errs = [b.calls[k].e0_error for k in ks]
        released = sum(1 for k in ks if mon.released[k] == 1)
        jitter = dict(amplitude_ui_pp=sj[0], freq_hz=sj[1], phase_rad=sj[2])
        res.check(f"sj_{label}_locked", waited is not None and status & LOCKED and not irq_status & 0x8
                  and all(b.calls[k].state == ST_TRACK for k in ks), status=hex(status), irq_status=hex(irq_status),
                  **jitter)
        res.check(f"sj_{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
                  and c["bits"] > 0, **c)
        s, code = start_edge(b)
        if s is None:
            res.check(f"sj_{label}_codes_equal", False, reason="no load of the start code after reset")
        else:
            r = model_replay(b, mon, s, code)
            res.check(f"sj_{label}_codes_equal", misses(r) == 0 and r["words"] >= SJ_SETTLE_WORDS + SJ_WINDOW_WORDS
                      and r["mode_words"] >= SJ_SETTLE_WORDS + SJ_WINDOW_WORDS, **codes_state_figures(r))
        res.figure(f"holdoff_sj_released_words_{label}", released)
        res.figure(f"holdoff_sj_phase_max_{label}", max(abs(x) for x in errs))
        controls_check(res, b)
    case.__name__ = case.__qualname__ = f"holdoff_sj_{label}"
    return cocotb.test()(case)


holdoff_sj_0p5mhz = sj_case("0p5mhz")
holdoff_sj_10mhz = sj_case("10mhz")
