"""The cocotb side of bench/bringup/bringup.py: the bring-up firmware (its C library through ctypes) on
giquart_logic in Icarus, around the lane model of one params file at one frequency offset, in one data-rate
mode (BRINGUP_MODE: qr, hr or fr; model/modes.py).

One test (`bringup`). What it does, in order:
- the lane model (model.lane.LaneModel, the params file of BRINGUP_PARAMS taken to the mode's UI by
  model.params.for_mode, BRINGUP_PPM, PRBS7, noise on, seed BRINGUP_SEED) closed around the logic by
  bench/logic/harness.py's Bench, and the Bench's reset (the clocks start, rst_n released, 4 words); the
  lane's reference edge code for the mode (LaneModel.reference_codes(mode=...): the edge role's sampler on a
  crossing at cycle 0) is recorded; the logic takes the mode from the firmware's MODE write;
- the firmware's gq_bringup (the library BRINGUP_LIB, the configuration of the JSON object BRINGUP_CONFIG)
  runs inside cocotb's `bridge`; its four callbacks call `resume`-wrapped coroutines: read and write are
  Bench.read and Bench.write (the register bus on clk125), wait(n) is n rising edges of clk125, reset holds
  rst_n low for RESET_CYCLES rising edges of clk250, releases it on a falling edge and lets 4 words pass
  (as the Bench's own reset does) before it returns;
- every bus access (with its simulated times), every reset, the code of ROT0 and the sequencer's state at
  every word (the Bench's record), the report (with its sweep points and gq_report_text), LOOP_CFG as
  read after the firmware's return (the loop's tracking mode) and then CTRL, IRQ_STATUS and STATUS (the
  firmware's exit state, exit_regs) go to the JSON file BRINGUP_RAW; bringup.py turns it into figures.
The case BRINGUP_CASE=rerun_after_stuck (bringup.py --case rerun_after_stuck; not the bench's own run): the
lane sends no transitions (model.lane's 'constant' pattern, all ones) for a first gq_bringup call with the
reset callback, which must end with GQ_ERR_STUCK_LANE (the sequencer in ERROR with STUCK_ERR); the lane then
sends PRBS7 again (the transmitter back: LaneModel.bits swapped, the bit index running on) and gq_bringup is
called once more with bus.reset null, on the logic left in ERROR. The record's figures are the second call's
(t_release_ns its call's time: no reset); the first call's status, report and times are in raw["first"].
This is the firmware's re-run after an error on the RTL's own START word (rtl/sequencer.sv keeps STUCK_ERR
through it), the register fake's test rerun_without_reset_after_an_error on the logic.
The controls that the harness gives the model are checked against the logic's outputs at every edge (the
Bench's prediction misses). An asynchronous reset changes the outputs between two checks, so the misses
from the assertion of rst_n to 4 words after its release are counted apart (misses_in_reset); every other
miss is an error. A run whose firmware returns an error status still writes its record and passes: the
driver judges the status.
"""
import json
import os
import sys
import time
from pathlib import Path

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import FallingEdge, RisingEdge
from cocotb.utils import get_sim_time

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic", ROOT / "bench" / "bringup"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import modes as model_modes  # noqa: E402
from model import params as model_params  # noqa: E402
from model.lane import LaneModel, pattern_bits  # noqa: E402

from harness import OFFSET, Bench  # noqa: E402

LOOP_CFG = 0x4C        # HOLDOFF (bit 0), ENGAGED (bit 8), RELEASED (bit 9), FREQ (31:16)
CTRL, STATUS, IRQ_STATUS = 0x04, 0x08, 0x0C
import fwlib  # noqa: E402

RESET_CYCLES = 8      # clk250 rising edges with rst_n low (the Bench's own reset holds it as long)
AFTER_RESET_WORDS = 4  # words after the release before the callback returns (as the Bench's reset)
BAIL_CALLS = 100_000   # callbacks after a failed one before the run is stopped
CLK250_NS = 4
CASES = ("", "rerun_after_stuck")   # BRINGUP_CASE: the bench's own run, or the re-run after a stuck lane
GQ_ERR_STUCK_LANE = fwlib.STATUS_NAMES.index("GQ_ERR_STUCK_LANE")


def now_ns():
    return get_sim_time(unit="ns")


