"""giquart's loop: Alexander early/late votes of a 16-bit word, the step rule, and a loop with a latency.

Relations (von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk
CMOS", section III.B; giquart specification, the logic's description):
- A 125 MHz word holds 16 data bits d[0..15] and 16 edge bits e[0..15] in time order (bit 0 the oldest),
  from two consecutive 250 MHz transfers of D0..D7 / E0..E7 (the first transfer the older). e[i] is the edge
  sample at the boundary just before d[i]; d[-1] is the previous word's d[15].
- For each i with d[i-1] != d[i]: early if e[i] == d[i-1] (the edge sampler still saw the old bit, so the
  clock is early and the loop delays it: code + 1), late if e[i] == d[i] (code - 1).
- Step: +1 if early - late > 3, -1 if late - early > 3, else 0; at most one step a word; the code is mod 64.
  A larger code is a later clock (31.25 ps a code); one code a word is 31.25 ps / 8 ns = 3906 ppm of slew.

The data-rate modes reduce a word to one decision the same way (model.modes): a decision when the lead
(early - late) passes the mode's threshold, THRESHOLDS: QR three (the specification's rule), HR and FR none, the
word's majority (von Bueren et al., section III.B: "a single early or late signal after majority voting"; HR's
eight pairs and FR's four rarely lead by more than three).

The specification's loop (LOOP_CFG.HOLDOFF = 0, the logic's reset value): each word's decision is its step.

The tracking mode (LOOP_CFG.HOLDOFF = 1, which the firmware sets after lock: the loop that ships), as
rtl/loop_track.sv has it, a second-order loop acting while the sequencer tracks (the caller's `tracking`):
- Phase path, engaged: the decisions accumulate over words (the paper's loop filter, which "accumulates the
  incoming early and late bits"): ACC (-1..1) adds each decision, and a step is taken when it reaches
  TRACK_ACC_STEP (2) in size, ACC then clearing. After a step the next HOLDOFF_WORDS (2) words' decisions the
  same way are dropped (blocked): a step reaches the rotators some three words after the first sample of the
  word that decided it, so those words still show the error it corrects.
- Release: RELEASE_RUN (12) decisions the same way in a row (words with no decision neither count nor break
  the run; the blocked ones count) mean a sustained error that the engaged path cannot follow (sinusoidal
  jitter of large amplitude): the mode lets go for RELEASE_WORDS (120) words, renewed while such runs go on,
  and each decision is a step, as in the specification's loop; ACC stays clear.
- Frequency path: F (1/F_UNIT codes a word) adds F_KI (6) for each phase step up and takes 6 off for each step
  down, held within +-F_MAX (300: 1,144 ppm); PHI adds F every word and gives a frequency step of one code at
  +-F_UNIT. A word steps at most one code: a frequency step that meets a phase step the same way waits (PHI
  held at +-F_UNIT), one that meets a phase step the other way cancels it. At +-1000 ppm F settles near -+262
  (0.256 codes a word), so the phase path only corrects about the crossings and needs no sustained slewing.
- Out of TRACK (or with HOLDOFF 0) F, PHI, ACC, the hold-off, the run and the release clear: the loop is the
  specification's there.
Every state change depends on the words' decisions alone, not on whether the logic could take the step (the
logic's loads, their ramps and the offset's ramp hold a step; none happens while a lane tracks at a fixed
offset, which is where the model is used).
"""
import collections
import numbers

from model import codemap, modes

WORD_BITS = 16
THRESHOLD = 3  # QR: a step needs early or late to lead by more than this (the specification)
THRESHOLDS = {"qr": THRESHOLD, "hr": 0, "fr": 0}   # each mode's: HR and FR the word's majority
# the tracking mode (rtl/loop_track.sv's parameters)
TRACK_ACC_STEP = 2     # accumulated decisions for a phase step while engaged
HOLDOFF_WORDS = 2      # words after a phase step whose decisions the same way are dropped
RELEASE_RUN = 12       # decisions the same way in a row that release the mode
RELEASE_WORDS = 120    # words the release lasts after the last such decision
F_UNIT = 1024          # F and PHI in 1/F_UNIT code (a word)
F_KI = 6               # F's change a phase step
F_MAX = 300            # |F| at most: 300/1024 codes a word, 1,144 ppm


