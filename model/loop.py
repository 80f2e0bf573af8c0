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

The tracking mode (LOOP_CFG.HOLDOFF, off at reset: the specification's loop), as rtl/loop_holdoff.sv has it:
- Hold-off: a step taken blocks a second step in the same direction for the next HOLDOFF_WORDS (2) words'
  decisions; a step the other way is allowed (and blocks its own direction in turn). Why: a step reaches the
  rotators about three words after the first sample of the word that decided it, so the next two words were
  sampled before it took effect and still show the same error; acting on them again is what makes the
  specification's loop dither about 7 codes peak to peak. Engaged, the loop slews at most one code in
  HOLDOFF_WORDS + 1 words (1,302 ppm).
- Rate gate: engaged only while the sequencer tracks (the caller's `tracking`, the logic's state TRACK) and
  the net step count (up less down steps taken) over the last GATE_WORDS (256) words of tracking is at most
  GATE_LIMIT (72) in size, 72 / 256 codes a word = 1,099 ppm. It is judged every GATE_SUB_WORDS (64) words on
  the last four blocks of 64, counting each word's step taken a word later (the logic's registered step); out
  of TRACK the record is cleared, so that the gate is off at reset, during acquisition and for the first 256
  words of tracking. Above about 1,100 ppm the mode is off and the loop slews to 3,906 ppm as specified.
