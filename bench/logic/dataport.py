"""The logic's data output against PRBS7 itself (pure Python and numpy: no simulator, and not the RTL's checker;
tests/test_logic_dataport.py tests it).

The bench transmitter's pattern is PRBS7, x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6] (bench/tx.py, model.lane),
period 127. SEQ is one period of it, generated here from the all-ones state. The port (rtl/data_gather.sv)
gives 16-bit words, bit 0 the oldest, where data_valid is 1; a DataMonitor (harness.py) records them with
data_flag and data_locked.

measure(bits) aligns a bit stream to SEQ at the phase that matches most of its first MIN_BITS bits (every one
of the 127 tried: a wrong bit among them still leaves that phase far ahead of any other, which matches about
half), and counts the bits that differ from SEQ read on from there to the end (errors). A stream in which a bit was lost or repeated,
or whose words' bits are in the wrong order, follows no single phase: after the fault about half its bits
differ. Where the first error is followed by 32 bits that match SEQ one place further on (a bit lost) or one
place back (a bit repeated), slip says which (+1, -1; 0 where neither or no error).

segments(words, flags) splits a run of valid words at its flagged words (the flagged word starts a new
segment, and is measured with it: the flag says only that its bits may not follow the last word's); each
segment is measured alone, and the shift between two segments is how far the second's phase lies from where
the first's would have continued, in bits, -63..63 (+1: a bit lost between them, -1: one repeated).
"""
import numpy as np

PERIOD = 127
MIN_BITS = 32       # fewer bits than this do not fix a phase of a 127-bit sequence well enough to measure


def prbs7(n, state=0x7F):
    """n bits of PRBS7 (b[k] = b[k-7] xor b[k-6]) after the 7-bit state (bit j the bit 7 - j before the first;
    0 is the lock-up state, a ValueError)."""
    if not 0 < state < 128:
        raise ValueError(f"a PRBS7 state is 1..127, not {state}")
    hist = [(state >> (6 - j)) & 1 for j in range(7)]   # oldest first
    out = []
    for _ in range(n):
        b = hist[-7] ^ hist[-6]
        out.append(b)
        hist.append(b)
    return out


SEQ = np.array(prbs7(PERIOD), dtype=np.uint8)


def bits_of_words(words, n=16):
    """The bits of words (n bits each, bit 0 the oldest) in time order. A word that is not an int in
    0..2^n - 1 (None from an X, a negative, too wide) is a ValueError."""
    out = []
    for k, w in enumerate(words):
        if not isinstance(w, (int, np.integer)) or isinstance(w, bool) or not 0 <= w < (1 << n):
            raise ValueError(f"word {k} ({w!r}) is not an {n}-bit value")
        out.extend((int(w) >> j) & 1 for j in range(n))
    return out


def _as_bits(bits):
    arr = np.asarray(list(bits))
    if arr.ndim != 1 or arr.size and not np.isin(arr, (0, 1)).all():
        raise ValueError("bits must be a flat sequence of 0 and 1")
    return arr.astype(np.uint8)


def _errors_at(arr, phase):
    ref = SEQ[(phase + np.arange(arr.size)) % PERIOD]
    return arr != ref


def measure(bits):
    """dict(bits, errors, phase, first_error, slip) of a bit stream against SEQ (above). Fewer than MIN_BITS bits
    is a ValueError: such a stream is missing, not clean."""
    arr = _as_bits(bits)
    if arr.size < MIN_BITS:
        raise ValueError(f"{arr.size} bits: at least {MIN_BITS} are needed to measure against PRBS7")
    idx = (np.arange(PERIOD)[:, None] + np.arange(MIN_BITS)[None, :]) % PERIOD
    miss = (SEQ[idx] != arr[None, :MIN_BITS]).sum(axis=1)
    phase = int(np.argmin(miss))
    err = _errors_at(arr, phase)
    errors = int(err.sum())
    first = int(np.argmax(err)) if errors else None
    slip = 0
    if first is not None:
        tail = arr[first:first + 32]
        if tail.size == 32:
            for s in (1, -1):
                ref = SEQ[(phase + first + s + np.arange(32)) % PERIOD]
                if (tail == ref).all():
                    slip = s
                    break
    return dict(bits=int(arr.size), errors=errors, phase=phase, first_error=first, slip=slip)


def segments(words, flags, n=16):
    """The valid words split at their flags, each segment measured: a list of dict(start (the index of its
    first word), words, and measure()'s figures; shift: against the segment before, None for the first).
    words and flags are equal-length lists (the port's valid words in order, and their data_flag)."""
    words, flags = list(words), list(flags)
    if len(words) != len(flags):
        raise ValueError(f"{len(words)} words and {len(flags)} flags")
    if not words:
        raise ValueError("no valid words")
    bounds = [0] + [k for k in range(1, len(words)) if flags[k]] + [len(words)]
    out, prev = [], None
    for a, b in zip(bounds, bounds[1:]):
        m = measure(bits_of_words(words[a:b], n))
        m.update(start=a, words=b - a, shift=None)
        if prev is not None:
            expect = (prev["phase"] + (a - prev["start"]) * n) % PERIOD
            m["shift"] = int((m["phase"] - expect + 63) % PERIOD - 63)
        out.append(m)
        prev = m
    return out


def expected_shift(offset_from, offset_to, ui_codes):
    """Bits lost (+) or repeated (-) when the data samplers move from one offset to another (codes; offset 0 at
    the centre of the bit, half a UI from the crossings): the bit each samples is floor((offset + UI / 2) / UI)
    places on. Offsets on a crossing (offset + UI / 2 a multiple of the UI) are a ValueError: they sample no bit."""
    def place(off):
        q, r = divmod(off + ui_codes // 2, ui_codes)
        if r == 0:
            raise ValueError(f"offset {off} lies on a crossing (UI {ui_codes} codes)")
        return q
    return place(offset_to) - place(offset_from)


def window(words, flags, locked, words_seen, per_valid):
    """(ok, figures) of the data output over a window of a tracking lane: the valid words' list (words, their
    flags and data_locked), the 125 MHz words the window held (words_seen) and the words a valid word takes in
    the mode (1 QR, 2 HR, 4 FR). ok: a valid word every per_valid words (the window's count, to one), none
    flagged, locked at every one, and their bits one run of PRBS7 (measure: 0 errors, 16 bits a word). A
    window with too few bits, or an X on the port, is not ok (its figures say why)."""
    fig = dict(valid_words=len(words), words=words_seen, flagged=sum(1 for f in flags if f),
               unlocked=sum(1 for lk in locked if lk != 1))
    try:
        m = measure(bits_of_words(words))
    except ValueError as e:
        fig.update(bits=0, errors=None, reason=str(e))
        return False, fig
    fig.update(bits=m["bits"], errors=m["errors"], first_error=m["first_error"], slip=m["slip"])
    want = words_seen // per_valid
    ok = (m["errors"] == 0 and m["bits"] == 16 * len(words) and abs(len(words) - want) <= 1
          and fig["flagged"] == 0 and fig["unlocked"] == 0)
    return ok, fig