def bits_of(word, count=WORD_BITS, name="word"):
    """The bits of a word as a list of 0/1, bit 0 first: from an integer (bit i = element i) or a sequence."""
    if type(word) is int and 0 <= word < (1 << count):       # the common case first (the loop's own words)
        return [(word >> i) & 1 for i in range(count)]
    if isinstance(word, bool):
        raise ValueError(f"{name} is an integer or a sequence of {count} bits, not {word!r}")
    if isinstance(word, numbers.Integral):
        if not 0 <= word < (1 << count):
            raise ValueError(f"{name} is a {count}-bit unsigned integer, not {word}")
        return [(int(word) >> i) & 1 for i in range(count)]
    try:
        items = list(word)
        out = [int(b) for b in items]
    except (TypeError, ValueError):
        raise ValueError(f"{name} is an integer or a sequence of {count} bits, not {word!r}") from None
    if len(out) != count or any(isinstance(b, bool) or b != o or o not in (0, 1) for b, o in zip(items, out)):
        raise ValueError(f"{name} needs {count} bits of 0/1, got {items!r}")
    return out


def word_of(bits):
    """The integer whose bit i is bits[i]."""
    return sum(int(b) << i for i, b in enumerate(bits))


def votes(d_word, e_word, prev_d15, mode="qr"):
    """(early, late) of one word by the Alexander rule above; prev_d15 is the previous word's d[15] (0/1).

    mode (model.modes): which samples are the pairs' data and edges. QR: d[i] and e[i]; HR: d[2j+1] and its edge
    d[2j]; FR: d[4j+3] and its edge d[4j+1]; e_word is not read in HR and FR (but still checked). The bit before
    the first pair is prev_d15 in every mode."""
    d = bits_of(d_word, name="d_word")
    e = bits_of(e_word, name="e_word")
    if prev_d15 not in (0, 1) or isinstance(prev_d15, float):
        raise ValueError(f"prev_d15 is a bit 0/1, not {prev_d15!r}")
    return _votes(d, e, int(prev_d15), mode)


def _votes(d, e, prev, mode):
    """votes() on checked bit lists d and e and a previous bit prev (0/1)."""
    early = late = 0
    src = {"d": d, "e": e}
    for which, ie, idata in modes.pairs(mode):
        if d[idata] != prev:
            if src[which][ie] == prev:
                early += 1
            else:
                late += 1
        prev = d[idata]
    return early, late


def step(early, late, mode="qr"):
    """A word's decision in a mode: +1 (delay the clock) if early - late passes THRESHOLDS[mode], -1 if late -
    early does, else 0 (QR: a lead of more than three, the specification's rule; HR and FR: the majority)."""
    for n, v in (("early", early), ("late", late)):
        if type(v) is int and 0 <= v <= WORD_BITS:
            continue
        if isinstance(v, bool) or not isinstance(v, numbers.Integral) or not 0 <= v <= WORD_BITS:
            raise ValueError(f"{n} is a vote count 0..16, not {v!r}")
    t = THRESHOLDS[modes.check(mode)]
    if early - late > t:
        return 1
    if late - early > t:
        return -1
    return 0


