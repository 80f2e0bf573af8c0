"""The cocotb side of giquart's logic bench: clocks, reset, the register bus, and the lane model in the loop.

One model call a clk250 edge (model.lane.LaneModel.cycle, whose call k gives the transfer that the logic
captures on clk250 rising edge k, with the controls that the logic presents just after that edge). The
controls after edge k are known before it: rot_ctrl's outputs change only where clk125 rises (an "A" edge)
or falls (a "B" edge), each time to values that its registers give before the edge (se_next/so_next/w_next
for the A edge, the registers se_pend/so_pend/w_pend for the B edge); so at the falling clk250 edge before edge k
this harness takes those (A or B edge out of reset) or the present outputs (the divider in reset), calls the
model with them, drives d8/e8, and at the next falling edge checks that the outputs are what it gave
the model (a miss counts in `prediction_misses`). Codes are read with model.codemap.unpack_phase, which takes a
boundary's between word (rtl/rot_ctrl.sv, the order of change) as the code whose phase it gives.
"""
import json
import os

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model import codemap, modes

# register byte addresses (rtl/reg_block.sv)
ID, CTRL, STATUS, IRQ_STATUS, IRQ_ENABLE, CODE, START_CODE, OFFSET, ROT_CODES = (
    0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20)
STUCK_TIMEOUT, LOCK_TIMEOUT, LOCK_CFG, LOCK_TIME, CHK_STATUS = 0x24, 0x28, 0x2C, 0x30, 0x34
ERR_COUNT, BIT_COUNT, VOTES, STEPS, WORD_COUNT = 0x38, 0x3C, 0x40, 0x44, 0x48
LOOP_CFG, MODE = 0x4C, 0x50
LOOP_EN, CNT_FREEZE, SEQ_START, CNT_CLEAR = 1 << 0, 1 << 1, 1 << 8, 1 << 9
STATS_OFF, CHK_OFF = 1 << 2, 1 << 3   # CTRL: the loop counts / the checker stopped (mission mode)
ST_TRACK, ST_ERROR = 2, 3
LOCKED, STUCK_ERR, LOCK_ERR, CHK_SYNC = 1 << 2, 1 << 3, 1 << 4, 1 << 5


class Results:
    """Named checks of one case, appended as JSON lines to the file the driver names (LOGIC_RESULTS)."""

    def __init__(self, case):
        self.case = case
        self.path = os.environ.get("LOGIC_RESULTS")
        if not self.path:
            raise RuntimeError("LOGIC_RESULTS is not set: run the bench through bench/logic/run_logic.py")
        self.failed = []

    def check(self, name, ok, **figures):
        line = {"case": self.case, "check": name, "ok": bool(ok), "figures": figures}
        with open(self.path, "a") as f:
            f.write(json.dumps(line) + "\n")
        print(f"CHECK {self.case}/{name}: {'pass' if ok else 'FAIL'} {figures}")
        if not ok:
            self.failed.append(name)
        return ok

    def figure(self, name, value):
        with open(self.path, "a") as f:
            f.write(json.dumps({"case": self.case, "figure": name, "value": value}) + "\n")


class Call:
    """One clk250 edge: its kind ('A' clk125 rises, 'B' it falls, '-' the divider in reset), the controls the
    model was given (packed), the transfer driven (after planted flips), the sequencer's state and the code
    counter's load and busy (a load or its ramp holds the code) seen just before the edge, and (A edges) E0's distance from the data crossings in codes
    (model.lane.LaneModel.phase_errors_s, noise and jitter aside; + late), taken right after the model's call,
    where the model's unwrapped codes are those of this call. In a bench of another data-rate mode (Bench's
    mode) e0_error is the distance of that mode's first edge sampler (model.modes.EDGE_SAMPLERS: HR D0, FR D1)
    from the crossings, read the same way."""
    __slots__ = ("kind", "controls", "d8", "e8", "load", "state", "e0_error", "busy")

    def __init__(self, kind, controls, d8, e8, load, state, e0_error, busy=None):
        self.kind, self.controls, self.d8, self.e8, self.load, self.state = kind, controls, d8, e8, load, state
        self.e0_error = e0_error
        self.busy = busy

    def codes(self):
        """The codes whose phases the four rotators give after this edge (between words read as their code)."""
        return codemap.unpack_phase(*self.controls)


