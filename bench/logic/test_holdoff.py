"""giquart's logic bench, the tracking mode (LOOP_CFG.HOLDOFF; rtl/loop_holdoff.sv, model.loop's holdoff):
cocotb on Icarus around the lane model, as bench/logic/test_logic.py, one case a cocotb test, each recording
the named checks of bench/logic/checks.py (CASES, the holdoff_* entries).

- holdoff_trajectory (+1000 ppm from reset): LOOP_CFG reads 0 at reset; the specification's loop until lock
  and 320 words more, then HOLDOFF = 1 for 1,400 words. The RTL's code word by word equals model.loop.Loop at
  the stated latency fed the same words, the model switching to holdoff on the word where the RTL's register
  did and given the RTL's sequencer state (TRACK or not) for each word; the model's own verdict on the gate
  (engaged or not) equals the RTL's at every word; the hold-off was off before TRACK and for the first 256
  words of tracking, and engaged in most words after; a model without the mode does not match; LOOP_CFG's
  ENGAGED and NET read what the model holds.
- holdoff_track_p1000 .. holdoff_track_m3000: HOLDOFF written right after reset, so the firmware's order
  (lock, then the mode) holds; after lock and 512 words more, 2,048 words: LOCKED all along, the code's mean
  rate within 5 % of the data's, no checker error or sync loss, |E0| at most 7 codes; the gate engaged in
  every word of the window at +-1000 ppm (where the code's dither, less its line, is at most 4.5 codes
  peak to peak against about 7 with the specification's loop) and in none at +-2000 and +-3000 ppm (above
  the gate's 1,099 ppm, so the loop slews as specified).
- holdoff_ramp: the transmitter at +1000 ppm, HOLDOFF on, the gate engaged; then a ramp to +2500 ppm over
  2,048 words (0.73 ppm a word) and 1,024 words at +2500: LOCKED all along, no checker error or sync loss,
  |E0| at most 7 codes, the gate released during the ramp and off at its end, the code's rate over the last
  512 words within 5 % of the data's at +2500 ppm.
Every case also checks that the controls the logic presented were those the harness gave the model.
"""
import json
import re
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import loop as model_loop, params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.loop import Loop  # noqa: E402

from harness import (  # noqa: E402
    BIT_COUNT, CHK_STATUS, CNT_CLEAR, CNT_FREEZE, CTRL, ERR_COUNT, IRQ_STATUS, LOCKED, LOOP_EN, ST_TRACK, STATUS,
    WORD_COUNT, Bench, Results)
from words import expected_rate, pair_words, signed, slope, unwrap  # noqa: E402
import order  # noqa: E402

LOOP_CFG = 0x4C
HOLDOFF, ENGAGED = 1 << 0, 1 << 8
PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
PARAMS = model_params.load(PARAMS_PATH)
MAX_LOCK_WORDS = 1000
TRACK_WORDS = 2048
SETTLE_WORDS = 512          # after lock, before the window: the gate's 256 words of tracking, and more
RATE_TOLERANCE = 0.05
PHASE_MAX_CODES = 7.0
DITHER_MAX_CODES = 4.5      # the mode at +-1000 ppm: peak to peak of the code less its line
TRACK_PPMS = {"p1000": 1000.0, "m1000": -1000.0, "p2000": 2000.0, "m2000": -2000.0, "p3000": 3000.0,
              "m3000": -3000.0}
RAMP_FROM, RAMP_TO, RAMP_WORDS, RAMP_HOLD_WORDS = 1000.0, 2500.0, 2048, 1024


def stated_latency():
    found = re.findall(r"latency_words = ([0-9]+)", (ROOT / "rtl" / "giquart_logic.sv").read_text())
    if len(found) != 1:
        raise ValueError(f"rtl/giquart_logic.sv states 'latency_words = N' {len(found)} times, not once")
    return int(found[0])


RTL_LATENCY_WORDS = stated_latency()


def value(sig):
    """A signal's value as an integer, -1 where it holds X or Z (in reset)."""
    try:
        return int(sig.value)
    except ValueError:
        return -1


class Monitor:
    """The tracking mode's register and verdict at every clk250 edge, in the Bench's call order: the lane
    model's cycle() is wrapped, so entry k is read at the falling edge before edge k, as the Bench's call k."""

    def __init__(self, dut, bench):
        self.enable, self.engaged = [], []
        inner = bench.lane.cycle

        def cycle(*controls):
            self.enable.append(value(dut.u_hold.enable))
            self.engaged.append(value(dut.u_hold.engaged))
            return inner(*controls)

        bench.lane.cycle = cycle