class Loop:
    """The loop with the logic's pipeline latency, stepping all four rotators together.

    latency_words: whole 125 MHz words from a word's arrival to its step reaching the rotator controls. The
    code presented after word n has been pushed holds the steps of words 0 .. n - latency_words; latency 0 means
    a word's own step is in the controls given right after it. No default: the logic states its value.
    code, offset: the starting edge code (0..63) and the data offset (codes) of modes.rotator_codes.

    Driven word by word (word()) or one 250 MHz transfer at a time (cycle(), which pairs transfers 0-1, 2-3,
    ... in the order given, the first the older, as the logic's final 1:2 stage does).
    holdoff: False is the specification's loop (LOOP_CFG.HOLDOFF = 0, the logic's reset value), True the
    tracking mode (LOOP_CFG.HOLDOFF = 1: the module docstring's second-order loop), acting on the words
    decided while the caller's `tracking` holds.
    mode: the data-rate mode (model.modes: 'qr', the reset value, 'hr' or 'fr'): the pairs the votes are read
    from, the decision's threshold (THRESHOLDS) and the rotators that take the offset.
    """

    def __init__(self, latency_words, code=0, offset=0, holdoff=False, mode="qr"):
        if isinstance(latency_words, bool) or not isinstance(latency_words, numbers.Integral) or latency_words < 0:
            raise ValueError(f"the loop latency is a whole number of words >= 0, not {latency_words!r}")
        if not isinstance(holdoff, bool):
            raise ValueError(f"holdoff is True or False, not {holdoff!r}")
        self.mode = modes.check(mode)
        modes.rotator_codes(code, offset, mode)  # validates both
        self.holdoff = holdoff
        self._clear()
        self.engaged_words = 0            # words decided with the tracking mode engaged (not released)
        self.released_words = 0           # words decided with it released
        self.blocked = 0                  # decisions that the hold-off dropped
        self.latency = int(latency_words)
        self.code = int(code)
        self.offset = int(offset)
        self.prev_d15 = 0
        self.pipe = collections.deque([0] * self.latency)
        self.half = None
        self.prev_code = self.code  # the code before the last word's step, and whether cycle() drives the loop
        self.cycled = False         # (controls(): the order of change, rtl/rot_ctrl.sv)
        self.words = 0
        # (early, late, step, code after the word, engaged, released, F after the word) for each word
        self.trajectory = []

    def _clear(self):
        """The tracking mode's state, cleared (reset, out of TRACK, HOLDOFF 0)."""
        self.f = 0                        # the frequency path's rate (1/F_UNIT codes a word): LOOP_CFG.FREQ
        self.phi = 0                      # its phase (1/F_UNIT codes)
        self.acc = 0                      # the phase path's accumulated decisions
        self.hold_up = self.hold_dn = 0   # words in which a decision up / down is still dropped
        self.run = 0                      # decisions the same way in a row
        self.run_dir = 0
        self.release = 0                  # words of release left after this one

    def engaged(self, tracking=True):
        """Whether the tracking mode acts and is not released now, as LOOP_CFG.ENGAGED reads between words."""
        return self.holdoff and bool(tracking) and not self.released(tracking)

    def released(self, tracking=True):
        """Whether the tracking mode acts and is released now (LOOP_CFG.RELEASED between words)."""
        return self.holdoff and bool(tracking) and self.release > 0

    def word(self, d_word, e_word, tracking=True):
        """Take one word; returns the step it decided (-1, 0, +1). The code moves by the step latency words later.

        tracking: whether the logic's sequencer is in TRACK where this word's step is taken (the tracking
        mode acts only there; the model bench's loop tracks throughout). It matters only with holdoff."""
        d = bits_of(d_word, name="d_word")
        early, late = _votes(d, bits_of(e_word, name="e_word"), self.prev_d15, self.mode)
        self.prev_d15 = d[-1]
        dec = step(early, late, self.mode)
        on = rel = False
        if not (self.holdoff and tracking):
            self._clear()
            s = dec
        else:
            s, rel = self._track(dec)
            on = not rel
        self.engaged_words += on
        self.released_words += rel
        self.pipe.append(s)
        self.prev_code = self.code
        self.code = (self.code + self.pipe.popleft()) % codemap.CODES
        self.words += 1
        self.trajectory.append((early, late, s, self.code, on, rel, self.f))
        return s

    def _track(self, dec):
        """The tracking mode's step for a word whose decision is dec, and whether it was released."""
        if dec:
            self.run = self.run + 1 if dec == self.run_dir else 1
            self.run_dir = dec
        if self.run >= RELEASE_RUN:
            self.release = RELEASE_WORDS
        rel = self.release > 0
        self.release = max(self.release - 1, 0)
        sp = 0                                        # the phase path's step
        if rel:
            sp = dec
            self.acc = 0
        elif (dec > 0 and self.hold_up) or (dec < 0 and self.hold_dn):
            self.blocked += 1
        elif dec:
            self.acc += dec
            if abs(self.acc) >= TRACK_ACC_STEP:
                sp = 1 if self.acc > 0 else -1
                self.acc = 0
        self.phi += self.f                            # the frequency path
        sf = 1 if self.phi >= F_UNIT else -1 if self.phi <= -F_UNIT else 0
        if sf and sf == sp:
            s = sp                                    # the frequency step waits a word
            self.phi = max(-F_UNIT, min(F_UNIT, self.phi))
        else:
            s = sp + sf                               # alone, or cancelled by a phase step the other way
            self.phi -= F_UNIT * sf
        self.f = max(-F_MAX, min(F_MAX, self.f + F_KI * sp))
        self.hold_up = HOLDOFF_WORDS if sp > 0 else max(self.hold_up - 1, 0)
        self.hold_dn = HOLDOFF_WORDS if sp < 0 else max(self.hold_dn - 1, 0)
        return s, rel

    def cycle(self, d8, e8):
        """Take one 250 MHz transfer (8-bit D and E, bit 0 the oldest); every second one completes a word."""
        d = word_of(bits_of(d8, 8, "d8"))
        e = word_of(bits_of(e8, 8, "e8"))
        self.cycled = True
        if self.half is None:
            self.half = (d, e)
            return None
        (d0, e0), self.half = self.half, None
        return self.word(d0 | d << 8, e0 | e << 8)

    def codes(self):
        """The codes of ROT0..ROT3 now."""
        return modes.rotator_codes(self.code, self.offset, self.mode)

    def controls(self):
        """(rot_se, rot_so, rot_w) now, as the logic's packed outputs.

        Driven by cycle(), as the logic presents them after the next transfer's clk250 edge: the last word's
        step has its selectors from the A edge (the next transfer is a word's first) and its cells from the B
        edge (the next is a word's second), codemap.pack_sequenced. Driven by word() alone, the code's own
        (settled) controls."""
        if not self.cycled:
            return codemap.pack(self.codes())
        return codemap.pack_sequenced(modes.rotator_codes(self.prev_code, self.offset, self.mode), self.codes(),
                                      "A" if self.half is None else "B")