"""
import collections
import numbers

from model import codemap, modes

WORD_BITS = 16
THRESHOLD = 3  # a step needs early or late to lead by more than this
HOLDOFF_WORDS = 2      # tracking mode: words after a step in which a step the same way is blocked
GATE_SUB_WORDS = 64    # the rate gate's blocks of words
GATE_SUBS = 4          # blocks in its window: 256 words
GATE_WORDS = GATE_SUB_WORDS * GATE_SUBS
GATE_LIMIT = 72        # engaged while |up - down steps| over the window is at most this (1,099 ppm)


def bits_of(word, count=WORD_BITS, name="word"):
    """The bits of a word as a list of 0/1, bit 0 first: from an integer (bit i = element i) or a sequence."""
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
    early = late = 0
    prev = int(prev_d15)
    src = {"d": d, "e": e}
    for which, ie, idata in modes.pairs(mode):
        if d[idata] != prev:
            if src[which][ie] == prev:
                early += 1
            else:
                late += 1
        prev = d[idata]
    return early, late


def step(early, late):
    """+1 (delay the clock) if early - late > 3, -1 if late - early > 3, else 0."""
    for n, v in (("early", early), ("late", late)):
        if isinstance(v, bool) or not isinstance(v, numbers.Integral) or not 0 <= v <= WORD_BITS:
            raise ValueError(f"{n} is a vote count 0..16, not {v!r}")
    if early - late > THRESHOLD:
        return 1
    if late - early > THRESHOLD:
        return -1
    return 0


def step_lead(lead):
    """The step for a lead (early - late, any whole number): +1 above THRESHOLD, -1 below -THRESHOLD, else 0
    (FR's count carried over words: model.modes)."""
    if isinstance(lead, bool) or not isinstance(lead, numbers.Integral):
        raise ValueError(f"a lead is a whole number of votes, not {lead!r}")
    return 1 if lead > THRESHOLD else -1 if lead < -THRESHOLD else 0


class Loop:
    """The loop with the logic's pipeline latency, stepping all four rotators together.

    latency_words: whole 125 MHz words from a word's arrival to its step reaching the rotator controls. The
    code presented after word n has been pushed holds the steps of words 0 .. n - latency_words; latency 0 means
    a word's own step is in the controls given right after it. No default: the logic states its value.
    code, offset: the starting edge code (0..63) and the data offset (codes) of modes.rotator_codes.

    Driven word by word (word()) or one 250 MHz transfer at a time (cycle(), which pairs transfers 0-1, 2-3,
    ... in the order given, the first the older, as the logic's final 1:2 stage does).
    holdoff: the tracking mode (module docstring): False is the specification's loop (LOOP_CFG.HOLDOFF = 0,
    the logic's reset value), True the logic with LOOP_CFG.HOLDOFF = 1.
    mode: the data-rate mode (model.modes: 'qr', the reset value, 'hr' or 'fr'): the pairs the votes are read
    from, the rotators that take the offset, and in FR the lead carried over words until a decision (a lead
    beyond three, taken or blocked by the hold-off) clears it. The logic also clears it wherever its loop is
    held (a load or its ramp, LOOP_EN = 0), which this model, having neither, never is.
    """

    def __init__(self, latency_words, code=0, offset=0, holdoff=False, mode="qr"):
        if isinstance(latency_words, bool) or not isinstance(latency_words, numbers.Integral) or latency_words < 0:
            raise ValueError(f"the loop latency is a whole number of words >= 0, not {latency_words!r}")
        if not isinstance(holdoff, bool):
            raise ValueError(f"holdoff is True or False, not {holdoff!r}")
        self.mode = modes.check(mode)
        modes.rotator_codes(code, offset, mode)  # validates both
        self.holdoff = holdoff
        self.lead = 0                     # FR: the lead carried over words since the last decision
        self.hold_up = self.hold_dn = 0   # words in which a step up / down is still blocked
        self.prev_step = 0                # the step taken for the previous word (the logic's registered step)
        self.gate_word = 0                # words into the gate's present block
        self.gate_cur = 0                 # net steps counted in the present block
        self.gate_subs = []               # the last complete blocks' net steps, newest first (at most 3)
        self.gate_ok = False              # the last judged window's rate is low enough
        self.gate_net = 0                 # the last judged window's net steps (LOOP_CFG.NET)
        self.engaged_words = 0            # words decided with the hold-off engaged
        self.blocked = 0                  # steps that the hold-off blocked
        self.latency = int(latency_words)
        self.code = int(code)
        self.offset = int(offset)
        self.prev_d15 = 0
        self.pipe = collections.deque([0] * self.latency)
        self.half = None
        self.prev_code = self.code  # the code before the last word's step, and whether cycle() drives the loop
        self.cycled = False         # (controls(): the order of change, rtl/rot_ctrl.sv)
        self.words = 0
        self.trajectory = []  # (early, late, step decided, code after the word, engaged) for each word

    def engaged(self, tracking=True):
        """Whether the hold-off acts on the next word's decision (the mode on, tracking, the rate gate open)."""
        return self.holdoff and bool(tracking) and self.gate_ok

    def word(self, d_word, e_word, tracking=True):
        """Take one word; returns the step it decided (-1, 0, +1). The code moves by the step latency words later.

        tracking: whether the logic's sequencer is in TRACK where this word's step is taken (the rate gate's
        condition; the model bench's loop tracks throughout). It matters only with holdoff."""
        d = bits_of(d_word, name="d_word")
        early, late = votes(d, e_word, self.prev_d15, self.mode)
        self.prev_d15 = d[-1]
        if modes.ACCUMULATE[self.mode]:
            lead = self.lead + early - late
            s = step_lead(lead)
            self.lead = 0 if s else lead
        else:
            s = step(early, late)
        on = self.engaged(tracking)
        if on and ((s > 0 and self.hold_up) or (s < 0 and self.hold_dn)):
            s = 0
            self.blocked += 1
        self.engaged_words += on
        self._holdoff_update(s, tracking)
        self.pipe.append(s)
        self.prev_code = self.code
        self.code = (self.code + self.pipe.popleft()) % codemap.CODES
        self.words += 1
        self.trajectory.append((early, late, s, self.code, on))
        return s

    def _holdoff_update(self, s, tracking):
        """The hold-off's counters and the rate gate after a word whose step taken is s (as the logic's
        registers change on the edge that takes the step)."""
        self.hold_up = HOLDOFF_WORDS if s > 0 else max(self.hold_up - 1, 0)
        self.hold_dn = HOLDOFF_WORDS if s < 0 else max(self.hold_dn - 1, 0)
        if not tracking:
            self.gate_word = self.gate_cur = 0
            self.gate_subs = []
            self.gate_ok = False
        else:
            net = self.gate_cur + self.prev_step
            if self.gate_word == GATE_SUB_WORDS - 1:
                if len(self.gate_subs) == GATE_SUBS - 1:
                    self.gate_net = net + sum(self.gate_subs)
                    self.gate_ok = abs(self.gate_net) <= GATE_LIMIT
                self.gate_subs = ([net] + self.gate_subs)[:GATE_SUBS - 1]
                self.gate_cur = 0
            else:
                self.gate_cur = net
            self.gate_word = (self.gate_word + 1) % GATE_SUB_WORDS
        self.prev_step = s

    def cycle(self, d8, e8):
        """Take one 250 MHz transfer (8-bit D and E, bit 0 the oldest); every second one completes a word."""
        d = bits_of(d8, 8, "d8")
        e = bits_of(e8, 8, "e8")
        self.cycled = True
        if self.half is None:
            self.half = (d, e)
            return None
        (d0, e0), self.half = self.half, None
        return self.word(d0 + d, e0 + e)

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


class SecondOrderLoop(Loop):
    """A candidate for the loop that ships after lock: a second-order loop (a frequency accumulator beside the
    hold-off phase path) whose hold-off lets go after a sustained same-direction error. QR only. The RTL does
    not follow it (rtl/loop_holdoff.sv is Loop(holdoff=True)); it is a model option for the design
    (docs/loop.md), and it does not meet every target there.

    Each word gives one decision, the specification's (+1 when early leads late by more than three, -1 the other
    way). Phase path: while engaged, a step taken blocks a step the same way for the next HOLDOFF_WORDS (2)
    words (as the tracking mode); after RELEASE_RUN (8) decisions the same way in a row (words without a
    decision neither count nor break the run), the hold-off lets go for RELEASE_WORDS (80) words, renewed
    while runs keep reaching 8, and every decision steps, as in the specification's loop. Frequency path: F (in
    1/F_UNIT codes a word) adds KI (4) for each phase step up and takes 4 off for each step down, held within
    +-F_MAX (300: 1,144 ppm); PHI adds F every word and gives a step of one code at +-F_UNIT, at most one code a
    word in all (a frequency step that would make two waits, PHI held at one step's worth; one that meets a
    phase step the other way cancels it). At +-1000 ppm F settles near -+262 (0.256 codes a word), so the
    phase path only dithers about the crossings and needs no lag and no slewing.

    Why these numbers (model runs of the QR lane on the slow params of the clean-clone CI run of e1d6441,
    +-1000 ppm, seeds 1 and 2, 600 settling words; the runs in build/co/scratch/attempts.txt, build/co/cand300_a
    and _b; docs/loop.md): a release after 5 or 6 words released at +-1000 ppm too (margin 0.15 to 0.18 UI);
    after 14 or 17 words with no release time the slews at 0.5 to 2 MHz came too late (log10 BER -1.5 to -2);
    with 80 words of release time after a run of 8 every jitter point passed. The frequency path's limit and
    gain sit at an edge: F_MAX 280 failed the 5 MHz point (0.44 UI pp, -3.5) and 320 the 1 MHz one (2.18 UI
    pp, -2.1), 300 passed both; KI 2 and 3 learnt the offset too slowly (margin 0.18 to 0.23 UI), 6 and 8 failed
    5 MHz. A frequency path frozen while released never learnt the offset (margin 0.17 UI). margin_ui at
    offset 0 is 0.2999 (+1000 ppm 0.3096), short of 0.3 (docs/failures/loop-candidate-margin.md).

    The caller's tracking (the sequencer in TRACK) must hold for the candidate to act; out of it the loop is the
    specification's and the candidate's state (F, PHI, the run and the release time) is cleared.
    """

    HOLDOFF_WORDS = 2
    RELEASE_RUN = 8
    RELEASE_WORDS = 80
    F_UNIT = 1024
    KI = 4
    F_MAX = 300

    def __init__(self, latency_words, code=0, offset=0, holdoff=True, mode="qr"):
        if holdoff is not True:
            raise ValueError("SecondOrderLoop is a candidate for the tracking mode: holdoff must be True")
        if modes.check(mode) != "qr":
            raise ValueError(f"SecondOrderLoop is designed in QR alone, not {mode!r}")
        super().__init__(latency_words, code, offset, holdoff=True, mode=mode)
        self._clear()
        self.released_words = 0           # words decided with the hold-off let go

    def _clear(self):
        self.f = 0          # the frequency path's rate (1/F_UNIT codes a word)
        self.phi = 0        # its phase accumulator (1/F_UNIT codes)
        self.run = 0        # decisions the same way in a row
        self.run_dir = 0
        self.release = 0    # words of release left

    def word(self, d_word, e_word, tracking=True):
        if not tracking:
            self._clear()
            self.hold_up = self.hold_dn = 0
            d = bits_of(d_word, name="d_word")
            early, late = votes(d, e_word, self.prev_d15, self.mode)
            self.prev_d15 = d[-1]
            return self._take(early, late, step(early, late), False)
        d = bits_of(d_word, name="d_word")
        early, late = votes(d, e_word, self.prev_d15, self.mode)
        self.prev_d15 = d[-1]
        dec = step(early, late)
        if dec:
            self.run = self.run + 1 if dec == self.run_dir else 1
            self.run_dir = dec
        if self.run >= self.RELEASE_RUN:
            self.release = self.RELEASE_WORDS
        released = self.run >= self.RELEASE_RUN or self.release > 0
        self.release = max(self.release - 1, 0)
        sp = dec
        if not released and ((dec > 0 and self.hold_up) or (dec < 0 and self.hold_dn)):
            sp = 0
            self.blocked += 1
        # the frequency path
        self.phi += self.f
        sf = 1 if self.phi >= self.F_UNIT else -1 if self.phi <= -self.F_UNIT else 0
        s = sp + sf
        if abs(s) > 1:
            s = sp
            self.phi = max(-self.F_UNIT, min(self.F_UNIT, self.phi))
        else:
            self.phi -= self.F_UNIT * sf
        self.f = max(-self.F_MAX, min(self.F_MAX, self.f + self.KI * sp))
        self.hold_up = self.HOLDOFF_WORDS if sp > 0 else max(self.hold_up - 1, 0)
        self.hold_dn = self.HOLDOFF_WORDS if sp < 0 else max(self.hold_dn - 1, 0)
        self.released_words += released
        return self._take(early, late, s, not released)

    def _take(self, early, late, s, on):
        self.engaged_words += on
        self.pipe.append(s)
        self.prev_code = self.code
        self.code = (self.code + self.pipe.popleft()) % codemap.CODES
        self.words += 1
        self.trajectory.append((early, late, s, self.code, on))
        return s
