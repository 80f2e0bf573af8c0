"""giquart's logic bench, cases `loads` and `offset_against_slew`: every load ramps one code a word, and every
boundary keeps its order.

ROT2 makes CLK250, so no load may move a rotator's code by more than one code a word (rtl/code_counter.sv,
rtl/rot_ctrl.sv). This case drives each kind of load on the lane model (tests/cases/model_params_tt.json,
0 ppm, seed 111) and checks the rotators' phases word by word, read at each B call (the cells move on the B
edge; model.codemap.unpack_phase):
- ramp_force_up, ramp_force_down, ramp_force_tie: CODE forces with the loop off, +31 three times (93 codes up),
  -31 three times (gap 33: down), and +32 (a tie: up): ROT0 moves exactly one code a word the shorter way from
  the load's edge until the code, then holds; the four rotators keep their spacing (offset 0).
- ramp_start_code: START_CODE 20 codes above the code, SEQ_START with the loop on: the same ramp, and no loop
  step before the code arrives (the path is the ramp's alone).
- ramp_seq_restart: SEQ_START alone after the loop has moved the code away from START_CODE (lock): the ramp
  back to START_CODE.
- ramp_offset: OFFSET writes with the loop off, 0 -> OFFSET_MAX -> OFFSET_MIN -> 0: the data rotators (ROT1,
  ROT3) move one code a word, linearly through the range (not the short way round), the edge rotators hold,
  ROT_CODES reads the codes at the end.
- ramp_offset_with_code: a CODE force and an OFFSET write on successive words (the loop off): the same way
  (code +12, OFFSET_MAX: the offset's ramp waits while the code steps its way), opposite ways (code +12,
  OFFSET_MIN; then code -24, offset 0: the data rotators hold while both ramp): no rotator moves more than a
  code a word, and every rotator ends at its code.
- boundaries_all_crossed: over the case, every rotator crossed every octant boundary (0 the wrap, 8, ..., 56)
  both ways, each in the order (bench/logic/order.py).
and, as every case, controls_as_given and controls_in_order. Case offset_against_slew: below.
"""
import sys
from pathlib import Path

import cocotb

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402

from harness import (  # noqa: E402
    CODE, CTRL, LOCKED, LOOP_EN, OFFSET, ROT_CODES, SEQ_START, START_CODE, Bench, Results)
from checks import OFFSET_MAX, OFFSET_MIN  # noqa: E402
import order  # noqa: E402
from order import moves_ok, ramp_path  # noqa: E402

PARAMS = model_params.load(ROOT / "tests" / "cases" / "model_params_tt.json")
RAMP_WORDS = 33       # the longest ramp (32 codes) and a word
MAX_LOCK_WORDS = 1000


def b_codes(bench, first, last=None):
    """The four rotators' phase codes at each B call from call `first` (to `last`), one a word."""
    last = len(bench.calls) if last is None else last
    return [bench.calls[k].codes() for k in range(first, last) if bench.calls[k].kind == "B"]


async def force(bench, code, words=RAMP_WORDS + 2):
    """Force CODE; returns (ROT0's code before the load, the B-call codes from the load's edge on, load edge)."""
    mark = len(bench.calls)
    await bench.write(CODE, code)
    await bench.words(words)
    s = bench.start_call(mark)
    if s is None:
        return None, [], None
    before = bench.calls[s - 1].codes()[0]
    return before, b_codes(bench, s + 1), s


def check_force(res, name, results):
    """results: [(before, target, path)] of forces with the loop off."""
    bad = []
    for before, target, path in results:
        want, n = ramp_path(before, target, len(path))
        got = [c[0] for c in path]
        spaced = all([(c[1] - c[0]) % 64, (c[2] - c[0]) % 64, (c[3] - c[0]) % 64] == [8, 16, 24] for c in path)
        if before is None or got != want or not spaced or not moves_ok(path):
            bad.append(dict(before=before, target=target, got=got[:40], want=want[:40], spaced=spaced))
    res.check(name, not bad and len(results) > 0, loads=len(results), words=[len(p) for _, _, p in results],
              misses=bad[:2])


