"""bench/logic/activity.py: the gate-level replay's log read with known answers; missing, repeated or garbled
lines and an error line fail."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import activity  # noqa: E402

LOG = """VCD info: dumpfile build/activity.vcd opened for output.
samples 3355
mismatches 2
window 5230000 13422000
tb_activity.sv:78: $finish called at 13422000 (1ps)
"""


def test_known_answer():
    assert activity.parse_tb_log(LOG) == (3355, 2, (5230000, 13422000))


def test_missing_or_repeated_lines_fail():
    with pytest.raises(ValueError, match="'samples N'"):
        activity.parse_tb_log(LOG.replace("samples 3355\n", ""))
    with pytest.raises(ValueError, match="'mismatches N'"):
        activity.parse_tb_log(LOG + "mismatches 0\n")
    with pytest.raises(ValueError, match="'window T0 T1'"):
        activity.parse_tb_log(LOG.replace("window 5230000 13422000", "window 5230000"))


def test_empty_window_or_error_fails():
    # the window's ends swapped: empty
    with pytest.raises(ValueError, match="empty"):
        activity.parse_tb_log(LOG.replace("window 5230000 13422000", "window 13422000 5230000"))
    with pytest.raises(ValueError, match="ends before"):
        activity.parse_tb_log("ERROR tb_activity: stim.txt ends before the window's end 13422000 ps\n" + LOG)
    with pytest.raises(ValueError):
        activity.parse_tb_log("")


def prbs7_words(count, n=16, seed=0x7F):
    """count words of PRBS7 (b[k] = b[k-7] xor b[k-6]), n bits each, bit 0 the oldest."""
    bits = [(seed >> j) & 1 for j in range(7)]
    while len(bits) < count * n:
        bits.append(bits[-7] ^ bits[-6])
    return [sum(bits[w * n + j] << j for j in range(n)) for w in range(count)]


def test_prbs7_breaks_known_answers():
    words = prbs7_words(64)
    assert activity.prbs7_breaks(words) == (0, 64 * 16 - 7)
    # one wrong bit inside the stream breaks exactly three relations (its own, and those 6 and 7 bits later)
    flipped = list(words)
    flipped[20] ^= 1 << 5
    assert activity.prbs7_breaks(flipped) == (3, 64 * 16 - 7)
    # the very first bit enters one relation only (k = 7)
    first = list(words)
    first[0] ^= 1
    assert activity.prbs7_breaks(first)[0] == 1


def test_prbs7_breaks_catches_order_and_pattern():
    words = prbs7_words(32)
    # the bits read in the other order (bit 15 taken as the oldest): many relations broken
    reversed_bits = [int(format(w, "016b")[::-1], 2) for w in words]
    assert activity.prbs7_breaks(reversed_bits)[0] > 50
    # all ones breaks every relation (1 xor 1 = 0)
    assert activity.prbs7_breaks([0xFFFF] * 8)[0] == 8 * 16 - 7


def test_prbs7_breaks_unknown_or_garbled_words():
    words = prbs7_words(8)
    assert activity.prbs7_breaks(words[:3] + [-1] + words[4:])[0] >= 16
    with pytest.raises(ValueError):
        activity.prbs7_breaks(words[:3] + [1 << 16] + words[4:])
    with pytest.raises(ValueError):
        activity.prbs7_breaks([-2])
    assert activity.prbs7_breaks([]) == (0, 0)