# --- the loop latency, by its parts (the time-domain lane model's frame, model/lane.py, and the logic's
# pipeline, rtl/giquart_logic.sv). Call k of the lane samples 500 MHz cycles 2k and 2k + 1 (2 ns each, E0 D0 E1
# D1 E2 D2 E3 D3 at 0.25 ns steps, so a cycle's samples lie 0.875 ns after its start on average); clk250 edge k
# falls between them, at 4k + 2 ns. Word n is the transfers that the logic captures on A edge 2n (sampled by
# call 2n - 2) and B edge 2n + 1 (sampled by call 2n - 1): cycles 4n - 4 .. 4n - 1, their mean instant
# 8n - 4.125 ns.
LATENCY_PARTS_NS = {
    # from the word's mean sampling instant to clk250 edge 2n - 1, between the newer transfer's two cycles
    "sampling": 2.125,
    # the AFE's two retiming cycles: the transfer sampled by call k reaches the logic on clk250 edge k + 2
    "afe_retiming": 8.0,
    # the logic: B edge 2n + 1 (the newer transfer captured) to A edge 2n + 4, where the step's code and every
    # rotator control change (vote_pipe's counts on A edge 2n + 2, loop_step, code_counter and rot_ctrl's
    # flops on A edge 2n + 4): three clk250 cycles
    "logic": 12.0,
    # the launch: the controls after edge 2n + 4 set the rotators' codes from cycle 4n + 9, which starts at
    # that edge (the rotator's and clock buffer's own delay is in the lane's clock delay, not counted here)
    "launch": 0.0,
}
# a step across an octant boundary: the selectors change on the A edge, the interpolator's cells on the next B
# edge (rtl/rot_ctrl.sv), half a word later
BOUNDARY_EXTRA_NS = 4.0


def latency_ns(boundary=False):
    """The loop latency from a word's mean sampling instant to the rotators' new code (ns): 22.125 ns (2.77
    words of 8 ns) within an octant, 26.125 ns (3.27 words) across an octant boundary."""
    if not isinstance(boundary, bool):
        raise ValueError(f"boundary is True or False, not {boundary!r}")
    return sum(LATENCY_PARTS_NS.values()) + (BOUNDARY_EXTRA_NS if boundary else 0.0)
