"""Compare the lane's received bits with the PRBS7 the transmitter sent.

The received stream is the words in time order, each word's bits D0..D7 in order. Received bit k is
compared with sent bit k + delay of prbs7(seed), the pattern taken modulo its period of 127. Every delay
in `delays` (default 0..126, which covers every alignment of the periodic pattern; a window of larger or
negative delays may be given) is tried, and the one with the fewest errors is returned; of equal counts
the first in `delays`. Polarity is not searched: an inverted stream gives about half its bits in error.
"""

from collections import namedtuple

import numpy as np

from .prbs import PERIOD, prbs7

Alignment = namedtuple("Alignment", "bits_checked bit_errors delay error_positions")


def flatten_words(words):
    """Words (cycles x bits, each row D0..D7) to one bit stream in time order."""
    words = np.asarray(words)
    if words.ndim != 2:
        raise ValueError(f"words must be a cycles x bits matrix, not of shape {words.shape}")
    return words.reshape(-1)


def compare_prbs7(received, min_bits, seed=0x7F, delays=range(PERIOD)):
    """Align received bits with prbs7(seed); return Alignment(bits_checked, bit_errors, delay, error_positions).

    Raises if fewer than min_bits bits were received or a received value is not 0 or 1.
    """
    rx = np.asarray(received).reshape(-1)
    if rx.size < min_bits:
        raise ValueError(f"{rx.size} bits received, need at least {min_bits}")
    if not np.all((rx == 0) | (rx == 1)):
        raise ValueError("received bits must be 0 or 1")
    delays = list(delays)
    if not delays:
        raise ValueError("no delay to search")
    sent = np.array(prbs7(PERIOD, seed))
    k = np.arange(rx.size)
    best = None
    for d in delays:
        errors = np.count_nonzero(rx != sent[(k + d) % PERIOD])
        if best is None or errors < best[0]:
            best = (errors, d)
    errors, delay = best
    positions = np.nonzero(rx != sent[(k + delay) % PERIOD])[0]
    return Alignment(int(rx.size), int(errors), int(delay), positions)
