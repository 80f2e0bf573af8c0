"""The logic's activity for the power estimate: one cocotb case on the RTL (bench/logic/activity.py runs it).

A locked, tracking lane as the bring-up firmware leaves it: the lane model (model.lane.LaneModel, the typical
corner's parameters of tests/cases/model_params_tt.json, PRBS7, noise on) at +1000 ppm, seed 41; from reset
LOOP_CFG.HOLDOFF written (the mode acts from lock on: rtl/loop_track.sv), lock awaited by STATUS
polls every 8 words, IRQ_STATUS cleared, counts cleared, then the mission mode: CTRL = LOOP_EN | STATS_OFF |
CHK_OFF (the loop counts and the PRBS7 checker stopped, their clocks gated: rtl/README.md, the register map),
SETTLE_WORDS words (the tracking mode engaged) and the window of WINDOW_WORDS words with the register bus
idle, the data output flowing (CHK_OFF stops the checker, never the data: rtl/data_gather.sv). The window's
data are checked here, not by the logic's checker (which is off): the data output (data_word where
data_valid, 16 bits a word in QR, bit 0 the oldest) read once a word, every word of the window valid, none
flagged, data_locked all along, its bits against PRBS7 itself (bench/logic/dataport.py: one phase of the
sequence, no bit differing: none lost, repeated or wrong in the 16 * WINDOW_WORDS bits) and against
b[n] = b[n-7] xor b[n-6] (activity.prbs7_breaks, the checker's self-synchronising rule).

Every clk250 falling edge from the first (ReadOnly, after the bench has driven that edge's transfer) records
the inputs that the logic holds for the next rising edge (rst_n, d8, e8 and the bus) and the outputs (clk125,
rot_se, rot_so, rot_w, reg_rdata, irq, data_word, data_valid, data_flag, data_locked); the gate-level replay (bench/logic/tb_activity.sv) drives the same
inputs at the same times into the routed netlist and must see the same outputs at every falling edge.

Written to ACTIVITY_OUT (a folder): stim.txt (one line a falling edge: time in ps, then the inputs and the
outputs in hex, the header line naming the columns) and activity.json (the window's first and last sample
times, the checks' figures). Checks (all must pass, or activity.py fails): locked all through the window, the
tracking mode engaged in every word of it, no PRBS7 relation broken in its data (above), the counts and the
checker held while off (WORD_COUNT and CHK_STATUS read after the window as before it), the controls as the
bench gave them to the model.
"""
import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly
from cocotb.utils import get_sim_time

