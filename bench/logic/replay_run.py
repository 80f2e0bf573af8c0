"""The cocotb side of bench/logic/lane_replay.py: giquart_logic in Icarus fed the transistor lane's transfers.

One test (`lane_replay`). REPLAY_IN (JSON: transfers [[d8, e8], ...], code, offset, mode) is read; the bench's
harness (bench/logic/harness.py) runs the clocks, the bus and the feed, with a lane that returns 0 until the
transfers start and after they end (the harness drives each call's d8/e8 for the next clk250 rising edge).
From reset: MODE for hr or fr (the mode in effect awaited), the loop off (CTRL = 0), OFFSET, CODE forced (it
ramps there, one code a word; HOLD_WORDS words), ROT_CODES read (it must give the four codes of the lane:
model.modes.rotator_codes), then the transfers, one a call, and WORDS_AFTER words; the controls must not change
while the transfers run. The data output is read once a word (harness.DataMonitor). Everything goes to the
JSON file REPLAY_RAW (first_call: the call that drove the first transfer; port: the DataMonitor's entries); a
run whose setup fails writes its reason there (`error`) and does not raise.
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

from model import modes  # noqa: E402

from harness import CODE, CTRL, MODE, OFFSET, ROT_CODES, Bench, DataMonitor  # noqa: E402

HOLD_WORDS = 40      # the forced code's ramp (at most 32 words) and 8 more
MODE_WAIT_WORDS = 64
WORDS_AFTER = 8      # words after the last transfer: the port's latency and a word's gathering (FR: 4)


class Feed:
    """A lane for harness.Bench that gives (0, 0) until start(), then the transfers in order, then (0, 0)."""

    def __init__(self, transfers):
        self.transfers = [tuple(t) for t in transfers]
        self.next = None
        self.controls = []

    def start(self):
        self.next = 0

    def cycle(self, se, so, w):
        self.controls.append((se, so, w))
        if self.next is None or self.next >= len(self.transfers):
            return 0, 0
        t = self.transfers[self.next]
        self.next += 1
        return t

    def phase_errors_s(self, codes, cycle, mode):
        """The harness's edge error at A edges: no model here, so none (0 for every sampler)."""
        return [0.0] * 8


@cocotb.test()
async def lane_replay(dut):
    inp = json.loads(Path(os.environ["REPLAY_IN"]).read_text())
    out = Path(os.environ["REPLAY_RAW"])
    raw = {"error": None}
    try:
        await run(dut, inp, raw)
    finally:
        out.write_text(json.dumps(raw) + "\n")


async def run(dut, inp, raw):
    mode = modes.check(inp["mode"])
    feed = Feed(inp["transfers"])
    b = Bench(dut, feed, mode)
    mon = DataMonitor(dut, b)
    await b.reset()
    if mode != "qr":
        field = modes.FIELD[mode]
        await b.write(MODE, field)
        start = b.a_count()
        while (await b.read(MODE)) != field * 0x101:
            if b.a_count() - start > MODE_WAIT_WORDS:
                raw["error"] = f"MODE {field} was not in effect within {MODE_WAIT_WORDS} words"
                return
    await b.write(CTRL, 0)                      # the loop off: the forced code holds
    await b.write(OFFSET, inp["offset"] & 0xFF)
    await b.write(CODE, inp["code"])
    await b.words(HOLD_WORDS)
    rc = await b.read(ROT_CODES)
    got = [(rc >> sh) & 63 for sh in (0, 8, 16, 24)]
    want = modes.rotator_codes(inp["code"], inp["offset"], mode)
    raw["rot_codes"], raw["rot_codes_wanted"] = got, want
    if got != want:
        raw["error"] = f"ROT_CODES reads {got}, not the lane's {want}"
        return
    await b.words(1)
    held = len(feed.controls)
    raw["first_call"] = len(b.calls)
    feed.start()
    while feed.next < len(feed.transfers):
        await b.words(1)
    await b.words(WORDS_AFTER)
    raw["controls_held"] = len(set(feed.controls[held:])) == 1
    raw["prediction_misses"] = b.prediction_misses
    raw["port"] = [list(e[:5]) for e in mon.entries]
    if not raw["controls_held"]:
        raw["error"] = "the rotator controls changed while the lane's transfers ran"
