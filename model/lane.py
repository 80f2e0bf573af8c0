"""giquart's time-domain lane model: one 250 MHz cycle a call, for the logic's bench and the loop's dither.

LaneModel(params, ppm, seed, pattern, noise, rj_rms_s, start_phase_s).cycle(rot_se, rot_so, rot_w) -> (d8, e8).

Frame and timing (the transistor lane's, bench/lane.tcl): the transmitter's bit k starts at
    t_k = tx_t0 + start_phase + k UI_tx,   UI_tx = UI / (1 + ppm 1e-6)
(ppm > 0: the transmitter is faster than the receiver, so the data drift earlier and the loop must lower the
code). The receiver's 500 MHz cycle n samples, in time order E0 D0 E1 D1 E2 D2 E3 D3, at
    t = n T + ph0 + rot(u_r) + clk_delay + aperture_j + supply_gain dV(t) + rj N(0, 1)
with T = 2 ns, rot() the rotator's CK (E0 D0 E1 D1: ROT0..ROT3) or CKB (E2 D2 E3 D3) table at its code,
aperture_j sampler j's own aperture (apertures_s, its mismatch sample's), and dV the repeating droop record.
A frequency ramp (ramp=(ppm_end, first_bit, bits)): the offset moves linearly in the bit index from ppm
(to first_bit) to ppm_end (from first_bit + bits on), bit k starting at t_first + the integral of
UI / (1 + ppm(k') 1e-6) over k' from 0 to k (bit_start, bit_at, ppm_at). Sinusoidal jitter on the transmitter's
timing (sj=(amplitude_ui_pp, freq_hz, phase_rad)): bit k starts at its frame's time s_k (the above) plus
    J(s_k) = A/2 UI sin(2 pi f (s_k - t_first) + phase),
A in UI peak to peak of the mode's UI (params.ui_s), the phase that of bit 0; the bits keep their order while
pi A f UI < 1 (J's slope below 1), which LaneModel requires. bit_at inverts s + J(s) = t (fixed point, then
Newton). A rotator's code is unwrapped (u_r), so that a step from 63 to 0 moves its clock one code later, not
a period earlier; the rotators sit about 8 codes apart (ROT1 at c+8+offset, ...).
Each sampler decides Q = 1 when y(t) + n > its trip point, with y the front end's output (model.frontend) and n
Gaussian of the termination, buffer and sampler noise (seeded NumPy Generator).

Pipeline (rx/giquart_afe.sp, its ranks; t = 0 at E0's clock): a 500 MHz cycle's word is complete on RCK
(2.5 ns); the previous word is held on the next RCK; CLK250 comes from the divide-by-2 on RCKB, so it rises
half a period away from the words' changes and loads the older word to D0..D3 and the newer to D4..D7. The
logic takes at each CLK250 edge what the output flops took at the one before. In calls: call k samples the
500 MHz cycles 2k and 2k+1; the controls given at call k set the codes from cycle 2k + 1 on (the logic's
registers change just after the CLK250 edge, which falls between the pair's two cycles); the d8/e8 returned
at call k are the pair sampled at call k - 2. So the AFE's latency is 2 CLK250 cycles, and a control change at
call k first shows in D4..D7/E4..E7 of the value returned at call k + 2.
"""
import numbers

import numpy as np

from model import codemap, modes
from model.frontend import FrontEnd
from bench.measure.prbs import prbs7

AFE_LATENCY_CYCLES = 2
SAMPLERS = ("E0", "D0", "E1", "D1", "E2", "D2", "E3", "D3")   # time order in a 500 MHz cycle
ROTATOR_OF = (0, 1, 2, 3, 0, 1, 2, 3)                          # E0 ROT0 CK, D0 ROT1 CK, ... D3 ROT3 CKB
ON_CKB = (False, False, False, False, True, True, True, True)
NOMINAL_SHIFT = (0, 8, 16, 24)                                 # codes of ROT0..ROT3 after ROT0 (offset aside)


# crossing_delay's result for each front end a process has asked about, keyed by every parameter it reads
# (FrontEnd's and the UI, compared in full): it depends on nothing else, and a bench that makes many models of
# the same parameters (the logic bench: one model a case, 33 cases in one process, about 2 CPU s each) computes
# it once. Nothing is written out; each process computes its own.
_CROSSING_OF = {}


