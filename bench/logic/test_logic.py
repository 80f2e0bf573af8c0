"""giquart's logic bench: cocotb on Icarus, giquart_logic's loops closed around the lane model.

Each cocotb test is one case; each records named checks (bench/logic/checks.py lists them) through
harness.Results. The lane model is model.lane.LaneModel with the typical corner's parameters of
tests/cases/model_params_tt.json; the reference loop is model.loop.Loop. If either is missing, importing this
module fails, every case fails, and so does the bench. Bounded by counts of words; every seed is fixed.
"""
import json
import os
import re
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import codemap, params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402
from model.loop import Loop  # noqa: E402

from harness import (  # noqa: E402
    BIT_COUNT, CHK_STATUS, CHK_SYNC, CNT_CLEAR, CNT_FREEZE, CODE, CTRL, ERR_COUNT, ID, IRQ_ENABLE, IRQ_STATUS,
    LOCK_CFG, LOCK_ERR, LOCK_TIME, LOCK_TIMEOUT, LOCKED, LOOP_EN, OFFSET, ROT_CODES, SEQ_START, ST_ERROR,
    ST_TRACK, START_CODE, STATUS, STEPS, STUCK_ERR, STUCK_TIMEOUT, VOTES, WORD_COUNT, Bench, Results,
    STATS_OFF, CHK_OFF, DataMonitor)
import dataport  # noqa: E402
from words import expected_rate, pair_words, signed, slope, unwrap  # noqa: E402
from checks import CROSSING, CROSSING_CHECK, CROSSING_OFFSETS, OFFSET_MAX, OFFSET_MIN  # noqa: E402
import order  # noqa: E402

PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
PARAMS = model_params.load(PARAMS_PATH)
PARAMS_GENERATED = json.loads(PARAMS_PATH.read_text())["generated"]

def stated_latency():
    """The loop latency that rtl/giquart_logic.sv states once as 'latency_words = N' (the model bench reads the
    same statement); the trajectory case checks the RTL against it."""
    found = re.findall(r"latency_words = ([0-9]+)", (ROOT / "rtl" / "giquart_logic.sv").read_text())
    if len(found) != 1:
        raise ValueError(f"rtl/giquart_logic.sv states 'latency_words = N' {len(found)} times, not once")
    return int(found[0])


RTL_LATENCY_WORDS = stated_latency()   # model.loop.Loop's latency_words for giquart_logic
MAX_LOCK_WORDS = 1000      # a start must lock within this many words (8 us) in this bench
TRACK_WORDS = 2048         # words of each tracking window
RATE_TOLERANCE = 0.05      # tracking: the code's mean rate within 5 % of the data's
CENTRED_MEAN_CODES = 2.0   # after lock: mean |E0 phase error| over 64 words, codes (31.25 ps); and its largest
                           # no larger than in the loop's steady state, words 192..447 after lock
CENTRED_FLOAT_CODES = 1e-6  # ... to within this: at 0 ppm E0's error at a code is one number (the model's, no
                           # noise, jitter or droop), which the lane model's frame, some 3e-5 s from its start,
                           # gives to about 1e-10 codes (on the rotator of the clean-clone CI run of d3cb5f4,
                           # code 20 gave |E0| 2.988748938119 in the first 64 words after lock from code 16 and
                           # 2.988748938112 in the steady words); a lock called while slewing is codes off
PHASE_MAX_CODES = 7.0      # tracking: the largest |E0 phase error| in the window (codes; the model's noise-free,
                           # droop-free reference), below half a UI less a code: the data samplers, 8 codes
                           # after E0, never come within a code of a crossing