@cocotb.test()
async def loads(dut):
    res = Results("loads")
    lane = LaneModel(PARAMS, ppm=0.0, seed=111, pattern="prbs7", noise=True)
    b = Bench(dut, lane)
    await b.reset()
    await b.write(CTRL, 0)                          # the loop off: a forced code holds
    await b.words(4)
    c = (await b.read(CODE)) & 63

    # CODE forces: +31 x 3 (93 codes up: every boundary, over the wrap), -31 x 3 (gap 33: down), +32 (tie: up)
    ups, downs = [], []
    for _ in range(3):
        t = (c + 31) % 64
        before, path, _ = await force(b, t)
        ups.append((before, t, path))
        c = t
    for _ in range(3):
        t = (c - 31) % 64
        before, path, _ = await force(b, t)
        downs.append((before, t, path))
        c = t
    check_force(res, "ramp_force_up", ups)
    check_force(res, "ramp_force_down", downs)
    t = (c + 32) % 64
    before, path, _ = await force(b, t)
    check_force(res, "ramp_force_tie", [(before, t, path)])
    c = t

    # START_CODE restart with the loop on: the ramp alone until the code arrives
    t = (c + 20) % 64
    await b.write(START_CODE, t)
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(RAMP_WORDS)
    s = b.start_call(mark)
    ok, fig = False, {}
    if s is not None:
        before = b.calls[s - 1].codes()[0]
        path = b_codes(b, s + 1)[:RAMP_WORDS]
        want, n = ramp_path(before, t, RAMP_WORDS)
        got = [x[0] for x in path]
        busy = [b.calls[k].busy for k in b.a_calls(s)][:n]
        ok = got[:n] == want[:n] and all(x == 1 for x in busy) and len(busy) == n and moves_ok(path)
        fig = dict(before=before, target=t, ramp_words=n, got=got[:n + 2], busy_words=sum(busy))
    res.check("ramp_start_code", ok, **fig)

    # the sequencer's restart alone, after the loop has moved the code away from START_CODE
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.words(8)
    here = (await b.read(CODE)) & 63
    mark = len(b.calls)
    await b.write(CTRL, LOOP_EN | SEQ_START)
    await b.words(RAMP_WORDS)
    s = b.start_call(mark)
    ok, fig = False, dict(locked=waited is not None, code_before=here, start_code=t)
    if s is not None and waited is not None:
        before = b.calls[s - 1].codes()[0]
        path = b_codes(b, s + 1)[:RAMP_WORDS]
        want, n = ramp_path(before, t, RAMP_WORDS)
        got = [x[0] for x in path]
        ok = n >= 2 and got[:n] == want[:n] and moves_ok(path)
        fig.update(before=before, ramp_words=n, got=got[:n + 2])
    res.check("ramp_seq_restart", ok, **fig)

    # OFFSET writes with the loop off: 0 -> OFFSET_MAX -> OFFSET_MIN -> 0, linearly
    await b.write(CTRL, 0)
    await b.words(RAMP_WORDS + 2)
    c = (await b.read(CODE)) & 63
    bad, lens = [], []
    o_now = 0
    for o in (OFFSET_MAX, OFFSET_MIN, 0):
        k0 = len(b.calls)
        await b.write(OFFSET, o)
        await b.words(abs(o - o_now) + 4)
        path = b_codes(b, k0)
        offs = [(x[1] - x[0] - 8 + 32) % 64 - 32 for x in path]
        offs3 = [(x[3] - x[0] - 24 + 32) % 64 - 32 for x in path]
        steps = [y - x for x, y in zip(offs, offs[1:])]
        edge_held = all(x[0] == c and x[2] == (c + 16) % 64 for x in path)
        sign = 1 if o > o_now else -1
        if (offs != offs3 or offs[-1] != o or not edge_held or any(st not in (0, sign) for st in steps)
                or sum(1 for st in steps if st) != abs(o - o_now) or not moves_ok(path)):
            bad.append(dict(write=o, offsets=offs, edge_held=edge_held))
        lens.append(sum(1 for st in steps if st))
        o_now = o
    rc = await b.read(ROT_CODES)
    rc_f = [(rc >> sh) & 63 for sh in (0, 8, 16, 24)]
    res.check("ramp_offset", not bad and rc_f == [c, (c + 8) % 64, (c + 16) % 64, (c + 24) % 64],
              ramp_words=lens, misses=bad[:2], rot_codes=rc_f)

    # a force and an offset write together: the same way (+12, OFFSET_MAX), then opposite ways (+12 with
    # OFFSET_MIN; -24 with 0: the data rotators hold while both ramp)
    bad, ends = [], []
    for dc, o in ((12, OFFSET_MAX), (12, OFFSET_MIN), (-24, 0)):
        t = (c + dc) % 64
        k0 = len(b.calls)
        await b.write(CODE, t)
        await b.write(OFFSET, o)
        await b.words(2 * RAMP_WORDS + 4)
        path = b_codes(b, k0)
        want_end = [t, (t + 8 + o) % 64, (t + 16) % 64, (t + 24 + o) % 64]
        ends.append(path[-1] if path else None)
        if not path or path[-1] != want_end or not moves_ok(path):
            bad.append(dict(code=t, offset=o, end=path[-1] if path else None, want=want_end))
        c = t
    res.check("ramp_offset_with_code", not bad, ends=ends, misses=bad[:2])

    events = order.boundary_events([(x.kind, tuple(x.controls)) for x in b.calls])
    missing = order.coverage(events)
    res.check("boundaries_all_crossed", not missing and all(e["ok"] for e in events), crossings=len(events),
              missing=missing[:8], out_of_order=sum(1 for e in events if not e["ok"]),
              wrap=sum(1 for e in events if e["boundary"] == 0))
    res.check("controls_as_given", b.prediction_misses == 0 and len(b.calls) > 0, misses=b.prediction_misses,
              calls=len(b.calls))
    order.order_check(res, b.calls)


