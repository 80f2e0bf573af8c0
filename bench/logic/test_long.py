"""giquart's logic bench, the long runs (not in CI: `make logic-long`, bench/logic/run_long.py runs each case as
its own process): the tracking mode that ships (LOOP_CFG.HOLDOFF, rtl/loop_track.sv) in every data-rate mode at
+1000 and -1000 ppm for LONG_WORDS words after lock. cocotb on Icarus around the lane model (tests/cases/
model_params_tt.json, model.params.for_mode in HR and FR), as bench/logic/test_holdoff.py and test_modes.py.

Case long_MODE_PPM (MODE qr, hr, fr; PPM p1000, m1000): from reset HOLDOFF written; in QR lock awaited from the
sequencer's start after reset, in HR and FR MODE written, the mode in effect awaited and the sequencer restarted
(SEQ_START from code 0), as the firmware does; from the first poll that reads LOCKED, counts and interrupts
cleared and LONG_WORDS words. Checks (checks.LONG_CASES):
- locked: the sequencer in TRACK at every word of the window, STATUS.LOCKED at its end, no lock-lost interrupt;
- errors: no checker error and no sync loss, BIT_COUNT = the mode's bits a word x WORD_COUNT (so in sync all
  through: no slip);
- phase: the mode's first edge sampler within PHASE_MAX_CODES of the crossings in every word (QR 7 codes, as
  the CI cases: the data samplers a code or more from the crossings; HR and FR 8, a quarter and an eighth of
  their UI): with the code moving a code a word at most, a slip of a UI would cross half a UI first;
- rate: the code's mean rate over the window within 5 % of the data's;
- codes_equal: the RTL's code and loop_track's state word by word equal to model.loop.Loop(1, mode,
  holdoff following the register) fed the same words, from the start code's load to the end
  (bench/logic/replay.py).
and controls_as_given and controls_in_order, as every case. Figures: words, the largest |edge error|, the rate, the words engaged and released, F's mean, least and
greatest over the window, bits checked.

A shorter hand run: the knob LOGIC_LONG_WORDS (words after lock) is printed as set and is not the long runs'.
"""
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
    BIT_COUNT, CHK_STATUS, CNT_CLEAR, CNT_FREEZE, CTRL, ERR_COUNT, IRQ_STATUS, LOCKED, LOOP_CFG, LOOP_EN, MODE,
    SEQ_START, ST_TRACK, START_CODE, STATUS, WORD_COUNT, Bench, Results, TrackMonitor)
from replay import misses, replay  # noqa: E402
from words import expected_rate, slope, unwrap  # noqa: E402
import checks  # noqa: E402
import order  # noqa: E402

PARAMS = model_params.load(ROOT / "tests" / "cases" / "model_params_tt.json")
RTL_LATENCY_WORDS = 1        # as rtl/giquart_logic.sv states (test_logic's trajectory case reads and checks it)
LONG_WORDS = 40000
KNOB = "LOGIC_LONG_WORDS"
HOLDOFF = 1
MAX_LOCK_WORDS = 1000
MODE_WAIT_WORDS = 64
RATE_TOLERANCE = 0.05
PHASE_MAX_CODES = {"qr": 7.0, "hr": 8.0, "fr": 8.0}
PPMS = {"p1000": 1000.0, "m1000": -1000.0}


def long_words():
    v = os.environ.get(KNOB)
    if v is None:
        return LONG_WORDS
    print(f"# knob {KNOB} = {v!r} is set: not the long runs' own settings", file=sys.stderr)
    n = int(v)
    if n < 64:
        raise ValueError(f"{KNOB} is a count of words of at least 64, not {v!r}")
    return n


async def read_mode_until(b, field):
    start = b.a_count()
    while b.a_count() - start < MODE_WAIT_WORDS:
        if (await b.read(MODE)) == (field << 8) | field:
            return b.a_count() - start
    return None