async def start(dut, ppm, seed, ramp=None):
    lane = LaneModel(PARAMS, ppm=ppm, seed=seed, noise=True, ramp=ramp)
    b = Bench(dut, lane)
    mon = Monitor(dut, b)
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


def replay(bench, mon, s, latency, follow=True):
    """model.loop.Loop(latency) fed the words whose steps the RTL takes after the load (and its ramp) whose last
    edge is A edge s, word j's step being taken on A edge t_j = s + 2 j + 2 (the first word is that of calls
    s - 2L, s - 2L + 1), with the RTL's HOLDOFF register (follow; else the model stays the specification's
    loop) and sequencer state there; its code after word j against the code after A edge s - 2L + 2 j + 2,
    read at the B call after it, where every step is complete (the cells move on the B edge at an octant
    boundary; test_logic's trajectory convention). Returns (code misses, words, first miss, engaged misses,
    the Loop, engaged flags by word)."""
    first = s - 2 * latency
    words = pair_words([(c.kind == "A", c.d8, c.e8) for c in bench.calls[first:]])
    lp = Loop(latency, code=bench.calls[s].codes()[0])
    lp.prev_d15 = (bench.calls[first - 1].d8 >> 7) & 1
    misses = n = eng_misses = 0
    first_miss = None
    flags = []
    for j, (_, dw, ew) in enumerate(words):
        k = first + 2 * j + 2
        t = s + 2 * j + 2
        if t >= len(bench.calls) or k + 1 >= len(bench.calls):
            break
        lp.holdoff = follow and mon.enable[t] == 1
        lp.word(dw, ew, tracking=bench.calls[t].state == ST_TRACK)
        on = bool(lp.trajectory[-1][4])
        flags.append((on, bench.calls[t].state == ST_TRACK, mon.enable[t] == 1))
        eng_misses += on != (mon.engaged[t] == 1)
        n += 1
        if lp.code != bench.calls[k + 1].codes()[0]:
            misses += 1
            first_miss = j if first_miss is None else first_miss
    return misses, n, first_miss, eng_misses, lp, flags


@cocotb.test()
async def holdoff_trajectory(dut):
    """The RTL against model.loop.Loop in both modes, word by word, and the gate's engagement."""
    res = Results("holdoff_trajectory")
    b, mon = await start(dut, ppm=1000.0, seed=171)
    cfg_reset = await b.read(LOOP_CFG)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(320)
    await b.write(LOOP_CFG, 0xFFFFFFFF)           # only bit 0 is writable
    await b.words(1400)
    cfg_end = await b.read(LOOP_CFG)
    load = b.start_call(0)
    s = None if load is None else last_busy(b, load)
    res.check("holdoff_reset_off", cfg_reset == 0 and waited is not None, loop_cfg=hex(cfg_reset))
    if s is None:
        for name in ("holdoff_codes_equal", "holdoff_engaged_equal", "holdoff_gate_timing",
                     "holdoff_spec_differs", "holdoff_register_reads"):
            res.check(name, False, reason="no load of the start code after reset")
        controls_check(res, b)
        return
    misses, n, first_miss, eng_misses, lp, flags = replay(b, mon, s, RTL_LATENCY_WORDS)
    spec_words = sum(1 for on, _, en in flags if not en)
    mode_words = sum(1 for _, _, en in flags if en)
    engaged_words = sum(1 for on, _, _ in flags if on)
    res.check("holdoff_codes_equal", misses == 0 and n >= 1800 and spec_words >= 400 and mode_words >= 1300
              and lp.blocked > 100, words=n, misses=misses, first_miss=first_miss, spec_words=spec_words,
              mode_words=mode_words, blocked_steps=lp.blocked, latency_words=RTL_LATENCY_WORDS)
    res.check("holdoff_engaged_equal", eng_misses == 0 and engaged_words > 0, engaged_misses=eng_misses,
              engaged_words=engaged_words)
    # off before TRACK; off for the first 256 words of tracking; engaged in most words of the mode after
    first_track = next((j for j, (_, tr, _) in enumerate(flags) if tr), None)
    first_on = next((j for j, (on, _, _) in enumerate(flags) if on), None)
    first_mode = next((j for j, (_, _, en) in enumerate(flags) if en), None)
    off_before = first_track is not None and not any(on for on, tr, _ in flags[:first_track])
    late_enough = (first_on is not None and first_track is not None
                   and first_on >= first_track + model_loop.GATE_WORDS and first_on >= first_mode)
    tail = flags[first_mode + 64:] if first_mode is not None else []
    res.check("holdoff_gate_timing", off_before and late_enough and tail and all(on for on, _, _ in tail),
              first_track_word=first_track, first_mode_word=first_mode, first_engaged_word=first_on,
              engaged_after_64=sum(1 for on, _, _ in tail), of=len(tail))
    other = replay(b, mon, s, RTL_LATENCY_WORDS, follow=False)[0]
    res.check("holdoff_spec_differs", other > 0, misses_without_the_mode=other)
    net = signed((cfg_end >> 16) & 0xFFFF, 16)
    res.check("holdoff_register_reads", cfg_end & 0xFF == HOLDOFF and bool(cfg_end & ENGAGED)
              and (cfg_end >> 9) & 0x7F == 0 and net == lp.gate_net and abs(net) <= model_loop.GATE_LIMIT,
              loop_cfg=hex(cfg_end), net=net, model_net=lp.gate_net, model_gate_ok=lp.gate_ok)
    controls_check(res, b)