def _crossing_key(p):
    flat = lambda v: tuple(np.asarray(v, float).ravel().tolist())
    return (float(p.pulse_dt_s), flat(p.pulse_in_v), float(p.pulse_in_dc_v), flat(p.buf_in_v), flat(p.buf_out_v),
            float(p.buf_tau_s), float(p.buf_delay_s), float(p.ui_s))


# The first `count` bits of PRBS7 (x^7 + x^6 + 1) from `seed`, as bench/tx.py sends them: the one generator of
# the benches (bench/measure/prbs.py).
prbs7_bits = prbs7


def pattern_bits(pattern):
    """One period of the sent pattern: 'prbs7' (127 bits from seed 0x7F), 'constant' (a lane with no
    transitions: all ones), or a list of 0/1 (repeated)."""
    if isinstance(pattern, str):
        if pattern == "prbs7":
            return np.array(prbs7_bits(127), np.int8)
        if pattern == "constant":
            return np.ones(1, np.int8)
        raise ValueError(f"a pattern is 'prbs7', 'constant' or a list of bits, not {pattern!r}")
    bits = np.asarray(list(pattern))
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bit pattern is a non-empty list of 0/1")
    return bits.astype(np.int8)


class LaneModel:
    """The lane at one corner (params) with a frequency offset; one cycle() a CLK250 edge."""

    def __init__(self, params, ppm=0.0, seed=1, pattern="prbs7", noise=True, rj_rms_s=None, start_phase_s=0.0,
                 droop=True, ramp=None, sj=None):
        for name, v in (("ppm", ppm), ("start_phase_s", start_phase_s)):
            if isinstance(v, bool) or not isinstance(v, numbers.Real) or not np.isfinite(v):
                raise ValueError(f"{name} is a finite number, not {v!r}")
        self.p = params
        self.fe = FrontEnd(params)
        self.ppm = float(ppm)
        self.ui_tx = params.ui_s / (1.0 + self.ppm * 1e-6)   # the bit period at the start (all along without ramp)
        self.t_first = params.tx_t0_s + float(start_phase_s)
        self.ramp = None
        if ramp is not None:
            try:
                ppm_end, first, count = (float(x) for x in ramp)
            except (TypeError, ValueError):
                raise ValueError(f"ramp is (ppm_end, first_bit, bits), not {ramp!r}") from None
            if not (np.isfinite(ppm_end) and first >= 0 and count >= 1):
                raise ValueError(f"ramp is (ppm_end, first_bit >= 0, bits >= 1), not {ramp!r}")
            self.ramp = self._ramp_frame(ppm_end, first, count)
        self.sj = None if sj is None else self._sj_check(sj)
        self.bits = pattern_bits(pattern)
        self.rng = np.random.default_rng(seed)
        self.sigma_v = float(np.hypot(params.fe_noise_v, params.sampler_noise_v)) if noise else 0.0
        self.rj = params.rj_rms_s if rj_rms_s is None else float(rj_rms_s)
        if self.rj < 0:
            raise ValueError("rj_rms_s must not be negative")
        self.droop = droop
        self.ck = np.asarray(params.rot_ck_s)
        self.ckb = np.asarray(params.rot_ckb_s)
        self.offsets = np.asarray(params.offsets_v)
        self.droop_v = np.asarray(params.droop_v)
        self.droop_len = len(self.droop_v) * params.droop_dt_s
        self._offsets16 = np.tile(self.offsets, 2)   # the trip points of a call's two cycles
        self.k = 0              # calls so far
        self.u0 = None          # ROT0's unwrapped code
        self.codes_now = None   # the codes in effect (mod 64)
        self.pipe = []          # pairs sampled, awaiting output
        self.last_instants = None   # the 16 sampling instants of the last pair sampled (E0 D0 .. D3, twice)
        self.last_nominal = None    # the same without the random jitter
        self._crossing = None

    # --- the sent pattern
    def symbols(self, k):
        """a_k = +-1 of bits k (array); bits before 0 hold bit 0's level, as bench/tx.py holds it before t0."""
        k = np.asarray(k)
        b = self.bits[np.maximum(k, 0) % len(self.bits)]
        return 2.0 * b - 1.0

    def sent(self, k):
        """The bits sent (0/1) at indices k."""
        return ((self.symbols(k) + 1) / 2).astype(int)

    def _ramp_frame(self, ppm_end, k0, count):
        """The ramp's constants: the offset x = ppm 1e-6 moves linearly in the bit index k from x0 (k <= k0) to
        x1 (k >= k1 = k0 + count); the bit period is UI / (1 + x(k)), integrated over k (exactly, a log)."""
        ui = self.p.ui_s
        x0, x1 = self.ppm * 1e-6, ppm_end * 1e-6
        b = (x1 - x0) / count
        t0 = self.t_first + k0 * ui / (1 + x0)
        if b == 0:
            t1 = t0 + count * ui / (1 + x0)
        else:
            t1 = t0 + ui * np.log((1 + x1) / (1 + x0)) / b
        return {"x0": x0, "x1": x1, "b": b, "k0": k0, "k1": k0 + count, "t0": t0, "t1": t1, "ppm_end": ppm_end}

    def _sj_check(self, sj):
        """(amplitude_ui_pp, freq_hz, phase_rad) as floats; a garbled or unordered jitter raises ValueError."""
        try:
            items = list(sj)
        except TypeError:
            raise ValueError(f"sj is (amplitude_ui_pp, freq_hz, phase_rad), not {sj!r}") from None
        if len(items) != 3 or any(isinstance(x, bool) or not isinstance(x, numbers.Real) or not np.isfinite(x)
                                  for x in items):
            raise ValueError(f"sj is (amplitude_ui_pp, freq_hz, phase_rad), three finite numbers, not {sj!r}")
        a, f, ph = (float(x) for x in items)
        if a < 0 or f <= 0:
            raise ValueError(f"sj: the amplitude is >= 0 UI pp and the frequency > 0 Hz, not {a:g}, {f:g}")
        if np.pi * a * f * self.p.ui_s >= 1:
            raise ValueError(f"sj: {a:g} UI pp at {f:g} Hz reorders the bits (pi A f UI = "
                             f"{np.pi * a * f * self.p.ui_s:.3g}, must be below 1)")
        return a, f, ph

    def sj_offset(self, s):
        """J(s): the jitter's shift of a bit whose frame time is s (0 without jitter)."""
        s = np.asarray(s, float)
        if self.sj is None:
            return np.zeros_like(s)
        a, f, ph = self.sj
        return 0.5 * a * self.p.ui_s * np.sin(2 * np.pi * f * (s - self.t_first) + ph)

    def sj_phase(self, k):
        """The jitter's phase (rad, not wrapped) at bit k's frame time: 2 pi f (s_k - t_first) + phase."""
        if self.sj is None:
            raise ValueError("sj_phase: the lane has no sinusoidal jitter")
        a, f, ph = self.sj
        return 2 * np.pi * f * (self._frame_start(k) - self.t_first) + ph

    def bit_start(self, k):
        """The transmitter's bit k starts here (k may be fractional: the frame's continuous bit index), with the
        sinusoidal jitter's shift J of its frame time where the lane has one."""
        s = self._frame_start(k)
        if self.sj is None:
            return s
        return s + self.sj_offset(s)

    def bit_at(self, t):
        """The continuous bit index at time t (the inverse of bit_start)."""
        t = np.asarray(t, float)
        if self.sj is None:
            return self._frame_at(t)
        # s + J(s) = t: J's slope is below 1 in size, so the fixed point converges; Newton then polishes it
        a, f, _ = self.sj
        s = t.copy()
        for _ in range(4):
            s = t - self.sj_offset(s)
        w = 2 * np.pi * f
        for _ in range(4):
            ph = w * (s - self.t_first) + self.sj[2]
            g = s + 0.5 * a * self.p.ui_s * np.sin(ph) - t
            s = s - g / (1 + 0.5 * a * self.p.ui_s * w * np.cos(ph))
        if np.max(np.abs(s + self.sj_offset(s) - t), initial=0.0) > 1e-18:
            raise ValueError("bit_at: the jittered frame did not invert (sj too large)")
        return self._frame_at(s)

    def _frame_start(self, k):
        """The frame's start of bit k (ppm and ramp, no jitter)."""
        k = np.asarray(k, float)
        if self.ramp is None:
            return self.t_first + k * self.ui_tx
        r, ui = self.ramp, self.p.ui_s
        before = self.t_first + k * ui / (1 + r["x0"])
        if r["b"] == 0:
            during = r["t0"] + (k - r["k0"]) * ui / (1 + r["x0"])
        else:
            arg = np.maximum(1 + r["x0"] + r["b"] * (np.clip(k, r["k0"], r["k1"]) - r["k0"]), 1e-12)
            during = r["t0"] + ui * np.log(arg / (1 + r["x0"])) / r["b"]
        after = r["t1"] + (k - r["k1"]) * ui / (1 + r["x1"])
        return np.where(k <= r["k0"], before, np.where(k <= r["k1"], during, after))

    def _frame_at(self, s):
        """The continuous bit index at frame time s (the inverse of _frame_start)."""
        t = np.asarray(s, float)
        if self.ramp is None:
            return (t - self.t_first) / self.ui_tx
        r, ui = self.ramp, self.p.ui_s
        before = (t - self.t_first) * (1 + r["x0"]) / ui
        if r["b"] == 0:
            during = r["k0"] + (t - r["t0"]) * (1 + r["x0"]) / ui
        else:
            tc = np.clip(t, r["t0"], r["t1"])
            during = r["k0"] + (np.exp(r["b"] * (tc - r["t0"]) / ui) * (1 + r["x0"]) - 1 - r["x0"]) / r["b"]
        after = r["k1"] + (t - r["t1"]) * (1 + r["x1"]) / ui
        return np.where(t <= r["t0"], before, np.where(t <= r["t1"], during, after))

    def ppm_at(self, t):
        """The transmitter's offset (ppm) at time t (the frame's: the sinusoidal jitter aside)."""
        if self.ramp is None:
            return self.ppm
        r = self.ramp
        k = float(np.clip(self._frame_at(t), r["k0"], r["k1"]))
        return 1e6 * (r["x0"] + r["b"] * (k - r["k0"]))

    def waveform(self, t):
        """y at the sampler inputs at times t (noise-free), the sum over the bits that reach them."""
        t = np.atleast_1d(np.asarray(t, float))
        back = self.fe.bits_needed() + 2
        if self.ramp is None and self.sj is None:
            kmin = int(np.floor((t.min() - self.fe.delay - self.fe.s[-1] - self.t_first) / self.ui_tx)) - back
            kmax = int(np.floor((t.max() - self.t_first) / self.ui_tx)) + 1
        else:
            kmin = int(np.floor(self.bit_at(t.min() - self.fe.delay - self.fe.s[-1]))) - back
            kmax = int(np.floor(self.bit_at(t.max()))) + 1
        ks = np.arange(kmin, kmax + 1)
        return self.fe.out(t, self.bit_start(ks), self.symbols(ks))

    # --- the receiver's clocks
    def _unwrapped(self, codes):
        c0 = codes[0]
        if self.u0 is None:
            self.u0 = c0
        else:
            self.u0 += (c0 - self.u0 + 32) % 64 - 32
        out = []
        for r, c in enumerate(codes):
            rel = (c - self.u0 - NOMINAL_SHIFT[r] + 32) % 64 - 32
            out.append(self.u0 + NOMINAL_SHIFT[r] + rel)
        return out

    def clock_edges(self, unwrapped, n):
        """Nominal sampling instants of cycle n (E0 D0 E1 D1 E2 D2 E3 D3) before droop and jitter."""
        t = np.empty(8)
        for j in range(8):
            u = unwrapped[ROTATOR_OF[j]]
            table = self.ckb if ON_CKB[j] else self.ck
            t[j] = (n * codemap.PERIOD_S + self.p.ph0_s + table[u % 64] + codemap.PERIOD_S * (u // 64)
                    + self.p.clk_delay_s + self.p.apertures_s[j])
        return t

    def droop_at(self, t):
        """dV(t) of the repeating droop record (linear interpolation), 0 with droop off."""
        t = np.asarray(t, float)
        if not self.droop:
            return np.zeros_like(t)
        pos = np.mod(t, self.droop_len) / self.p.droop_dt_s
        i = np.floor(pos).astype(np.int64)
        f = pos - i
        n = len(self.droop_v)
        return self.droop_v[i % n] * (1 - f) + self.droop_v[(i + 1) % n] * f

    def _sample(self, instants):
        """Decisions at nominal instants (E0 .. D3 of one or more cycles): droop, then jitter, then noise."""
        t = instants + self.p.supply_gain_s_per_v * self.droop_at(instants)
        self.last_nominal = t
        if self.rj > 0:
            t = t + self.rj * self.rng.standard_normal(t.shape)
        y = self.waveform(t)
        if self.sigma_v > 0:
            y = y + self.sigma_v * self.rng.standard_normal(t.shape)
        trip = self._offsets16 if len(t) == 16 else np.tile(self.offsets, len(t) // 8)
        q = (y > trip).astype(int)
        return q, t

    def cycle(self, rot_se, rot_so, rot_w):
        """One CLK250 edge: the logic's controls in, (d8, e8) out (bit i = D_i / E_i, bit 0 the oldest)."""
        codes = codemap.unpack_phase(rot_se, rot_so, rot_w)   # a boundary's between word: its code's phase
        if self.codes_now is None:
            self.codes_now = codes
            u = self._unwrapped(codes)
            for k in range(-AFE_LATENCY_CYCLES, 0):
                self.pipe.append(self._pair(u, u, k))
        u_old = self._unwrapped(self.codes_now)
        u_new = self._unwrapped(codes)
        self.pipe.append(self._pair(u_old, u_new, self.k))
        self.codes_now = codes
        self.k += 1
        d, e = self.pipe.pop(0)
        return d, e

    def _pair(self, u_first, u_second, k):
        inst = np.concatenate([self.clock_edges(u_first, 2 * k), self.clock_edges(u_second, 2 * k + 1)])
        q, t = self._sample(inst)
        self.last_instants = t
        q0, q1 = q[:8], q[8:]
        d = q0[1::2].tolist() + q1[1::2].tolist()
        e = q0[0::2].tolist() + q1[0::2].tolist()
        return sum(b << i for i, b in enumerate(d)), sum(b << i for i, b in enumerate(e))

    # --- references for the logic's bench
    def crossing_delay_s(self):
        """Mean zero crossing at the sampler inputs after the bit boundary (noise-free, one PRBS7 period of the
        pattern at 0.5 ps, the circular mean folded on the UI). A pattern with no transitions has none: raises."""
        if self._crossing is None:
            key = _crossing_key(self.p)
            if key not in _CROSSING_OF:
                _CROSSING_OF[key] = crossing_delay(self.p, self.fe)
            self._crossing = _CROSSING_OF[key]
        return self._crossing

    def edge_code(self, cycle=0, mode="qr"):
        """The fractional edge code c (ROT0's, 0..64) that puts the mode's first edge sampler on a crossing of the
        data at 500 MHz cycle `cycle` (model.modes: QR E0 on ROT0 at c, HR D0 on ROT1 at c+8, FR D1 on ROT3 at
        c+24, each on its rotator's CK).

        Of the codes a UI apart, the smallest (for the rotator that carries the edge role). That sampler's
        instant is n T + ph0 + rot_ck(c + shift) + clk_delay + its aperture; a crossing is t_k + crossing_delay.
        The parameters must be the mode's (model.params.for_mode): the UI is theirs. With sinusoidal jitter the
        crossings are taken as shifted by the jitter at the cycle's time (J of the frame time t_cycle).
        """
        j = modes.EDGE_SAMPLERS[modes.check(mode)][0]
        _, shift = modes.edge_rotator(mode)
        t_cycle = cycle * codemap.PERIOD_S + self.p.ph0_s + self.p.clk_delay_s + self.p.apertures_s[j]
        cross0 = self.t_first + self.crossing_delay_s()
        if self.sj is not None:
            cross0 = cross0 + float(self.sj_offset(t_cycle))
        return (code_at_phase(self.ck, t_cycle, cross0, self.ui_tx) - shift) % 64

    def reference_codes(self, cycle=0, mode="qr"):
        """(edge code, data offset 0): the integer edge code nearest to edge_code(cycle, mode), mod 64."""
        return int(np.round(self.edge_code(cycle, mode))) % 64, 0

    def phase_errors_s(self, codes, cycle=0, mode="qr"):
        """Each sampler's signed distance (s), in the order E0 D0 E1 D1 E2 D2 E3 D3, from where it should be, for
        the codes of ROT0..ROT3 at 500 MHz cycle `cycle`: an edge sampler from the nearest crossing, a data
        sampler from the nearest eye centre (crossing + UI/2), folded into [-UI/2, UI/2). Positive: the sampler
        is late. No droop, no jitter. The codes are unwrapped next to the model's own (ROT0's code as the model
        holds it after its last call, or as given on a fresh model). mode (model.modes): which samplers are edges
        and which data; a sampler that the mode does not read gives nan."""
        modes.check(mode)
        role = [0.0 if j in modes.EDGE_SAMPLERS[mode] else 0.5 if j in modes.DATA_SAMPLERS[mode] else None
                for j in range(8)]
        codes = [int(c) for c in codes]
        for c in codes:
            codemap.decode(c)
        saved = self.u0
        try:
            u = self._unwrapped(codes)
        finally:
            self.u0 = saved
        t = self.clock_edges(u, cycle)
        if self.ramp is not None or self.sj is not None:
            # the nearest crossing (or eye centre) of the bits as sent, which are not evenly spaced in a ramp
            # or under sinusoidal jitter
            out = []
            for j, tj in enumerate(t):
                if role[j] is None:
                    out.append(float("nan"))
                    continue
                back = self.crossing_delay_s() + role[j] * self.p.ui_s
                k = np.round(self.bit_at(tj - back))
                out.append(float(tj - back - self.bit_start(k)))
            return out
        cross0 = self.t_first + self.crossing_delay_s()
        out = []
        for j, tj in enumerate(t):
            if role[j] is None:
                out.append(float("nan"))
                continue
            target = cross0 + role[j] * self.ui_tx
            out.append(float(fold(tj - target, self.ui_tx)))
        return out

    def cycles_done(self):
        """500 MHz cycles sampled so far (the next call samples cycles 2k and 2k + 1)."""
        return 2 * self.k


def fold(dt, ui):
    """dt folded into [-ui/2, ui/2)."""
    return (dt + 0.5 * ui) % ui - 0.5 * ui


def code_at_phase(table, t_cycle, cross0, ui):
    """The fractional code c in [0, 64) with t_cycle + table(c) on a crossing cross0 + k ui, smallest c first.

    table(c) is linearly interpolated between codes (and from code 63 to code 0 one period later).
    Where the transmitter's UI is a little longer than the rotator's period (FR, whose UI is the 2 ns period,
    at a negative offset: 2.002 ns at -1000 ppm), the 64 codes span a little less than a UI and a crossing may
    fall in the gap between code 63's next period and code 0: code 0, the nearer end, is taken (its error is
    within the gap, 2 ps at -1000 ppm). A table short of a UI by more than 1 % raises ValueError.
    """
    tab = np.append(np.asarray(table), table[0] + codemap.PERIOD_S)
    err = fold(t_cycle + tab - cross0, ui)
    for c in range(64):
        a, b = err[c], err[c + 1]
        if a == 0:
            return float(c)
        if a < 0 <= b and b - a < 0.5 * ui:
            return float(c + (-a) / (b - a))
    if tab[-1] - tab[0] >= 0.99 * ui and err[0] > 0 > err[-1]:
        return 0.0
    raise ValueError("no code puts the edge sampler on a crossing (the rotator table does not span a UI)")


def pattern_crossings(fe, bits, ui, dt=2e-12):
    """Zero crossings of y for one period of a repeated bit pattern (noise-free), bit n starting at n ui.

    y on a grid of dt (the front end's recursion), each sign change refined by three secant steps on
    FrontEnd.out (the relation the lane's samplers see). Returns (crossing times, index of the bit after each).
    """
    bits = np.asarray(bits, float)
    n = len(bits)
    n_pre = fe.bits_needed() + 2
    k = np.arange(-n_pre, n + n_pre)
    a = 2.0 * bits[np.mod(k, n)] - 1.0
    tk = k * ui
    count = int(n * ui / dt)
    y = fe.out_uniform(0.0, dt, count, tk, a)
    t = np.arange(count) * dt
    i = np.nonzero(np.sign(y[:-1]) * np.sign(y[1:]) < 0)[0]
    if len(i) == 0:
        raise ValueError("the waveform has no crossings")
    lo, hi = t[i], t[i + 1]
    ylo, yhi = fe.out(lo, tk, a), fe.out(hi, tk, a)
    for _ in range(3):
        tc = lo - ylo * (hi - lo) / (yhi - ylo)
        yc = fe.out(tc, tk, a)
        left = np.sign(yc) == np.sign(ylo)
        lo, ylo = np.where(left, tc, lo), np.where(left, yc, ylo)
        hi, yhi = np.where(left, hi, tc), np.where(left, yhi, yc)
    tc = lo - ylo * (hi - lo) / (yhi - ylo)
    return tc, np.round(tc / ui).astype(int)


def crossing_delay(params, fe=None):
    """Mean zero-crossing delay of y after the bit boundary over one PRBS7 period (noise-free): the circular
    mean of the crossings folded on the UI, in [0, UI)."""
    fe = fe or FrontEnd(params)
    ui = params.ui_s
    tc, _ = pattern_crossings(fe, prbs7_bits(127), ui)
    mean = np.angle(np.mean(np.exp(2j * np.pi * tc / ui))) / (2 * np.pi) * ui
    return float(mean % ui)
