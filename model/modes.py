"""giquart's data-rate modes: which of the eight samplers' samples the logic reads as data and as edges.

The same eight samplers and four rotators serve three data rates by the roles the logic gives their samples
(von Bueren et al., "5.75 to 44 Gb/s Quarter Rate CDR with Data Rate Selection in 90 nm Bulk CMOS", section
III.B and Fig. 3). A 500 MHz cycle samples, 250 ps apart, E0 D0 E1 D1 E2 D2 E3 D3 (ROT0 CK, ROT1 CK, ROT2 CK,
ROT3 CK, then the four CKB); a 125 MHz word holds d[0..15] (D0 D1 D2 D3 of four cycles, time order) and
e[0..15] (E0..E3 likewise), bit 0 the oldest. The MODE register's field (rtl/reg_block.sv) selects:

- QR, 2 Gb/s (MODE 0, the reset value): 16 data/edge pairs a word, data d[i], its edge e[i] (the edge sample
  just before it). Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at
  c+24+offset (E0 on a crossing).
- HR, 1 Gb/s (MODE 1): the edge samples are not used; the even data samples act as edges and the odd ones as
  data, 8 pairs a word: data d[2j+1] (D1, D3: ROT3), its edge d[2j] (D0, D2: ROT1), j = 0..7. A UI is 32
  codes; the edge role is ROT1 at c+8 (no offset: D0 on a crossing) and the data ROT3 at c+24+offset, so that
  OFFSET moves the data samples against their edges as in QR (offset 0: half a UI after the edge).
- FR, 500 Mb/s (MODE 2): the odd data samples are alternately edge and data, 4 pairs a word: data d[4j+3]
  (D3: ROT3 CKB), its edge d[4j+1] (D1: ROT3 CK), j = 0..3. A UI is 64 codes, the whole rotator period: both
  roles are ROT3's two outputs, half a UI apart by construction, so no offset applies in FR (ROT1 at c+8,
  ROT3 at c+24: D1 on a crossing); OFFSET is held and takes effect again in QR or HR.
In every mode d[-1], the bit before a word's first pair, is the previous word's d[15], which is a data sample
in all three. ROT2 makes CLK250 and moves with the code in every mode; ROT0's samples (E0, E2) and ROT2's (E1,
E3) are read in QR alone, ROT1's in QR and HR.

The votes are the same in every mode (model.loop): early/late by the Alexander rule a pair. Each word is reduced
to one decision (von Bueren et al., section III.B: the edge detector "outputs a single early or late signal
after majority voting"): in QR a lead (early - late) of more than three, the specification's rule; in HR and FR
the majority, any lead (model.loop.THRESHOLDS). HR's eight pairs and FR's four lead by more than three only
where most of their bits change and vote alike, so a threshold of three there would throw most words'
decisions away (HR's loop slewed 2,584 ppm with it, FR needed its count carried over words). The loops then
accumulate decisions over words alike in every mode (model.loop: the specification's loop steps on each, the
tracking mode's phase path on two, its frequency path on its phase steps).
"""
import numbers

MODES = ("qr", "hr", "fr")
FIELD = {"qr": 0, "hr": 1, "fr": 2}          # the MODE register's value of each
RATE_BPS = {"qr": 2e9, "hr": 1e9, "fr": 0.5e9}
UI_S = {m: 1.0 / r for m, r in RATE_BPS.items()}
UI_CODES = {"qr": 16, "hr": 32, "fr": 64}     # codes in a UI (31.25 ps a code)
SAMPLERS = ("E0", "D0", "E1", "D1", "E2", "D2", "E3", "D3")
# the pairs of a word: (source of the edge sample, its index, index of the data sample in d[0..15])
PAIRS = {
    "qr": tuple(("e", i, i) for i in range(16)),
    "hr": tuple(("d", 2 * j, 2 * j + 1) for j in range(8)),
    "fr": tuple(("d", 4 * j + 1, 4 * j + 3) for j in range(4)),
}
# the samplers (index in SAMPLERS) that give the data and the edge roles
DATA_SAMPLERS = {"qr": (1, 3, 5, 7), "hr": (3, 7), "fr": (7,)}
EDGE_SAMPLERS = {"qr": (0, 2, 4, 6), "hr": (1, 5), "fr": (3,)}
# whether each rotator's code takes the data offset (ROT0..ROT3)
OFFSET_ON = {"qr": (False, True, False, True), "hr": (False, False, False, True),
             "fr": (False, False, False, False)}
NOMINAL_SHIFT = (0, 8, 16, 24)               # codes of ROT0..ROT3 after ROT0, offset aside
CODES = 64


def check(mode):
    """The mode's name ('qr', 'hr' or 'fr'); anything else raises ValueError."""
    if not isinstance(mode, str) or mode not in MODES:
        raise ValueError(f"a mode is one of {MODES}, not {mode!r}")
    return mode


def pairs(mode):
    return PAIRS[check(mode)]


def bits_per_word(mode):
    """Valid data bits a 125 MHz word: 16, 8 or 4."""
    return len(pairs(mode))


def data_bits(d, mode):
    """The data bits of a word (d[0..15], bit 0 first), oldest first: 16, 8 or 4 of them."""
    d = list(d)
    if len(d) != 16:
        raise ValueError(f"a word has 16 data samples, not {len(d)}")
    return [d[i] for _, _, i in pairs(mode)]


def rotator_codes(code, offset, mode="qr"):
    """The codes of ROT0..ROT3 for an edge code, a data offset and a mode (mod 64): QR c, c+8+offset, c+16,
    c+24+offset; HR the offset on ROT3 alone; FR on none."""
    check(mode)
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ValueError(f"a code is an integer 0..63, not {code!r}")
    if isinstance(offset, bool) or not isinstance(offset, numbers.Integral):
        raise ValueError(f"a data offset is an integer number of codes, not {offset!r}")
    return [(int(code) + s + (int(offset) if on else 0)) % CODES
            for s, on in zip(NOMINAL_SHIFT, OFFSET_ON[mode])]


def edge_rotator(mode):
    """(rotator, its code's shift from c) of the edge role's first sampler: QR ROT0 (0), HR ROT1 (8), FR ROT3
    (24); that sampler's clock is the rotator's CK."""
    j = EDGE_SAMPLERS[check(mode)][0]
    r = j % 4
    return r, NOMINAL_SHIFT[r]
