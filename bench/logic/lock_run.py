"""The cocotb side of bench/logic/lock_codes.py: giquart_logic in Icarus around the lane model of one params
file at 0 ppm, from reset to lock, then the code held and the RTL's own controls at it.

One test (`lock`). What it does, in order:
- the lane model (model.lane.LaneModel, the params file of LOCK_PARAMS, 0 ppm, PRBS7, noise on, seed
  LOCK_SEED) closed around the logic by bench/logic/harness.py; reset, then the sequencer starts by itself
  with the reset START_CODE (0). With LOCK_MODE set (hr or fr: lock_codes.py --mode), the lane model is
  model.params.for_mode's at that mode's rate, MODE is written right after reset, the run waits until MODE
  reads the mode in effect (at most 64 words) and restarts the sequencer (SEQ_START), as the firmware does
  after a mode change. With LOCK_TIMEOUT_WORDS set, that value is written to LOCK_TIMEOUT and the
  sequencer restarted (SEQ_START) first.
- STATUS is polled until LOCKED, LOCK_ERR or STUCK_ERR, or until LOCK_TIMEOUT + 16 words have passed;
- the ROT0 codes and the packed controls (rot_se, rot_so, rot_w, as the logic drove them) of the 64 words
  from the first word in TRACK are recorded, with the sequencer's state at each;
- the code is chosen by lock_codes.lock_code from those 64 codes; the loop is switched off (CTRL = 0), the
  code forced (CODE register) and, 40 words later (the forced code ramps one code a word, at most 32 words),
  rot_se/rot_so/rot_w are read from the logic's output ports,
  with CODE, OFFSET, ROT_CODES, MODE and LOCK_TIME from the register bus.
Everything goes to the JSON file LOCK_RAW; lock_codes.py checks it and writes the code file. A run that does
not lock writes its reason there (`error`) and does not raise.
"""
import json
import os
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
    CODE, CTRL, LOCK_ERR, LOCK_TIME, LOCK_TIMEOUT, LOCKED, MODE, OFFSET, ROT_CODES, SEQ_START, ST_TRACK, STATUS,
    STUCK_ERR, LOOP_EN, Bench)
from lock_codes import AFTER_WORDS, lock_code  # noqa: E402

SLACK_WORDS = 16     # words past LOCK_TIMEOUT before the run gives up on the sequencer itself
HOLD_WORDS = 40      # words between forcing the code and reading the controls: its ramp (at most 32
                     # words, one code a word) and 8 more
MODE_WAIT_WORDS = 64 # a mode change takes effect within a word or two from reset (the offset is 0)


def signed8(v):
    v &= 0xFF
    return v - 256 if v & 0x80 else v


@cocotb.test()
async def lock(dut):
    raw = {"params": os.environ["LOCK_PARAMS"], "seed": int(os.environ["LOCK_SEED"]), "ppm": 0.0,
           "error": None}
    out = Path(os.environ["LOCK_RAW"])
    try:
        await run(dut, raw)
    finally:
        out.write_text(json.dumps(raw, indent=1) + "\n")


async def run(dut, raw):
    params = model_params.load(raw["params"])
    raw["corner"] = params.corner
    mode = os.environ.get("LOCK_MODE", "qr")
    modes.check(mode)
    lane = LaneModel(model_params.for_mode(params, mode), ppm=raw["ppm"], seed=raw["seed"], pattern="prbs7",
                     noise=True)
    b = Bench(dut, lane, mode)
    await b.reset()
    mark = 0                                   # the start after reset: the first load of the code counter
    if mode != "qr":
        raw["mode"] = mode
        field = modes.FIELD[mode]
        await b.write(MODE, field)
        start = b.a_count()
        while (await b.read(MODE)) != field * 0x101:
            if b.a_count() - start > MODE_WAIT_WORDS:
                raw["error"] = f"MODE {field} was not in effect within {MODE_WAIT_WORDS} words"
                return
        mark = len(b.calls)
        await b.write(CTRL, LOOP_EN | SEQ_START)
    if os.environ.get("LOCK_TIMEOUT_WORDS"):
        await b.write(LOCK_TIMEOUT, int(os.environ["LOCK_TIMEOUT_WORDS"]))
        mark = len(b.calls)
        await b.write(CTRL, LOOP_EN | SEQ_START)
    timeout = (await b.read(LOCK_TIMEOUT)) & 0xFFFF
    raw["lock_timeout_words"] = timeout
    if timeout == 0:
        raw["error"] = "LOCK_TIMEOUT reads 0 (off): no time-out to bound the lock search"
        return
    s = b.start_call(mark)
    waited_from = b.a_count()
    status = 0
    while True:
        status = await b.read(STATUS)
        if status & (LOCKED | LOCK_ERR | STUCK_ERR):
            break
        if b.a_count() - waited_from > timeout + SLACK_WORDS:
            break
    raw["status_at_stop"] = status
    raw["words_waited"] = b.a_count() - waited_from
    if s is None:
        s = b.start_call(mark)
    if s is None:
        raw["error"] = "the sequencer never loaded the start code (no START after reset)"
        return
    raw["start_code"] = b.calls[s].codes()[0]
    if not status & LOCKED:
        why = ("LOCK_ERR: the sequencer timed out" if status & LOCK_ERR else
               "STUCK_ERR: no data transitions" if status & STUCK_ERR else
               "neither LOCKED nor LOCK_ERR")
        raw["error"] = (f"no lock within the sequencer's time-out of {timeout} words ({why}; STATUS = "
                        f"{status:#x} after {raw['words_waited']} words)")
        return
    raw["lock_time_words"] = (await b.read(LOCK_TIME)) & 0xFFFF
    k_lock = next((k for k in b.a_calls(s) if b.calls[k].state == ST_TRACK), None)
    if k_lock is None:
        raw["error"] = "STATUS says LOCKED but no word was recorded in TRACK"
        return
    raw["lock_state_word"] = (k_lock - s) // 2
    while len(b.a_calls(k_lock)) < AFTER_WORDS:
        await b.words(1)
    ks = b.a_calls(k_lock)[:AFTER_WORDS]
    raw["codes_after_lock"] = [b.calls[k].codes()[0] for k in ks]
    raw["rotator_codes_after_lock"] = [b.calls[k].codes() for k in ks]
    raw["controls_after_lock"] = [list(b.calls[k].controls) for k in ks]
    raw["states_after_lock"] = [b.calls[k].state for k in ks]
    raw["offset"] = signed8(await b.read(OFFSET))
    code = lock_code(raw["codes_after_lock"])
    raw["code"] = code
    await b.write(CTRL, 0)                     # the loop off: the forced code holds
    await b.write(CODE, code)
    await b.words(HOLD_WORDS)
    forced = dict(rot_se=int(dut.rot_se.value), rot_so=int(dut.rot_so.value), rot_w=int(dut.rot_w.value))
    forced["code_reg"] = (await b.read(CODE)) & 63
    rc = await b.read(ROT_CODES)
    forced["rot_codes_reg"] = [(rc >> sh) & 63 for sh in (0, 8, 16, 24)]
    forced["offset_reg"] = signed8(await b.read(OFFSET))
    if mode != "qr":
        forced["mode_reg"] = await b.read(MODE)
    # the ports again, after the register reads: the controls held still
    forced["held"] = [int(dut.rot_se.value), int(dut.rot_so.value), int(dut.rot_w.value)] == [
        forced["rot_se"], forced["rot_so"], forced["rot_w"]]
    raw["forced"] = forced
    raw["prediction_misses"] = b.prediction_misses
    raw["calls"] = len(b.calls)
