"""bench/logic/dataport.py: the data output's measurement against PRBS7 with known answers; a dropped bit, a
repeated bit, a swapped bit order and a flipped bit each fail; missing or garbled input fails."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
sys.path.insert(0, str(ROOT))
import dataport  # noqa: E402
from bench.measure.prbs import prbs7 as tx_prbs7  # noqa: E402


def words_of(bits, n=16):
    assert len(bits) % n == 0
    return [sum(b << j for j, b in enumerate(bits[k:k + n])) for k in range(0, len(bits), n)]


def stream(nbits, start=0):
    seq = list(dataport.SEQ)
    return [int(seq[(start + k) % 127]) for k in range(nbits)]


def test_sequence_known_answer():
    # x^7 + x^6 + 1 from the all-ones state: the first bits are those of the bench transmitter
    # (bench/tx.py's generator, written apart), period 127 with 64 ones, every 7-bit window once
    assert dataport.prbs7(20) == tx_prbs7(20)
    assert dataport.prbs7(254)[127:] == dataport.prbs7(127)
    assert int(dataport.SEQ.sum()) == 64
    windows = {tuple(dataport.SEQ[(k + j) % 127] for j in range(7)) for k in range(127)}
    assert len(windows) == 127
    with pytest.raises(ValueError):
        dataport.prbs7(5, state=0)


def test_clean_stream_any_phase():
    for start in (0, 1, 63, 126):
        m = dataport.measure(stream(16 * 40, start))
        assert m == dict(bits=640, errors=0, phase=start, first_error=None, slip=0)


def test_words_in_time_order():
    bits = stream(16 * 8, 5)
    w = words_of(bits)
    assert dataport.bits_of_words(w) == bits
    assert dataport.measure(dataport.bits_of_words(w))["errors"] == 0
    # bit 0 the oldest: the words' bits reversed break it
    rev = [int(format(x, "016b")[::-1], 2) for x in w]
    assert dataport.measure(dataport.bits_of_words(rev))["errors"] > 20
    # the words in the wrong order (two swapped) break it too
    sw = list(w)
    sw[2], sw[3] = sw[3], sw[2]
    assert dataport.measure(dataport.bits_of_words(sw))["errors"] > 5


def test_dropped_repeated_and_flipped_bits_fail():
    bits = stream(16 * 64, 9)
    dropped = bits[:300] + bits[301:] + [0]
    m = dataport.measure(dropped)
    assert m["errors"] > 100 and m["first_error"] is not None and m["slip"] == 1
    repeated = bits[:300] + [bits[300]] + bits[300:-1]
    m = dataport.measure(repeated)
    assert m["errors"] > 100 and m["slip"] == -1
    flipped = list(bits)
    flipped[500] ^= 1
    m = dataport.measure(flipped)
    assert (m["errors"], m["first_error"], m["slip"]) == (1, 500, 0)
    # a flip among the first bits (those that fix the phase) is one error still
    early = list(bits)
    early[3] ^= 1
    assert dataport.measure(early)["errors"] == 1
    # a drop late in the stream still fails (a few bits after it)
    late = bits[:-20] + bits[-19:] + [0]
    assert dataport.measure(late)["errors"] >= 1


def test_missing_or_garbled_input_fails():
    with pytest.raises(ValueError):
        dataport.measure([])
    with pytest.raises(ValueError):
        dataport.measure(stream(20))             # too short to measure
    with pytest.raises(ValueError):
        dataport.measure([0, 1, 2] + stream(40))
    with pytest.raises(ValueError):
        dataport.bits_of_words([1, None, 3])       # an X on the port
    with pytest.raises(ValueError):
        dataport.bits_of_words([1 << 16])
    with pytest.raises(ValueError):
        dataport.bits_of_words([-1])
    with pytest.raises(ValueError):
        dataport.segments([], [])
    with pytest.raises(ValueError):
        dataport.segments([1, 2], [0])
    # all zeros or all ones (a stuck lane) is no PRBS7: 27 and 28 of 64 bits differ at the best phase
    assert dataport.measure([0] * 64)["errors"] == 27
    assert dataport.measure([1] * 64)["errors"] == 28


def test_segments_and_shift():
    bits = stream(16 * 30, 3)
    # the words after word 10 lose one bit (a later data offset), after word 20 one is repeated
    a = bits[:160]
    b = bits[161:161 + 160]
    c = bits[160 + 160:160 + 320]
    words = words_of(a) + words_of(b) + words_of(c)
    flags = [0] * 30
    flags[10] = flags[20] = 1
    seg = dataport.segments(words, flags)
    assert [s["start"] for s in seg] == [0, 10, 20]
    assert [s["errors"] for s in seg] == [0, 0, 0]
    assert [s["shift"] for s in seg] == [None, 1, -1]
    # unflagged, the same stream is one segment with errors
    seg = dataport.segments(words, [0] * 30)
    assert len(seg) == 1 and seg[0]["errors"] > 50


def test_expected_shift():
    assert dataport.expected_shift(0, 13, 16) == 1       # past half a UI later: a bit lost
    assert dataport.expected_shift(13, 0, 16) == -1
    assert dataport.expected_shift(0, -12, 16) == -1
    assert dataport.expected_shift(-12, 6, 16) == 1
    assert dataport.expected_shift(0, 6, 16) == 0
    assert dataport.expected_shift(0, 13, 32) == 0        # HR's UI of 32 codes
    assert dataport.expected_shift(0, -20, 32) == -1
    with pytest.raises(ValueError):
        dataport.expected_shift(0, 8, 16)                 # on a crossing
    with pytest.raises(ValueError):
        dataport.expected_shift(-24, 0, 16)
