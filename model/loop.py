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
"""
import collections
import numbers

from model import codemap

WORD_BITS = 16
THRESHOLD = 3  # a step needs early or late to lead by more than this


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


def votes(d_word, e_word, prev_d15):
    """(early, late) of one word by the Alexander rule above; prev_d15 is the previous word's d[15] (0/1)."""
    d = bits_of(d_word, name="d_word")
    e = bits_of(e_word, name="e_word")
    if prev_d15 not in (0, 1) or isinstance(prev_d15, float):
        raise ValueError(f"prev_d15 is a bit 0/1, not {prev_d15!r}")
    early = late = 0
    prev = int(prev_d15)
    for i in range(WORD_BITS):
        if d[i] != prev:
            if e[i] == prev:
                early += 1
            else:
                late += 1
        prev = d[i]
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


class Loop:
    """The loop with the logic's pipeline latency, stepping all four rotators together.

    latency_words: whole 125 MHz words from a word's arrival to its step reaching the rotator controls. The
    code presented after word n has been pushed holds the steps of words 0 .. n - latency_words; latency 0 means
    a word's own step is in the controls given right after it. No default: the logic states its value.
    code, offset: the starting edge code (0..63) and the data offset (codes) of codemap.rotator_codes.

    Driven word by word (word()) or one 250 MHz transfer at a time (cycle(), which pairs transfers 0-1, 2-3,
    ... in the order given, the first the older, as the logic's final 1:2 stage does).
    """

    def __init__(self, latency_words, code=0, offset=0):
        if isinstance(latency_words, bool) or not isinstance(latency_words, numbers.Integral) or latency_words < 0:
            raise ValueError(f"the loop latency is a whole number of words >= 0, not {latency_words!r}")
        codemap.rotator_codes(code, offset)  # validates both
        self.latency = int(latency_words)
        self.code = int(code)
        self.offset = int(offset)
        self.prev_d15 = 0
        self.pipe = collections.deque([0] * self.latency)
        self.half = None
        self.words = 0
        self.trajectory = []  # (early, late, step decided, code after the word) for each word

    def word(self, d_word, e_word):
        """Take one word; returns the step it decided (-1, 0, +1). The code moves by the step latency words later."""
        d = bits_of(d_word, name="d_word")
        early, late = votes(d, e_word, self.prev_d15)
        self.prev_d15 = d[-1]
        s = step(early, late)
        self.pipe.append(s)
        self.code = (self.code + self.pipe.popleft()) % codemap.CODES
        self.words += 1
        self.trajectory.append((early, late, s, self.code))
        return s

    def cycle(self, d8, e8):
        """Take one 250 MHz transfer (8-bit D and E, bit 0 the oldest); every second one completes a word."""
        d = bits_of(d8, 8, "d8")
        e = bits_of(e8, 8, "e8")
        if self.half is None:
            self.half = (d, e)
            return None
        (d0, e0), self.half = self.half, None
        return self.word(d0 + d, e0 + e)

    def codes(self):
        """The codes of ROT0..ROT3 now."""
        return codemap.rotator_codes(self.code, self.offset)

    def controls(self):
        """(rot_se, rot_so, rot_w) now, as the logic's packed outputs."""
        return codemap.pack(self.codes())