@cocotb.test()
async def bringup(dut):
    raw = {"params": os.environ["BRINGUP_PARAMS"], "seed": int(os.environ["BRINGUP_SEED"]),
           "ppm": float(os.environ["BRINGUP_PPM"]), "config": json.loads(os.environ["BRINGUP_CONFIG"]),
           "library": os.environ["BRINGUP_LIB"], "max_words": int(os.environ["BRINGUP_MAX_WORDS"]),
           "mode": os.environ.get("BRINGUP_MODE", "qr"), "case": os.environ.get("BRINGUP_CASE", ""),
           "error": None}
    out = Path(os.environ["BRINGUP_RAW"])
    try:
        await run(dut, raw)
    except Exception as e:
        raw["error"] = f"{type(e).__name__}: {e}"
        raise
    finally:
        out.write_text(json.dumps(raw) + "\n")


async def run(dut, raw):
    mode = model_modes.check(raw["mode"])
    if int(raw["config"].get("mode", -1)) != model_modes.FIELD[mode]:
        raise ValueError(f"the configuration's mode {raw['config'].get('mode')!r} is not {mode}'s "
                         f"{model_modes.FIELD[mode]}")
    if raw["case"] not in CASES:
        raise ValueError(f"BRINGUP_CASE is one of {CASES}, not {raw['case']!r}")
    params = model_params.for_mode(model_params.load(raw["params"]), mode)
    raw["corner"] = params.corner
    raw["ui_s"] = params.ui_s
    lane = LaneModel(params, ppm=raw["ppm"], seed=raw["seed"], pattern="prbs7", noise=True)
    raw["reference_code"] = int(lane.reference_codes(mode=mode)[0])
    lib = fwlib.load(raw["library"])
    cfg = fwlib.make_config(raw["config"])
    b = Bench(dut, lane, mode=mode)   # e0_error follows the mode's edge sampler
    await b.reset()
    t_bench_release = now_ns() - AFTER_RESET_WORDS * 2 * CLK250_NS  # the Bench releases 4 words before
    # the time of each call of the Bench's record: call n-1 (made at the falling edge before this rising
    # edge of clk250) is at this edge's time less half a period
    await RisingEdge(dut.clk250)
    anchor = (len(b.calls) - 1, now_ns() - CLK250_NS // 2)
    first_call = len(b.calls)

    bus_log = []       # [kind, t_start_ns, t_end_ns, addr, value]
    resets = []        # {"t_assert_ns", "t_release_ns", "misses"}
    failures = []      # exceptions raised inside a callback (the C code cannot take them)

    async def co_read(addr):
        t0 = now_ns()
        v = await b.read(addr)
        bus_log.append(["r", t0, now_ns(), addr, v])
        return v

    async def co_write(addr, value):
        t0 = now_ns()
        await b.write(addr, value)
        bus_log.append(["w", t0, now_ns(), addr, value])

    async def co_wait(words):
        t0 = now_ns()
        await b.words(words)
        bus_log.append(["wait", t0, now_ns(), None, words])

    async def co_reset():
        await FallingEdge(dut.clk250)
        misses = b.prediction_misses
        t0 = now_ns()
        dut.rst_n.value = 0
        for _ in range(RESET_CYCLES):
            await RisingEdge(dut.clk250)
        await FallingEdge(dut.clk250)
        dut.rst_n.value = 1
        t1 = now_ns()
        await b.words(AFTER_RESET_WORDS)
        resets.append({"t_assert_ns": t0, "t_release_ns": t1, "misses": b.prediction_misses - misses})
        bus_log.append(["reset", t0, now_ns(), None, None])

    r_read, r_write, r_wait, r_reset = resume(co_read), resume(co_write), resume(co_wait), resume(co_reset)

    max_words = int(raw["max_words"])
    after_failure = [0]

    def guard(name, fn, default):
        def call(*args):
            if failures:
                # the C code goes on after a failed callback until it returns; one that never returns is
                # stopped here, its record written first
                after_failure[0] += 1
                if after_failure[0] > BAIL_CALLS:
                    raw["error"] = (f"a firmware callback failed ({failures[0]}) and the firmware made "
                                    f"{BAIL_CALLS} more calls without returning")
                    Path(os.environ["BRINGUP_RAW"]).write_text(json.dumps(raw) + "\n")
                    os._exit(3)
                return default
            if len(b.calls) > 2 * max_words:     # two calls (clk250 edges) a word
                failures.append(f"the firmware ran past {max_words} words without returning")
                return default
            try:
                return fn(*args)
            except BaseException as e:  # noqa: BLE001 (a callback must not raise into C)
                failures.append(f"{name}: {type(e).__name__}: {e}")
                return default
        return call

    cb_read = fwlib.READ_FN(guard("read", lambda ctx, addr: r_read(int(addr)) & 0xFFFFFFFF, 0))
    cb_write = fwlib.WRITE_FN(guard("write", lambda ctx, addr, value: r_write(int(addr), int(value)), None))
    cb_wait = fwlib.WAIT_FN(guard("wait", lambda ctx, words: r_wait(int(words)), None))
    cb_reset = fwlib.RESET_FN(guard("reset", lambda ctx: r_reset(), None))
    bus = fwlib.Bus(cb_read, cb_write, cb_wait, cb_reset, None)
    report = fwlib.Report()

    def firmware():
        return lib.gq_bringup(bus, cfg, report)

    rerun = raw["case"] == "rerun_after_stuck"
    if rerun:
        # the first call on a lane with no transitions: the reset, then a stuck lane
        prbs = lane.bits
        lane.bits = pattern_bits("constant")
        raw["first"] = {"t_call_ns": now_ns()}
        first_status = await bridge(firmware)()
        if failures:
            raise RuntimeError(f"a firmware callback failed: {failures[0]}")
        raw["first"].update(t_return_ns=now_ns(), status=int(first_status),
                            status_name=fwlib.status_name(lib, first_status), report=fwlib.report_dict(report),
                            report_text=fwlib.report_text(lib, report), status_reg=await b.read(0x08))
        if first_status != GQ_ERR_STUCK_LANE:
            raise RuntimeError(f"the first call on a lane with no transitions returned "
                               f"{raw['first']['status_name']}, not GQ_ERR_STUCK_LANE")
        # the transmitter sends PRBS7 again; the firmware again, without a reset (bus.reset null)
        lane.bits = prbs
        bus = fwlib.Bus(cb_read, cb_write, cb_wait, fwlib.RESET_FN(), None)
        report = fwlib.Report()

    raw["t_call_ns"] = now_ns()
    wall = time.monotonic()
    status = await bridge(firmware)()
    raw["t_return_ns"] = now_ns()
    raw["wall_s"] = time.monotonic() - wall
    if failures:
        raise RuntimeError(f"a firmware callback failed: {failures[0]}")
    # the loop's mode as the firmware left it (LOOP_CFG: HOLDOFF bit 0, ENGAGED bit 8), read after its return,
    # then its exit state: CTRL (the mission mode on GQ_OK), IRQ_STATUS and STATUS (IRQ, bit 7)
    raw["loop_cfg"] = await b.read(LOOP_CFG)
    raw["exit_regs"] = {"ctrl": await b.read(CTRL), "irq_status": await b.read(IRQ_STATUS),
                        "status": await b.read(STATUS)}
    raw["status"] = int(status)
    raw["status_name"] = fwlib.status_name(lib, status)
    raw["report"] = fwlib.report_dict(report)
    raw["report_text"] = fwlib.report_text(lib, report)
    raw["resets"] = resets
    raw["reset_by"] = "firmware" if resets else "bench"
    raw["t_release_ns"] = resets[-1]["t_release_ns"] if resets else t_bench_release
    if rerun:  # the second call had no reset: its figures run from its call
        raw["reset_by"] = "none (a re-run after a stuck lane; the first call's reset)"
        raw["t_release_ns"] = raw["t_call_ns"]
    raw["bus"] = bus_log
    raw["offset_writes"] = [{"t_ns": e[2], "value": e[4]} for e in bus_log if e[0] == "w" and e[3] == OFFSET]
    # the word record: ROT0's code and the sequencer's state at each A edge since the firmware was called
    k0, t0 = anchor
    ks = b.a_calls(first_call)
    raw["words"] = {"t_ns": [t0 + (k - k0) * CLK250_NS for k in ks],
                    "code": [b.calls[k].codes()[0] for k in ks],
                    "state": [b.calls[k].state for k in ks]}
    raw["calls"] = len(b.calls)
    raw["sim_words"] = b.a_count()
    raw["prediction_misses"] = b.prediction_misses
    raw["misses_in_reset"] = sum(r["misses"] for r in resets)
    # the clock's regularity, on which the call times rest: the last call's time from the anchor
    await RisingEdge(dut.clk250)
    raw["clock_check_ns"] = [t0 + (len(b.calls) - 1 - k0) * CLK250_NS, now_ns() - CLK250_NS // 2]