class Bench:
    def __init__(self, dut, lane, mode="qr"):
        self.dut = dut
        self.lane = lane
        self.mode = modes.check(mode)     # the mode whose edge sampler e0_error follows (the lane's own)
        self.edge_sampler = modes.EDGE_SAMPLERS[self.mode][0]
        self.calls = []
        self.flips = {}            # call index -> (d mask, e mask) XORed into the model's transfer
        self.prediction_misses = 0
        self._given = None

    # --- clocks, reset and the lane
    async def reset(self, cycles=8):
        d = self.dut
        d.rst_n.value = 0
        d.d8.value = 0
        d.e8.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        d.reg_we.value = 0
        d.reg_re.value = 0
        Clock(d.clk250, 4, unit="ns").start()
        await Timer(1, unit="ns")
        from cocotb import start_soon
        start_soon(self._lane())
        for _ in range(cycles):
            await RisingEdge(d.clk250)
        await FallingEdge(d.clk250)
        d.rst_n.value = 1
        await self.words(4)

    async def _lane(self):
        d = self.dut
        rot, seq, code = d.u_rot, d.u_seq, d.u_code
        # the handles read at every edge, looked up once
        rot_se, rot_so, rot_w, clk125 = d.rot_se, d.rot_so, d.rot_w, d.clk125
        rst250, rst125 = d.u_rst250.rst_n, d.u_rst125.rst_n
        se_next, so_next, w_next = rot.se_next, rot.so_next, rot.w_next
        se_pend, so_pend, w_pend = rot.se_pend, rot.so_pend, rot.w_pend
        code_load, code_busy, seq_state = code.load, code.busy, seq.state
        d8_in, e8_in = d.d8, d.e8
        falling = FallingEdge(d.clk250)
        while True:
            await falling
            now = (int(rot_se.value), int(rot_so.value), int(rot_w.value))
            if self._given is not None and now != self._given:
                self.prediction_misses += 1
            out_of_reset = int(rst250.value) == 1
            a_edge = out_of_reset and int(clk125.value) == 0
            kind = "A" if a_edge else ("B" if out_of_reset else "-")
            load = state = busy = None
            released = int(rst125.value) == 1
            if a_edge and released:
                given = (int(se_next.value), int(so_next.value), int(w_next.value))
                load = int(code_load.value)
                busy = int(code_busy.value)
                state = int(seq_state.value)
            elif kind == "B" and released:
                given = (int(se_pend.value), int(so_pend.value), int(w_pend.value))
            else:
                given = now
            self._given = given
            d8, e8 = self.lane.cycle(*given)
            k = len(self.calls)
            e0 = None
            if a_edge:
                e0 = self.lane.phase_errors_s(codemap.unpack_phase(*given), cycle=2 * k + 1,
                                              mode=self.mode)[self.edge_sampler] / codemap.CODE_S
            if k in self.flips:
                dm, em = self.flips.pop(k)
                d8 ^= dm
                e8 ^= em
            d8_in.value = d8
            e8_in.value = e8
            self.calls.append(Call(kind, given, d8, e8, load, state, e0, busy))

    async def words(self, n):
        for _ in range(n):
            await RisingEdge(self.dut.clk125)

    # --- the register bus (synchronous to clk125; driven between its rising edges). After each access the
    # address and data are changed, so that a register that took them late would show it.
    async def write(self, addr, data):
        d = self.dut
        await FallingEdge(d.clk125)
        d.reg_addr.value = addr
        d.reg_wdata.value = data & 0xFFFFFFFF
        d.reg_we.value = 1
        await FallingEdge(d.clk125)
        d.reg_we.value = 0
        d.reg_addr.value = 0xFC
        d.reg_wdata.value = ~data & 0xFFFFFFFF

    async def read(self, addr):
        return (await self.read_at(addr))[0]

    async def read_at(self, addr):
        """A register read: (value, k), k the call of the A edge whose clk125 rising edge loaded reg_rdata (the
        read is set up at a clk125 falling edge, a B edge, so the next call the lane takes is that A edge's):
        the value is the logic's state before edge k, as a TrackMonitor's entry k reads it."""
        d = self.dut
        await FallingEdge(d.clk125)
        k = len(self.calls)
        d.reg_addr.value = addr
        d.reg_re.value = 1
        await FallingEdge(d.clk125)
        d.reg_re.value = 0
        d.reg_addr.value = 0xFC
        return int(d.reg_rdata.value), k

    async def wait_status(self, mask, max_words, every=8):
        """Poll STATUS until a bit of mask is set; the number of words waited, or None after max_words."""
        start = self.a_count()
        while self.a_count() - start < max_words:
            if await self.read(STATUS) & mask:
                return self.a_count() - start
            await self.words(every)
        return None

    # --- the record
    def a_count(self):
        """A edges (words) so far."""
        return sum(1 for c in self.calls if c.kind == "A")

    def a_calls(self, since=0):
        return [k for k in range(since, len(self.calls)) if self.calls[k].kind == "A"]

    def start_call(self, after=0):
        """The first A edge at or after `after` where the code counter loaded (a start or a forced code)."""
        for k in self.a_calls(after):
            if self.calls[k].load == 1:
                return k
        return None

    def plant(self, call, d_mask=0, e_mask=0):
        if call <= len(self.calls):
            raise ValueError(f"call {call} is not in the future (now {len(self.calls)})")
        self.flips[call] = (d_mask, e_mask)