async def long_case(dut, mode, label, seed):
    case = f"long_{mode}_{label}"
    res = Results(case)
    ppm = PPMS[label]
    words = long_words()
    if words != LONG_WORDS:
        res.figure("knob_long_words", words)
    lane = LaneModel(model_params.for_mode(PARAMS, mode), ppm=ppm, seed=seed, noise=True)
    b = Bench(dut, lane, mode)
    mon = TrackMonitor(dut, b)
    await b.reset()
    await b.write(LOOP_CFG, HOLDOFF)
    switched = 0
    mark = 0
    if mode != "qr":
        await b.write(MODE, modes.FIELD[mode])
        switched = await read_mode_until(b, modes.FIELD[mode])
        await b.write(START_CODE, 0)
        mark = len(b.calls)
        await b.write(CTRL, LOOP_EN | SEQ_START)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    k0 = len(b.calls)
    await b.words(words)
    await b.write(CTRL, LOOP_EN | CNT_FREEZE)
    k1 = len(b.calls)
    chk = await b.read(CHK_STATUS)
    c = dict(err=await b.read(ERR_COUNT), bits=await b.read(BIT_COUNT), words=await b.read(WORD_COUNT),
             sync=chk & 1, lost=(chk >> 1) & 1, losses=chk >> 16)
    status = await b.read(STATUS)
    irq_status = await b.read(IRQ_STATUS)
    ks = [k for k in b.a_calls(k0) if k < k1]
    codes = unwrap([b.calls[k].codes()[0] for k in ks])
    rate = slope(codes)
    want = expected_rate(ppm)
    errs = [abs(b.calls[k].e0_error) for k in ks]
    n = modes.bits_per_word(mode)
    fs = [mon.freq[k] for k in ks]
    engaged = sum(1 for k in ks if mon.engaged[k] == 1)
    released = sum(1 for k in ks if mon.released[k] == 1)
    not_track = sum(1 for k in ks if b.calls[k].state != ST_TRACK)
    res.check(f"{case}_locked", switched is not None and waited is not None and status & LOCKED
              and not irq_status & 0x8 and not_track == 0, status=hex(status), irq_status=hex(irq_status),
              words_not_in_track=not_track, lock_wait_words=waited)
    res.check(f"{case}_errors", c["err"] == 0 and c["losses"] == 0 and c["bits"] == n * c["words"]
              and c["words"] >= words and c["bits"] > 0, bits_per_word=n, **c)
    res.check(f"{case}_phase", max(errs) <= PHASE_MAX_CODES[mode], max_abs_edge_codes=round(max(errs), 2),
              limit=PHASE_MAX_CODES[mode], words=len(ks))
    res.check(f"{case}_rate", abs(rate / want - 1.0) <= RATE_TOLERANCE, ppm=ppm, rate_codes_per_word=round(rate, 5),
              expected=round(want, 5), words=len(codes))
    load = b.start_call(mark)
    s = None
    if load is not None:
        for k in b.a_calls(load):
            if b.calls[k].busy != 1:
                break
            s = k
    if s is None:
        res.check(f"{case}_codes_equal", False, reason="no load of the start code")
    else:
        r = replay(b.calls, s, b.calls[s + 1].codes()[0], RTL_LATENCY_WORDS, RTL_LATENCY_WORDS, mode=mode,
                   track=mon.record())
        res.check(f"{case}_codes_equal", misses(r) == 0 and r["words"] >= words and r["mode_words"] >= words,
                  words=r["words"], code_misses=r["code_misses"], first_code_miss=r["first_code_miss"],
                  state_misses=r["state_misses"], first_state_miss=r["first_state_miss"],
                  mode_words=r["mode_words"], blocked_steps=r["blocked"])
    for name, v in (("words", len(ks)), ("phase_max_codes", max(errs)), ("rate_codes_per_word", rate),
                    ("expected_rate", want), ("engaged_words", engaged), ("released_words", released),
                    ("freq_mean", sum(fs) / len(fs)), ("freq_min", min(fs)), ("freq_max", max(fs)),
                    ("bits_checked", c["bits"]), ("bit_errors", c["err"]), ("sync_losses", c["losses"])):
        res.figure(f"{case}_{name}", v)
    res.check("controls_as_given", b.prediction_misses == 0 and len(b.calls) > 0, misses=b.prediction_misses,
              calls=len(b.calls))
    order.order_check(res, b.calls)


def make(mode, label, seed):
    async def case(dut):
        await long_case(dut, mode, label, seed)
    case.__name__ = case.__qualname__ = f"long_{mode}_{label}"
    return cocotb.test()(case)


assert list(checks.LONG_CASES) == [f"long_{m}_{p}" for m in ("qr", "hr", "fr") for p in PPMS]
long_qr_p1000 = make("qr", "p1000", 301)
long_qr_m1000 = make("qr", "m1000", 302)
long_hr_p1000 = make("hr", "p1000", 303)
long_hr_m1000 = make("hr", "m1000", 304)
long_fr_p1000 = make("fr", "p1000", 305)
long_fr_m1000 = make("fr", "m1000", 306)