def dither_pp(codes):
    n = len(codes)
    a = slope(codes)
    mean_x, mean_y = (n - 1) / 2.0, sum(codes) / n
    res = [c - (mean_y + a * (i - mean_x)) for i, c in enumerate(codes)]
    return max(res) - min(res)


async def holdoff_tracking(dut, label, ppm, seed):
    res = Results(f"holdoff_track_{label}")
    b, mon = await start(dut, ppm=ppm, seed=seed)
    await b.write(LOOP_CFG, HOLDOFF)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(SETTLE_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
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
    res.check(f"{label}_locked", waited is not None and status & LOCKED and not irq_status & 0x8,
              status=hex(status), irq_status=hex(irq_status))
    res.check(f"{label}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm,
              rate_codes_per_word=round(rate, 4), expected=round(want, 4), words=len(codes))
    res.check(f"{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
              and c["bits"] > 0, **c)
    res.check(f"{label}_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES,
              max_abs_e0_codes=round(max(abs(x) for x in errs), 2), mean_e0_codes=round(sum(errs) / len(errs), 2))
    pp = dither_pp(codes)
    if abs(ppm) < 1100:
        res.check(f"{label}_gate", engaged == len(ks) and pp <= DITHER_MAX_CODES, engaged_words=engaged,
                  words=len(ks), dither_pp_codes=round(pp, 2), limit=DITHER_MAX_CODES)
    else:
        res.check(f"{label}_gate", engaged == 0, engaged_words=engaged, words=len(ks), dither_pp_codes=round(pp, 2))
    res.figure(f"holdoff_rate_{label}", rate)
    res.figure(f"holdoff_dither_pp_{label}", pp)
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
    """+1000 ppm with the gate engaged, then a ramp to +2500 ppm over 2,048 words and 1,024 words there."""
    res = Results("holdoff_ramp")
    # the ramp's bits: it starts 1,400 words after the run's start (lock, the gate's 256 words and more)
    start_bit = 16 * 1400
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
    release = next((k for k in ramp_ks if mon.engaged[k] != 1), None)
    release_ppm = None if release is None else b.lane.ppm_at(release * 4e-9)
    end_codes = unwrap([b.calls[k].codes()[0] for k in ks[-512:]])
    rate = slope(end_codes)
    want = expected_rate(RAMP_TO)
    res.check("ramp_locked", waited is not None and status & LOCKED and not irq_status & 0x8,
              status=hex(status), irq_status=hex(irq_status))
    res.check("ramp_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
              and c["bits"] > 0, **c)
    res.check("ramp_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES,
              max_abs_e0_codes=round(max(abs(x) for x in errs), 2))
    res.check("ramp_gate", len(before) >= 256 and engaged_before == 256 and release is not None
              and all(mon.engaged[k] != 1 for k in ks[-512:]), engaged_in_last_256_before=engaged_before,
              released_at_ppm=None if release_ppm is None else round(release_ppm, 1),
              words_before_ramp=len(before))
    res.check("ramp_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, rate_codes_per_word=round(rate, 4),
              expected=round(want, 4))
    if release_ppm is not None:
        res.figure("holdoff_ramp_release_ppm", release_ppm)
    controls_check(res, b)