def _value(sig):
    """A signal's value as an integer, None where it holds X or Z (in reset)."""
    try:
        return int(sig.value)
    except ValueError:
        return None


class TrackMonitor:
    """The tracking mode's register and outputs (giquart_logic's u_track, rtl/loop_track.sv: enable =
    LOOP_CFG.HOLDOFF, engaged, released, freq = F) at every clk250 edge, in the Bench's call order: the lane
    model's cycle() is wrapped, so entry k is read at the falling edge before edge k, beside call k (for an A
    edge: loop_track's state after the A edge before it, the state that decides on edge k and that a register
    read loaded on edge k returns). freq is signed (two's complement of 10 bits); None where a signal is X."""

    def __init__(self, dut, bench):
        self.enable, self.engaged, self.released, self.freq = [], [], [], []
        u = dut.u_track
        sigs = (u.enable, u.engaged, u.released, u.freq)
        lists = (self.enable, self.engaged, self.released, self.freq)
        inner = bench.lane.cycle

        def cycle(*controls):
            for lst, sig in zip(lists, sigs):
                lst.append(_value(sig))
            f = self.freq[-1]
            if f is not None and f >= 512:
                self.freq[-1] = f - 1024
            return inner(*controls)

        bench.lane.cycle = cycle

    def record(self):
        """The lists by name, as bench/logic/replay.py reads them."""
        return dict(enable=self.enable, engaged=self.engaged, released=self.released, freq=self.freq)


class DataMonitor:
    """The data output (giquart_logic's data_word, data_valid, data_flag, data_locked: rtl/data_gather.sv) once a
    word, in the Bench's call order: the lane model's cycle() is wrapped, and at each clk250 falling edge where
    clk125 is high (before a B edge) the port is read, the values that the A edge before loaded. entries holds
    (k, word, valid, flag, locked, n), k the call then made and n the width of the word that the port took on
    that A edge (u_data.width_q: the mode in effect's 16, 8 or 4 bits); None where a signal is X."""

    def __init__(self, dut, bench):
        self.entries = []
        sigs = (dut.data_word, dut.data_valid, dut.data_flag, dut.data_locked)
        width_q = dut.u_data.width_q
        widths = {2: 16, 1: 8, 0: 4}
        clk125 = dut.clk125
        inner = bench.lane.cycle
        calls = bench.calls

        def cycle(*controls):
            if _value(clk125) == 1:
                self.entries.append((len(calls),) + tuple(_value(s) for s in sigs)
                                    + (widths.get(_value(width_q)),))
            return inner(*controls)

        bench.lane.cycle = cycle

    def valid(self, first_call=0, end_call=None):
        """(words, flags, locked) of the valid words read at calls first_call <= k < end_call (None: to the end);
        an entry whose valid is X counts as a word None (which dataport.bits_of_words refuses)."""
        words, flags, locked = [], [], []
        for k, w, v, f, lk, _ in self.entries:
            if k < first_call or (end_call is not None and k >= end_call):
                continue
            if v is None:
                words.append(None)
                flags.append(1)
                locked.append(0)
            elif v == 1:
                words.append(w)
                flags.append(f)
                locked.append(lk)
        return words, flags, locked

    def entries_between(self, first_call=0, end_call=None):
        """The entries (every word) read at calls first_call <= k < end_call."""
        return [e for e in self.entries if e[0] >= first_call and (end_call is None or e[0] < end_call)]