STUCK_TIMEOUT_WORDS = 512  # the reset value of STUCK_TIMEOUT
# the offset case: 0, half the range's top, its top, half its bottom, its bottom, the crossing (-8 or +8)
# where the range reaches it and is not an end, and 0 again (the range: checks.offset_range, from rtl/)
OFFSETS = tuple([0, OFFSET_MAX // 2, OFFSET_MAX, -(-OFFSET_MIN // 2), OFFSET_MIN]
                + ([CROSSING] if CROSSING not in (None, OFFSET_MIN, OFFSET_MAX) else []) + [0])
FORCE_OFFSET = max(OFFSET_MIN, -3)   # the offset of the registers case's forced-code check
OFFSET_SETTLE_WORDS = 64   # words after an offset write before its counts start: the votes use the data
                           # samples, so with the data samplers on or past the crossings the loop wanders; back
                           # at 0 it re-centres at a code a word (half a period in 32 words) and the checker
                           # re-syncs
PLANTED = 24


def e0_error_codes(bench, k):
    """E0's distance from the data crossings (codes; + late) at A-edge call k, from the model (no noise or
    jitter), as the harness took it during the run."""
    e0 = bench.calls[k].e0_error
    if e0 is None:
        raise ValueError(f"call {k} is not an A edge out of reset")
    return e0


def e0_codes(bench, first, last):
    """ROT0's codes at the A edges of calls first..last-1 (one a word)."""
    return [bench.calls[k].codes()[0] for k in range(first, last) if bench.calls[k].kind == "A"]


def first_state(bench, since, state):
    for k in bench.a_calls(since):
        if bench.calls[k].state == state:
            return k
    return None


async def counts(bench):
    """Checker and loop counts, read after CNT_FREEZE."""
    chk = await bench.read(CHK_STATUS)
    return dict(err=await bench.read(ERR_COUNT), bits=await bench.read(BIT_COUNT),
                words=await bench.read(WORD_COUNT), sync=chk & 1, lost=(chk >> 1) & 1, losses=chk >> 16)


def controls_check(res, bench):
    res.check("controls_as_given", bench.prediction_misses == 0 and len(bench.calls) > 0,
              misses=bench.prediction_misses, calls=len(bench.calls))
    # the order of change at every edge of the case (bench/logic/order.py): valid words, selectors on A edges
    # and cells on B edges only, a selector only while its pair has no cell, one code a word, boundaries in order
    order.order_check(res, bench.calls)


RAMP_WORDS = 33            # a load's ramp: at most 32 codes, one a word (rtl/code_counter.sv), and a word more


def arrival(bench, s, target, rotator=0):
    """The first B call after A edge s where the rotator's phase is the target code (a load's ramp arrives on a
    B edge, where the cells move), within RAMP_WORDS words; None if it does not arrive."""
    for k in range(s + 1, min(len(bench.calls), s + 2 * RAMP_WORDS + 2)):
        if bench.calls[k].kind == "B" and bench.calls[k].codes()[rotator] == target:
            return k
    return None


def last_busy(bench, s):
    """The last A edge at or after A edge s on which code_counter was busy (the load, then its ramp), before the
    first free one; None if the record ends busy."""
    last = None
    for k in bench.a_calls(s):
        if bench.calls[k].busy != 1:
            return last
        last = k
    return None


async def start_lane(dut, ppm=0.0, seed=1, pattern="prbs7", data=False):
    lane = LaneModel(PARAMS, ppm=ppm, seed=seed, pattern=pattern, noise=True)
    bench = Bench(dut, lane)
    if data:
        bench.data = DataMonitor(dut, bench)   # the data output once a word (harness.DataMonitor)
    await bench.reset()
    return bench


@cocotb.test()
async def registers(dut):
    res = Results("registers")
    b = await start_lane(dut, seed=3)
    reset_codes = [c.codes() for c in b.calls if c.kind != "A"][:4]
    res.check("reset_codes", len(reset_codes) == 4 and all(c == [0, 8, 16, 24] for c in reset_codes),
              codes=reset_codes[:1])
    ident = await b.read(ID)
    res.check("id", ident == 0x47510100, id=hex(ident))

    resets = {CTRL: 1, IRQ_ENABLE: 0xF, START_CODE: 0, OFFSET: 0, STUCK_TIMEOUT: 512, LOCK_TIMEOUT: 4096,
              LOCK_CFG: 0x00020440}
    got = {hex(a): await b.read(a) for a in resets}
    res.check("reset_values", all(got[hex(a)] == v for a, v in resets.items()), read={k: hex(v) for k, v in got.items()})

    patterns = {CTRL: [(0x0, 0x0), (0x3, 0x3), (0x2, 0x2), (0x1, 0x1)],
                IRQ_ENABLE: [(0x5, 0x5), (0xA, 0xA), (0xFFFFFFFF, 0xF), (0xF, 0xF)],
                START_CODE: [(0x2A, 0x2A), (0x15, 0x15), (0xFFFFFFFF, 63), (0, 0)],
                STUCK_TIMEOUT: [(0xA5A5, 0xA5A5), (0xFFFF5A5A, 0x5A5A), (512, 512)],
                LOCK_TIMEOUT: [(0x1234, 0x1234), (0xFFFFEDCB, 0xEDCB), (4096, 4096)],
                LOCK_CFG: [(0xFFFFFFFF, 0x000FFFFF), (0x00030510, 0x00030510), (0x00020440, 0x00020440)]}
    bad = []
    for addr, pats in patterns.items():
        for w, want in pats:
            await b.write(addr, w)
            r = await b.read(addr)
            if r != want:
                bad.append((hex(addr), hex(w), hex(r), hex(want)))
    res.check("readback", not bad, mismatches=bad)

    # the clamp at both ends of OFFSET_MIN..OFFSET_MAX: each end, one inside, one and more beyond, the 8-bit
    # extremes, and bits above 7:0 ignored (0x1F3 is -13, 0x104 is +4, 0x17F is +127, 0x180 is -128)
    lo, hi = OFFSET_MIN, OFFSET_MAX
    clamp = [(0, 0), (hi, hi), (hi - 1, hi - 1), (hi + 1, hi), (hi + 9, hi), (127, hi),
             (lo, lo), (lo + 1, lo + 1), (lo - 1, lo), (lo - 9, lo), (-128, lo),
             (0x1F3, min(max(-13, lo), hi)), (0x104, min(max(4, lo), hi)), (0x17F, hi), (0x180, lo),
             (-1, max(-1, lo)), (1, min(1, hi)), (0, 0)]
    bad = []
    for w, want in clamp:
        await b.write(OFFSET, w)
        r = signed(await b.read(OFFSET), 32)
        if r != want:
            bad.append((w, r, want))
    res.check("offset_clamp", not bad and lo < 0 < hi, mismatches=bad, range=[lo, hi], writes=len(clamp))

    await b.write(CTRL, CNT_FREEZE)            # loop off, counts frozen: the read-only values hold still
    await b.words(4)
    ro = [ID, STATUS, ROT_CODES, LOCK_TIME, CHK_STATUS, ERR_COUNT, BIT_COUNT, VOTES, STEPS, WORD_COUNT]
    before = [await b.read(a) for a in ro]
    for a in ro:
        await b.write(a, 0xFFFFFFFF)
    after = [await b.read(a) for a in ro]
    res.check("read_only", before == after,
              changed=[hex(a) for a, x, y in zip(ro, before, after) if x != y])

    await b.write(CTRL, SEQ_START | CNT_CLEAR | CNT_FREEZE)
    ctrl = await b.read(CTRL)
    res.check("pulses_read_zero", ctrl == CNT_FREEZE, ctrl=hex(ctrl))

    await b.write(CTRL, 0)                     # loop off
    await b.write(CODE, 37)
    await b.words(RAMP_WORDS + 3)              # the forced code ramps one code a word (at most 32)
    mark = len(b.calls)
    code = await b.read(CODE)
    rc = await b.read(ROT_CODES)
    await b.write(OFFSET, FORCE_OFFSET)
    await b.words(-FORCE_OFFSET + 3)           # the offset ramps one code a word too
    rc_off = await b.read(ROT_CODES)
    given = b.calls[-1].codes()
    fields = lambda v: [(v >> s) & 63 for s in (0, 8, 16, 24)]  # noqa: E731
    after_force = [c.codes() for c in b.calls[mark - 8: mark]]
    with_offset = [37, (45 + FORCE_OFFSET) % 64, 53, (61 + FORCE_OFFSET) % 64]
    ok = (code == 37 and fields(rc) == [37, 45, 53, 61] and fields(rc_off) == with_offset
          and given == with_offset and all(c == [37, 45, 53, 61] for c in after_force))
    res.check("code_force", ok, code=code, rot_codes=fields(rc), offset=FORCE_OFFSET, with_offset=fields(rc_off),
              given=given)
    await b.write(OFFSET, 0)

    unm = [await b.read(a) for a in (0x54, 0x80, 0xFC)]
    alias = await b.read(0x01)
    res.check("unmapped_zero", unm == [0, 0, 0] and alias == 0x47510100, unmapped=unm, addr_0x01=hex(alias))

    await b.write(IRQ_STATUS, 0xF)
    await b.write(IRQ_ENABLE, 0)
    await b.write(LOCK_TIMEOUT, 5)
    await b.write(CTRL, SEQ_START)
    await b.words(12)
    st_masked = await b.read(IRQ_STATUS)
    irq_masked = int(dut.irq.value)
    await b.write(IRQ_ENABLE, 0x4)
    await b.words(2)
    irq_enabled = int(dut.irq.value)
    await b.write(IRQ_STATUS, 0x4)
    await b.words(2)
    irq_cleared = int(dut.irq.value)
    res.check("irq_enable_masks", st_masked & 0x4 and irq_masked == 0 and irq_enabled == 1 and irq_cleared == 0,
              irq_status=hex(st_masked), masked=irq_masked, enabled=irq_enabled, cleared=irq_cleared)
    controls_check(res, b)


@cocotb.test()
async def lock_start_codes(dut):
    res = Results("lock_start_codes")
    b = await start_lane(dut, ppm=0.0, seed=21)
    ref, _ = b.lane.reference_codes()
    starts = [("c0", 0), ("c16", 16), ("c32", 32), ("c48", 48), ("half_ui", (ref + 8) % 64)]
    for label, c in starts:
        await b.write(START_CODE, c)
        mark = len(b.calls)
        await b.write(CTRL, LOOP_EN | SEQ_START)
        waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
        lock_time = (await b.read(LOCK_TIME)) & 0xFFFF
        s = b.start_call(mark)
        k_lock = None if s is None else first_state(b, s, ST_TRACK)
        started = s is not None and arrival(b, s, c) is not None   # the start code's ramp arrives
        figures = dict(start_code=c, reference_code=ref, lock_time_words=lock_time,
                       lock_time_us=round(lock_time * 8e-3, 3))
        if waited is None or not started or k_lock is None:
            res.check(f"lock_{label}", False, started=started, **figures)
            res.check(f"centred_{label}", False, reason="no lock")
            res.check(f"centred4_{label}", False, reason="no lock")
            continue
        settle = next(((k - s) // 2 for k in b.a_calls(s) if abs(e0_error_codes(b, k)) <= 1.0), None)
        await b.words(454)
        after = [e0_error_codes(b, k) for k in b.a_calls(k_lock)[:448]]
        errs = after[:64]
        mean_abs = sum(abs(x) for x in errs) / len(errs)
        max_abs = max(abs(x) for x in errs)
        steady = max(abs(x) for x in after[192:448])
        res.check(f"lock_{label}", lock_time <= MAX_LOCK_WORDS and (k_lock - s) // 2 in (lock_time, lock_time + 1),
                  words_to_within_1_code=settle, lock_state_word=(k_lock - s) // 2, **figures)
        res.check(f"centred_{label}", len(after) == 448 and mean_abs <= CENTRED_MEAN_CODES
                  and max_abs <= steady + CENTRED_FLOAT_CODES,
                  mean_abs_e0_codes=round(mean_abs, 2), max_abs_e0_codes=round(max_abs, 2),
                  steady_max_abs_e0_codes=round(steady, 2), max_less_steady_codes=float(f"{max_abs - steady:.3g}"),
                  mean_e0_codes=round(sum(errs) / len(errs), 2),
                  code_at_lock=b.calls[k_lock].codes()[0])
        # the check as first written (at most 4 codes after lock; a listed miss on the case file of 2026-12-19)
        res.check(f"centred4_{label}", len(after) == 448 and max_abs <= 4.0, max_abs_e0_codes=round(max_abs, 2))
        res.figure(f"lock_time_words_{label}", lock_time)
    controls_check(res, b)


async def tracking(dut, label, ppm, seed):
    res = Results(f"track_{label}")
    b = await start_lane(dut, ppm=ppm, seed=seed, data=True)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    lock_time = (await b.read(LOCK_TIME)) & 0xFFFF
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    codes = unwrap(e0_codes(b, k0, k1))
    rate = slope(codes)
    want = expected_rate(ppm)
    errs = [e0_error_codes(b, k) for k in b.a_calls(k0) if k < k1]
    res.check(f"{label}_locked", waited is not None and status & LOCKED and not irq_status & 0x8,
              lock_time_words=lock_time, status=hex(status), irq_status=hex(irq_status))
    res.check(f"{label}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm,
              rate_codes_per_word=round(rate, 4), expected=round(want, 4), words=len(codes),
              code_moved=codes[-1] - codes[0])
    res.check(f"{label}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == 16 * c["words"]
              and c["bits"] > 0, **c)
    res.check(f"{label}_phase", max(abs(x) for x in errs) <= PHASE_MAX_CODES,
              max_abs_e0_codes=round(max(abs(x) for x in errs), 2),
              mean_e0_codes=round(sum(errs) / len(errs), 2), samples=len(errs),
              limit=PHASE_MAX_CODES)
    # the data output over the window: every word valid, none flagged, locked, one run of PRBS7 (dataport.py)
    ok, dfig = dataport.window(*b.data.valid(k0, k1), words_seen=len(codes), per_valid=1)
    res.check(f"{label}_data_port", ok, **dfig)
    res.figure(f"track_data_bits_{label}", dfig["bits"])
    res.figure(f"track_rate_{label}", rate)
    write_trace(b, f"track_{label}", ppm, seed, k0, k1)
    controls_check(res, b)
    return b


def write_trace(bench, case, ppm, seed, k0, k1):
    """The run's code trace from reset, one point a word, beside the results (for bench/logic/plot_training.py):
    time (us from the first call), ROT0's code unwrapped, the sequencer's state, and every 4th word the code of
    the data crossing nearest to it (the model's edge_code, moved by whole UIs of 16 codes)."""
    ks = bench.a_calls()
    codes = unwrap([bench.calls[k].codes()[0] for k in ks])
    points = []
    for j, (k, c) in enumerate(zip(ks, codes)):
        ref = None
        if j % 4 == 0:
            e = bench.lane.edge_code(cycle=2 * k + 1)
            ref = e + 16 * round((c - e) / 16)
        points.append([round(k * 4e-3, 4), c, bench.calls[k].state, None if ref is None else round(ref, 3)])
    trace = dict(case=case, ppm=ppm, seed=seed, params=str(PARAMS_PATH.relative_to(ROOT)),
                 params_generated=PARAMS_GENERATED, window_us=[round(k0 * 4e-3, 4), round(k1 * 4e-3, 4)],
                 columns=["t_us", "code", "state", "crossing_code"], points=points)
    out = Path(os.environ["LOGIC_RESULTS"]).parent / f"trace_{case}.json"
    out.write_text(json.dumps(trace) + "\n")


@cocotb.test()
async def track_p1000(dut):
    await tracking(dut, "p1000", 1000.0, 31)


@cocotb.test()
async def track_m1000(dut):
    await tracking(dut, "m1000", -1000.0, 32)


@cocotb.test()
async def track_p3500(dut):
    await tracking(dut, "p3500", 3500.0, 33)


@cocotb.test()
async def track_m3500(dut):
    await tracking(dut, "m3500", -3500.0, 34)


async def beyond(dut, label, ppm, seed):
    """Beyond the slew limit (one code a word, 3906 ppm) the loop cannot follow: the code falls behind the
    data (its rate stays below 90 % of theirs) and the checker sees errors or loses sync."""
    res = Results(f"beyond_{label}")
    b = await start_lane(dut, ppm=ppm, seed=seed)
    await b.words(512)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(TRACK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    c = await counts(b)
    status = await b.read(STATUS)
    codes = unwrap(e0_codes(b, k0, k1))
    rate = slope(codes)
    want = expected_rate(ppm)
    res.check(f"{label}_rate_short", abs(rate) <= 0.9 * abs(want), ppm=ppm, rate_codes_per_word=round(rate, 4),
              data_rate=round(want, 4))
    res.check(f"{label}_errors_seen", c["err"] > 0 or c["losses"] > 0 or c["bits"] < 16 * c["words"],
              status=hex(status), **c)
    controls_check(res, b)


@cocotb.test()
async def beyond_p5000(dut):
    await beyond(dut, "p5000", 5000.0, 41)


@cocotb.test()
async def beyond_m5000(dut):
    await beyond(dut, "m5000", -5000.0, 42)


@cocotb.test()
async def offset(dut):
    res = Results("offset")
    b = await start_lane(dut, ppm=1000.0, seed=51, data=True)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    rows, bad_rel, bad_reg, windows = [], [], [], []
    for o in OFFSETS:
        await b.write(OFFSET, o)
        await b.words(OFFSET_SETTLE_WORDS)
        rc = await b.read(ROT_CODES)
        f = [(rc >> s) & 63 for s in (0, 8, 16, 24)]
        if [(f[1] - f[0]) % 64, (f[2] - f[0]) % 64, (f[3] - f[0]) % 64] != [(8 + o) % 64, 16, (24 + o) % 64]:
            bad_reg.append((o, f))
        await b.write(CTRL, LOOP_EN | CNT_CLEAR)
        k0 = len(b.calls)
        await b.words(256)
        await b.write(CTRL, LOOP_EN | CNT_FREEZE)
        k1 = len(b.calls)
        windows.append((o, k0, k1))
        c = await counts(b)
        await b.write(CTRL, LOOP_EN)
        for k in range(k0, k1):
            if b.calls[k].kind != "B":     # between an A edge and its B edge, a rotator crossing an octant
                continue                   # boundary down still reads the code above (rtl/rot_ctrl.sv)
            cs = b.calls[k].codes()
            rel = [(cs[1] - cs[0]) % 64, (cs[2] - cs[0]) % 64, (cs[3] - cs[0]) % 64]
            if rel != [(8 + o) % 64, 16, (24 + o) % 64]:
                bad_rel.append((o, k, cs))
                break
        rows.append(dict(offset=o, **c))
    res.check("offset_moves_data_rotators", waited is not None and not bad_rel, misses=bad_rel[:3])
    res.check("offset_register_codes", not bad_reg, misses=bad_reg)
    clean = lambda r: r["err"] == 0 and r["losses"] == 0 and r["bits"] == 16 * r["words"]  # noqa: E731
    res.check("offset_centre_clean", clean(rows[0]), **rows[0])
    every = [(r["offset"], r["err"], r["losses"], r["bits"]) for r in rows]
    if CROSSING is not None:
        # the data samplers on the crossings (half a UI from the eye's centre): the checker must see it
        on_crossing = rows[OFFSETS.index(CROSSING)]
        res.check(CROSSING_CHECK, on_crossing["err"] > 0 or on_crossing["losses"] > 0, **on_crossing,
                  all_offsets=every)
    else:
        # the range stops short of the crossings: writes of -8 and +8 while tracking are held at its ends,
        # in the register and in the data rotators' codes given to the lane
        held = []
        for o in CROSSING_OFFSETS:
            await b.write(OFFSET, o)
            await b.words(RAMP_WORDS + 8)      # the offset ramps one code a word
            reg = signed(await b.read(OFFSET), 32)
            cs = b.calls[-1].codes()
            end = OFFSET_MIN if o < 0 else OFFSET_MAX
            held.append(dict(write=o, read=reg, end=end,
                             rel=[(cs[1] - cs[0]) % 64, (cs[3] - cs[0]) % 64]))
        await b.write(OFFSET, 0)
        res.check(CROSSING_CHECK, all(h["read"] == h["end"] and h["rel"] == [(8 + h["end"]) % 64,
                                                                             (24 + h["end"]) % 64] for h in held),
                  held=held, all_offsets=every)
    res.check("offset_recovers", clean(rows[-1]), **rows[-1])
    offset_data(res, b, windows)
    controls_check(res, b)


def offset_data(res, b, windows):
    """The data output in the offset case's windows at offset 0 (the first and the return): every word valid,
    none flagged, one run of PRBS7 (offset_data_port; the return's window may hold words of a relock, so
    data_locked is not judged there). The other offsets' windows are printed, not judged: past a few codes
    the QR votes' data samples leave their bits' centres and the loop wanders (the checker's errors above)."""
    rows, ok_all = [], True
    for j, (o, k0, k1) in enumerate(windows):
        words, flags, locked = b.data.valid(k0, k1)
        ok, fig = dataport.window(words, flags, locked if j == 0 else [1] * len(locked),
                                  words_seen=(k1 - k0) // 2, per_valid=1)
        rows.append(dict(offset=o, ok=ok, **fig))
        if o == 0:
            ok_all = ok_all and ok
    res.check("offset_data_port", ok_all and sum(1 for r in rows if r["offset"] == 0) == 2, windows=rows)


# The data output across an offset sweep inside the eye (case offset_sweep): offsets that keep the data samples
# within a quarter UI of their bits' centres, each held SWEEP_HOLD_WORDS words, in the specification's loop and
# then in the tracking mode
SWEEP_OFFSETS = (0, 3, -3, 0)
SWEEP_HOLD_WORDS = 64
SWEEP_SETTLE_WORDS = 64        # after lock, before the sweep
SWEEP_TRACK_SETTLE_WORDS = 320  # after HOLDOFF's write: the frequency path learns the offset (as the activity
                                # case's 512 words, less: the mode released in its first 245 words at most)


async def sweep(b):
    """One sweep: (first call, end call, [(call of the write, offset, words of its ramp)])."""
    k0 = len(b.calls)
    writes, prev = [], 0
    for o in SWEEP_OFFSETS:
        writes.append((len(b.calls), o, abs(o - prev)))
        await b.write(OFFSET, o)
        await b.words(SWEEP_HOLD_WORDS)
        prev = o
    return k0, len(b.calls), writes


def sweep_check(res, b, name, k0, k1, writes):
    """The sweep's valid words, from its first write to its end: every word valid and locked, one run of PRBS7
    (none lost, repeated or wrong, ramps included: none crosses half a UI, dataport.expected_shift 0), and each
    ramp flagged (a flagged word within its words and 8 after)."""
    words, flags, locked = b.data.valid(k0, k1)
    ok, fig = dataport.window(words, [0] * len(flags), locked, words_seen=(k1 - k0) // 2, per_valid=1)
    crossing = [dataport.expected_shift(a[1], c[1], 16) for a, c in zip(writes, writes[1:])]
    ramps = []
    for k, o, n in writes:
        if n == 0:
            continue
        _, f, _ = b.data.valid(k, k + 2 * (n + 8))
        ramps.append(dict(offset=o, flagged=sum(f)))
    res.check(name, ok and not any(crossing) and ramps and all(r["flagged"] > 0 for r in ramps),
              offsets=list(SWEEP_OFFSETS), flagged_words=sum(flags), ramps=ramps, **fig)
    return fig


@cocotb.test()
async def offset_sweep(dut):
    """The data output across an offset sweep (QR, +1000 ppm): OFFSET 0 -> +3 -> -3 -> 0 while the lane
    tracks, in the specification's loop (LOOP_CFG.HOLDOFF 0) and then in the tracking mode: the port's bits
    from the first write to the end of each sweep one run of PRBS7 (sweep_spec_data, sweep_track_data)."""
    res = Results("offset_sweep")
    b = await start_lane(dut, ppm=1000.0, seed=53, data=True)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(SWEEP_SETTLE_WORDS)
    k0, k1, writes = await sweep(b)
    fig = sweep_check(res, b, "sweep_spec_data", k0, k1, writes)
    res.figure("sweep_data_bits_spec", fig["bits"])
    await b.write(0x4C, 1)                  # LOOP_CFG.HOLDOFF: the tracking mode
    await b.words(SWEEP_TRACK_SETTLE_WORDS)
    k0, k1, writes = await sweep(b)
    fig = sweep_check(res, b, "sweep_track_data", k0, k1, writes)
    res.figure("sweep_data_bits_track", fig["bits"])
    res.check("sweep_locked", waited is not None and all(b.calls[k].state == ST_TRACK for k in b.a_calls(k0)
                                                          if k < k1), lock_wait_words=waited)
    controls_check(res, b)


@cocotb.test()
async def planted_errors(dut):
    res = Results("planted_errors")
    b = await start_lane(dut, ppm=0.0, seed=61)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    await b.words(128)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    base = await counts(b)
    res.check("planted_baseline_clean", waited is not None and base["err"] == 0 and base["bits"] > 0, **base)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    first = len(b.calls) + 8
    planted = []
    for j in range(PLANTED):
        k = first + 8 * j + (j % 2)            # every fourth word, in its older or newer transfer
        b.plant(k, d_mask=1 << (j % 8))
        planted.append(k)
    await b.words(4 * PLANTED + 16)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    c = await counts(b)
    hit = sum(1 for k in planted if k < len(b.calls))
    res.check("planted_count_exact", c["err"] == PLANTED and hit == PLANTED, planted=PLANTED, counted=c["err"],
              bits=c["bits"])
    res.check("planted_sync_kept", c["losses"] == 0 and c["sync"] == 1 and c["bits"] == 16 * c["words"], **c)
    controls_check(res, b)


@cocotb.test()
async def counts_off(dut):
    """CTRL.STATS_OFF and CHK_OFF (the mission mode's power, rtl/README.md): with both set the loop counts and
    the checker hold (VOTES, STEPS, WORD_COUNT, ERR_COUNT, BIT_COUNT and CHK_STATUS read the same 64 words
    apart, the checker out of sync) while the loop tracks on (locked, the controls as given); cleared, the
    checker hunts again and counts clean (in sync, 0 errors, no loss, bits from all but its first few words)."""
    res = Results("counts_off")
    b = await start_lane(dut, ppm=1000.0, seed=67, data=True)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    await b.words(32)
    await b.write(CTRL, LOOP_EN | STATS_OFF | CHK_OFF)
    ctrl = await b.read(CTRL)
    regs = (CHK_STATUS, ERR_COUNT, BIT_COUNT, VOTES, STEPS, WORD_COUNT)
    before = [await b.read(a) for a in regs]
    k0 = len(b.calls)
    await b.words(64)
    k1 = len(b.calls)
    after = [await b.read(a) for a in regs]
    status = await b.read(STATUS)
    res.check("off_reads_back", ctrl == LOOP_EN | STATS_OFF | CHK_OFF, ctrl=hex(ctrl))
    res.check("off_counts_held", before == after and before[5] > 0 and before[2] > 0,
              before=[hex(v) for v in before], after=[hex(v) for v in after])
    res.check("off_checker_out_of_sync", (after[0] & 1) == 0 and not status & CHK_SYNC,
              chk_status=hex(after[0]), status=hex(status))
    res.check("off_loop_tracks", waited is not None and bool(status & LOCKED), status=hex(status))
    # CHK_OFF stops the checker, never the data: the data output flows on, every word valid and clean
    ok, dfig = dataport.window(*b.data.valid(k0, k1), words_seen=(k1 - k0) // 2, per_valid=1)
    res.check("off_data_flows", ok, **dfig)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    await b.words(128)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    c = await counts(b)
    res.check("on_again_clean", c["sync"] == 1 and c["err"] == 0 and c["losses"] == 0 and c["lost"] == 0
              and 16 * (c["words"] - 8) <= c["bits"] < 16 * c["words"], **c)
    controls_check(res, b)


@cocotb.test()
async def trajectory(dut):
    """The RTL's code, word by word, against model.loop.Loop fed the same words (the transfers driven)."""
    res = Results("trajectory")
    b = await start_lane(dut, ppm=1000.0, seed=71)
    start = 40
    await b.write(START_CODE, start)
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(800 + RAMP_WORDS)
    load = b.start_call(mark)
    s = None if load is None else last_busy(b, load)   # the load's ramp: its last edge (the code arrives there)

    def compare(latency):
        """Loop(latency) fed the words whose steps the RTL takes after the load and its ramp, whose last edge is
        A edge s (with the RTL's latency L, the first is the word of calls s - 2L and s - 2L + 1), against the
        code after A edge s - 2L + 2j + 2 (the first after word j in the model's convention), read at the B
        call after it (the cells, and so the phase, move on the B edge)."""
        first = s - 2 * RTL_LATENCY_WORDS
        words = pair_words([(c.kind == "A", c.d8, c.e8) for c in b.calls[first:]])
        lp = Loop(latency, code=start)
        lp.prev_d15 = (b.calls[first - 1].d8 >> 7) & 1
        misses, n, first_miss = 0, 0, None
        for j, (_, dw, ew) in enumerate(words):
            k = first + 2 * j + 2
            if k + 1 >= len(b.calls):
                break
            lp.word(dw, ew)
            n += 1
            if lp.code != b.calls[k + 1].codes()[0]:
                misses += 1
                first_miss = j if first_miss is None else first_miss
        return misses, n, first_miss, lp

    if s is None or b.calls[s + 1].codes()[0] != start:
        res.check("trajectory_codes_equal", False, reason="the start code was not loaded")
        res.check("trajectory_latency_distinguished", False, reason="the start code was not loaded")
    else:
        misses, n, first_miss, lp = compare(RTL_LATENCY_WORDS)
        steps = sum(1 for t in lp.trajectory if t[2] != 0)
        res.check("trajectory_codes_equal", misses == 0 and n >= 790 and steps > 50, words=n, misses=misses,
                  first_miss=first_miss, steps=steps, latency_words=RTL_LATENCY_WORDS)
        other = {lat: compare(lat)[0] for lat in [x for x in (RTL_LATENCY_WORDS - 1, RTL_LATENCY_WORDS + 1,
                                                               RTL_LATENCY_WORDS + 2) if x >= 0][:2]}
        res.check("trajectory_latency_distinguished", all(m > 0 for m in other.values()),
                  misses_at_other_latencies=other)
    controls_check(res, b)


@cocotb.test()
async def stuck_lane(dut):
    """A lane with no transitions (model pattern 'constant'): STUCK_TIMEOUT words after the start the
    sequencer sets STUCK_ERR and raises irq; it never locks and does not time out on lock first."""
    res = Results("stuck_lane")
    b = await start_lane(dut, ppm=0.0, seed=81, pattern="constant")
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(STUCK_TIMEOUT_WORDS + 32)
    s = b.start_call(mark)
    k_err = None if s is None else first_state(b, s, ST_ERROR)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    irq = int(dut.irq.value)
    stuck = 1 if status & STUCK_ERR else 0
    res.figure("stuck_lane_error", stuck)
    words_to_flag = None if (s is None or k_err is None) else (k_err - s) // 2
    res.check("stuck_flag", stuck == 1, status=hex(status))
    res.check("stuck_not_locked", not status & LOCKED and not status & LOCK_ERR and not irq_status & 0x5,
              status=hex(status), irq_status=hex(irq_status))
    res.check("stuck_irq", irq == 1 and irq_status & 0x2, irq=irq, irq_status=hex(irq_status))
    res.check("stuck_timing", words_to_flag is not None
              and STUCK_TIMEOUT_WORDS <= words_to_flag <= STUCK_TIMEOUT_WORDS + 4,
              words_to_flag=words_to_flag, timeout=STUCK_TIMEOUT_WORDS)
    controls_check(res, b)


@cocotb.test()
async def lock_timeout(dut):
    """A lock time-out shorter than the lock detector can need (two windows of 64 words): LOCK_ERR and irq."""
    res = Results("lock_timeout")
    b = await start_lane(dut, ppm=0.0, seed=91)
    ref, _ = b.lane.reference_codes()
    await b.write(LOCK_TIMEOUT, 40)
    await b.write(START_CODE, (ref + 8) % 64)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(100)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    irq = int(dut.irq.value)
    res.check("lock_timeout_flag", status & LOCK_ERR and not status & LOCKED and not status & STUCK_ERR
              and status & 3 == ST_ERROR, status=hex(status))
    res.check("lock_timeout_irq", irq == 1 and irq_status & 0x4 and not irq_status & 0x3, irq=irq,
              irq_status=hex(irq_status))
    await b.write(IRQ_STATUS, 0xF)
    await b.words(2)
    after = await b.read(IRQ_STATUS)
    res.check("irq_clear", int(dut.irq.value) == 0 and after == 0, irq=int(dut.irq.value), irq_status=hex(after))
    controls_check(res, b)


@cocotb.test()
async def no_false_lock(dut):
    """With the loop off and the edge samplers a quarter UI (4 codes) from the crossings, every vote is
    one-sided and no step is taken: lock_detect must not call lock (three windows and more)."""
    res = Results("no_false_lock")
    b = await start_lane(dut, ppm=0.0, seed=95)
    ref, _ = b.lane.reference_codes()
    await b.write(START_CODE, (ref + 4) % 64)
    await b.write(CTRL, SEQ_START)                 # LOOP_EN = 0
    await b.words(320)
    status = await b.read(STATUS)
    votes = await b.read(VOTES)
    res.check("off_crossing_not_locked", not status & LOCKED and not status & (1 << 6),
              status=hex(status), early=votes & 0xFFFF, late=votes >> 16, start_code=(ref + 4) % 64)
    controls_check(res, b)