@cocotb.test()
async def offset_against_slew(dut):
    """An OFFSET ramp the way the loop slews: at +3500 ppm the loop steps the code down on about nine words of
    ten; the offset's ramp step waits on a word where the code steps its way, but one word at most (then the
    loop's step that way waits a word: rtl/rot_ctrl.sv hold_up / hold_dn). Each ramp starts two words after
    its write and takes a code a word, plus one word for each word of the ramp on which ROT0's code steps the
    offset's way (a wait), and no more than every other word waits; so each ramp arrives within
    |o| + 2 + n words and within 2 |o| + 2, where o is the ramp's length in codes and n counts the code's
    steps the offset's way from the ramp's first step to its arrival. Way down (to OFFSET_MIN, the slew's
    way) n is most of the loop's steps; way back (against the slew) n is 0 unless the loop steps against its
    slew, as it does when it takes the crossings again while the data samplers come back into the eye (the
    loop tracks on no decision while they sit off it). Each data rotator moves at most a code a word."""
    res = Results("offset_against_slew")
    lane = LaneModel(PARAMS, ppm=3500.0, seed=112, pattern="prbs7", noise=True)
    b = Bench(dut, lane)
    await b.reset()
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    rows = []
    for o, way in ((OFFSET_MIN, 63), (0, 1)):      # way: ROT0's step (mod 64) the offset's way, down / up
        k0 = len(b.calls)
        await b.write(OFFSET, o)
        await b.words(2 * abs(OFFSET_MIN) + 8)
        path = b_codes(b, k0)
        offs = [(x[1] - x[0] - 8 + 32) % 64 - 32 for x in path]
        arrived = next((j for j, v in enumerate(offs) if v == o), None)
        steps_down = sum(1 for x, y in zip(path, path[1:]) if (y[0] - x[0]) % 64 == 63)
        # the code's steps the offset's way from the ramp's first step (word 2 to 3) to its arrival
        n_way = (sum(1 for j in range(2, arrived) if (path[j + 1][0] - path[j][0]) % 64 == way)
                 if arrived is not None else None)
        limit = (min(abs(OFFSET_MIN) + 2 + n_way, 2 * abs(OFFSET_MIN) + 2) if n_way is not None
                 else 2 * abs(OFFSET_MIN) + 2)
        rows.append(dict(offset=o, words_to_arrive=arrived, limit=limit, code_steps_offset_way=n_way,
                         held=all(v == o for v in offs[arrived:]) if arrived is not None else False,
                         moves_ok=moves_ok(path), code_steps_down=steps_down, words=len(path)))
    ok = waited is not None and all(r["words_to_arrive"] is not None and r["words_to_arrive"] <= r["limit"]
                                    and r["held"] and r["moves_ok"] for r in rows)
    res.check("offset_ramp_arrives", ok, locked=waited is not None, rows=rows)
    res.check("controls_as_given", b.prediction_misses == 0 and len(b.calls) > 0, misses=b.prediction_misses,
              calls=len(b.calls))
    order.order_check(res, b.calls)
