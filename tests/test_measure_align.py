"""Alignment of received words with the sent PRBS7."""

import numpy as np
import pytest

from measure.align import compare_prbs7, flatten_words
from measure.prbs import prbs7


def received(count, delay, seed=127):
    return np.array(prbs7(count + delay, seed)[delay:])


def test_flatten_is_time_order_d0_first():
    words = np.array([[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 0, 1]])
    assert list(flatten_words(words)) == [1] + [0] * 14 + [1]


@pytest.mark.parametrize("delay", [0, 1, 77, 126, 127 + 40, 1000])
def test_delayed_copy_matches_at_its_delay(delay):
    result = compare_prbs7(received(300, delay), min_bits=254, seed=127)
    assert (result.bits_checked, result.bit_errors, result.delay) == (300, 0, delay % 127)
    assert result.error_positions.size == 0


def test_words_through_flatten_match():
    words = received(256, 5, seed=0x35).reshape(32, 8)
    result = compare_prbs7(flatten_words(words), min_bits=254, seed=0x35)
    assert (result.bit_errors, result.delay) == (0, 5)
    # words read D7 first, or taken column by column, do not match
    assert compare_prbs7(flatten_words(words[:, ::-1]), min_bits=254, seed=0x35).bit_errors > 60
    assert compare_prbs7(words.T.reshape(-1), min_bits=254, seed=0x35).bit_errors > 60


def test_planted_errors_counted_at_their_positions():
    rx = received(400, 33)
    rx[[10, 257]] ^= 1
    result = compare_prbs7(rx, min_bits=254)
    assert (result.bit_errors, result.delay) == (2, 33)
    assert list(result.error_positions) == [10, 257]


def test_inverted_copy_is_not_a_match():
    rx = 1 - received(127 * 4, 9)
    result = compare_prbs7(rx, min_bits=254)
    # inverted PRBS7 against any shift of itself disagrees on 63 of 127 bits (127 at shift 0)
    assert result.bit_errors == 63 * 4


def test_window_of_delays():
    rx = received(300, 150)
    assert compare_prbs7(rx, min_bits=254, delays=range(140, 160)).delay == 150
    # a window that misses the alignment finds errors, never a false match
    assert compare_prbs7(rx, min_bits=254, delays=range(0, 20)).bit_errors > 100


def test_too_few_bits_or_bad_values_raise():
    with pytest.raises(ValueError, match="253 bits received"):
        compare_prbs7(received(253, 0), min_bits=254)
    with pytest.raises(ValueError):
        compare_prbs7([], min_bits=1)
    rx = received(300, 0)
    rx[3] = 2
    with pytest.raises(ValueError, match="0 or 1"):
        compare_prbs7(rx, min_bits=254)