ROOT = Path(__file__).absolute().parents[2]
for p in (ROOT, ROOT / "bench" / "logic"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

from model import params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402

import dataport  # noqa: E402
from activity import prbs7_breaks  # noqa: E402
from harness import (  # noqa: E402
    CHK_OFF, CHK_STATUS, CNT_CLEAR, CTRL, IRQ_STATUS, LOCKED, LOOP_EN, STATS_OFF, STATUS, WORD_COUNT, Bench)

PARAMS_PATH = ROOT / "tests" / "cases" / "model_params_tt.json"
PPM = 1000.0
SEED = 41
LOOP_CFG, HOLDOFF = 0x4C, 1
ENGAGED = 1 << 8
MAX_LOCK_WORDS = 1000
SETTLE_WORDS = 512      # after lock: the frequency path learns the offset first (the mode released for
                        # about its first 245 words at +1000 ppm on the model, a hand run of 2026-12-21,
                        # build/co/scratch/fmodel.py), and more
WINDOW_WORDS = 1024     # the window whose activity is read (8.192 us)
COLUMNS = ["t_ps", "rst_n", "d8", "e8", "reg_addr", "reg_wdata", "reg_we", "reg_re",
           "clk125", "rot_se", "rot_so", "rot_w", "reg_rdata", "irq",
           "data_word", "data_valid", "data_flag", "data_locked"]
INPUTS = ("rst_n", "d8", "e8", "reg_addr", "reg_wdata", "reg_we", "reg_re")
OUTPUTS = ("clk125", "rot_se", "rot_so", "rot_w", "reg_rdata", "irq",
           "data_word", "data_valid", "data_flag", "data_locked")


class Recorder:
    """Inputs and outputs at every clk250 falling edge (ReadOnly), with the time in ps."""

    def __init__(self, dut):
        self.dut = dut
        self.rows = []
        self.engaged = []
        self.port = []      # (time in ps, data_word, data_valid, data_flag, data_locked) once a word: the
                            # falling edges where clk125 is high (after an A edge, which loads the port)

    async def run(self):
        d = self.dut
        while True:
            await FallingEdge(d.clk250)
            await ReadOnly()
            row = [int(get_sim_time("ps"))]
            for name in INPUTS + OUTPUTS:
                row.append(int(getattr(d, name).value))
            self.rows.append(row)
            try:
                self.engaged.append(int(d.u_track.engaged.value))
            except ValueError:
                self.engaged.append(-1)
            o = {name: row[1 + len(INPUTS) + OUTPUTS.index(name)] for name in OUTPUTS}
            if o["clk125"] == 1:
                self.port.append((row[0], o["data_word"], o["data_valid"], o["data_flag"], o["data_locked"]))


@cocotb.test()
async def activity(dut):
    out = Path(os.environ["ACTIVITY_OUT"])
    rec = Recorder(dut)
    cocotb.start_soon(rec.run())
    lane = LaneModel(model_params.load(PARAMS_PATH), ppm=PPM, seed=SEED, noise=True)
    b = Bench(dut, lane)
    await b.reset()
    await b.write(LOOP_CFG, HOLDOFF)
    waited = await b.wait_status(LOCKED, MAX_LOCK_WORDS)
    await b.write(IRQ_STATUS, 0xF)
    await b.write(CTRL, LOOP_EN | CNT_CLEAR)
    await b.write(CTRL, LOOP_EN | STATS_OFF | CHK_OFF)
    words_off, chk_off = await b.read(WORD_COUNT), await b.read(CHK_STATUS)
    await b.words(SETTLE_WORDS)
    await FallingEdge(dut.clk250)
    t0 = int(get_sim_time("ps"))
    t1 = t0 + WINDOW_WORDS * 8000            # two clk250 cycles a word
    await b.words(WINDOW_WORDS + 1)
    words, chk = await b.read(WORD_COUNT), await b.read(CHK_STATUS)
    status, irq_status, loop_cfg = await b.read(STATUS), await b.read(IRQ_STATUS), await b.read(LOOP_CFG)
    picked = [j for j, r in enumerate(rec.rows) if t0 <= r[0] < t1]
    window = [rec.rows[j] for j in picked]
    engaged = [rec.engaged[j] for j in picked]
    port = [p for p in rec.port if t0 <= p[0] < t1]
    data = [w for _, w, v, _, _ in port if v == 1]
    broken, checked = prbs7_breaks(data)
    try:
        m = dataport.measure(dataport.bits_of_words(data))
    except ValueError as e:
        m = dict(bits=0, errors=-1, reason=str(e))
    checks = {
        "locked": waited is not None and bool(status & LOCKED) and not irq_status & 0x8,
        "engaged": all(e == 1 for e in engaged) and bool(loop_cfg & ENGAGED),
        "clean": broken == 0 and checked == 16 * WINDOW_WORDS - 7,
        "data_prbs7": m["errors"] == 0 and m["bits"] == 16 * WINDOW_WORDS,
        "data_every_word": len(port) == WINDOW_WORDS and all(v == 1 and f == 0 and lk == 1
                                                               for _, _, v, f, lk in port),
        "counts_held": words == words_off and chk == chk_off and not chk & 1,
        "controls_as_given": b.prediction_misses == 0,
        "window_whole": len(window) == 2 * WINDOW_WORDS,
        "bus_idle": all(r[1 + INPUTS.index("reg_we")] == 0 and r[1 + INPUTS.index("reg_re")] == 0
                        for r in window),
    }
    info = dict(params=str(PARAMS_PATH.relative_to(ROOT)), ppm=PPM, seed=SEED, settle_words=SETTLE_WORDS,
                window_words=WINDOW_WORDS, window_start_ps=t0, window_end_ps=t1,
                samples=len(rec.rows), window_samples=len(window), prbs7_broken=broken, prbs7_checked=checked,
                data_bits=m["bits"], data_errors=m["errors"], data_words=len(port),
                word_count=words, chk_status=chk, status=status, loop_cfg=loop_cfg,
                lock_wait_words=waited, checks=checks)
    with open(out / "stim.txt", "w") as f:
        f.write("# " + " ".join(COLUMNS) + "\n")
        for row in rec.rows:
            f.write(" ".join([str(row[0])] + [format(v, "x") for v in row[1:]]) + "\n")
    (out / "activity.json").write_text(json.dumps(info, indent=1) + "\n")
    assert all(checks.values()), f"activity case: checks failed: {checks}"
