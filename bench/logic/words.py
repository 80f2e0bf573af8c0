"""Helpers of giquart's logic bench: pairing 250 MHz transfers into words, unwrapping codes, rates.

Pure Python, no simulator: tests/test_logic_words.py tests them.
- A word is the transfer that the logic captures on an "A" clk250 edge (clk125 rises) and the one it captures
  on the "B" edge after it (giquart_logic's final 1:2 stage, rtl/demux_1to2.sv): d[7:0] the older transfer,
  d[15:8] the newer, bit 0 the oldest.
- The edge code is mod 64 and moves at most one code a word while the loop runs, so it unwraps to the nearest.
- A change of data-rate mode (rtl/README.md, "Data-rate modes") moves the data rotators' offsets, each a
  code a word at most, to 0 and then to the new mode's: ramp_path_ok judges such a path.
- A transmitter at ppm (bit period UI / (1 + ppm 1e-6), the model's convention) moves the data's crossings
  by -16 UI x ppm 1e-6 / (1 + ppm 1e-6) a 16-bit word of the receiver, i.e. -256 x / (1 + x) codes a word
  (16 codes a UI): a faster transmitter (ppm > 0) makes the loop lower the code.
"""
CODES = 64
CODES_PER_UI = 16
WORD_BITS = 16


def pair_words(transfers):
    """Words from (is_a_edge, d8, e8) transfers in call order: a list of (index, d16, e16).

    index is the position in `transfers` of the word's older transfer (the one on an A edge). Transfers before
    the first A edge are skipped; after it the edges must alternate A, B (else ValueError). A last A transfer
    with no B after it is left out.
    """
    words = []
    start = None
    for i, (is_a, d8, e8) in enumerate(transfers):
        for name, v in (("d8", d8), ("e8", e8)):
            if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < 256:
                raise ValueError(f"transfer {i}: {name} is an 8-bit integer, not {v!r}")
        if start is None:
            if is_a:
                start = i
            continue
        expect_a = (i - start) % 2 == 0
        if bool(is_a) != expect_a:
            raise ValueError(f"transfer {i}: edges do not alternate A, B after the first A edge at {start}")
        if not is_a:
            _, d_old, e_old = transfers[i - 1]
            words.append((i - 1, d_old | (d8 << 8), e_old | (e8 << 8)))
    return words


def unwrap(codes):
    """Codes mod 64 unwrapped: each step taken as the nearest of its values mod 64 (a move of 32 raises)."""
    out = []
    for i, c in enumerate(codes):
        if isinstance(c, bool) or not isinstance(c, int) or not 0 <= c < CODES:
            raise ValueError(f"code {i} is 0..63, not {c!r}")
        if not out:
            out.append(c)
            continue
        delta = (c - out[-1]) % CODES
        if delta == CODES // 2:
            raise ValueError(f"code {i}: a move of half the code range cannot be unwrapped")
        out.append(out[-1] + (delta if delta < CODES // 2 else delta - CODES))
    return out


def slope(values):
    """Least-squares slope of values against their index (per step); needs at least two values."""
    n = len(values)
    if n < 2:
        raise ValueError("a slope needs at least two values")
    mean_x = (n - 1) / 2.0
    mean_y = sum(values) / n
    sxy = sum((i - mean_x) * (v - mean_y) for i, v in enumerate(values))
    sxx = sum((i - mean_x) ** 2 for i in range(n))
    return sxy / sxx


def expected_rate(ppm):
    """Codes a word that the loop must move to follow a transmitter at ppm (negative: a faster transmitter)."""
    x = float(ppm) * 1e-6
    if not -0.5 < x < 0.5:
        raise ValueError(f"a frequency offset of {ppm} ppm is not plesiochronous")
    return -WORD_BITS * CODES_PER_UI * x / (1.0 + x)


def signed(value, bits):
    """A two's complement field of `bits` bits as a signed integer."""
    if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < (1 << bits):
        raise ValueError(f"a {bits}-bit field is 0..{(1 << bits) - 1}, not {value!r}")
    return value - (1 << bits) if value >> (bits - 1) else value


def ramp_path_ok(path, start, via, end):
    """Whether a path of (ROT1, ROT3) offsets (each after ROT0 less 8 and 24 codes), one entry wherever it
    changed (so one a word at most), goes from start to via and on to end, each rotator moving by one code at
    most between entries and one way only on each leg (start to via, via to end), ending at end. The offsets
    are whole numbers; an empty path, one not through via or not ending at end is not ok."""
    pts = [tuple(p) for p in path]
    for p in pts + [tuple(start), tuple(via), tuple(end)]:
        if len(p) != 2 or any(isinstance(v, bool) or not isinstance(v, int) for v in p):
            raise ValueError(f"an entry is (ROT1 offset, ROT3 offset) in whole codes, not {p!r}")
    if not pts or pts[0] != tuple(start) or pts[-1] != tuple(end) or tuple(via) not in pts:
        return False
    i = pts.index(tuple(via))
    for leg in (pts[:i + 1], pts[i:]):
        for r in range(2):
            steps = [b[r] - a[r] for a, b in zip(leg, leg[1:])]
            if any(abs(d) > 1 for d in steps) or (any(d > 0 for d in steps) and any(d < 0 for d in steps)):
                return False
    return True
