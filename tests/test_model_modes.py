"""The data-rate modes (model/modes.py): the pairs a word, the rotators' codes, each mode's decision."""
import pytest

from model import modes
from model.loop import THRESHOLDS, Loop, step, votes, word_of


def test_pairs_rates_and_samplers():
    assert [modes.bits_per_word(m) for m in modes.MODES] == [16, 8, 4]
    assert modes.UI_S == {"qr": 500e-12, "hr": 1e-9, "fr": 2e-9}
    assert modes.pairs("hr")[0] == ("d", 0, 1) and modes.pairs("hr")[-1] == ("d", 14, 15)
    assert modes.pairs("fr") == (("d", 1, 3), ("d", 5, 7), ("d", 9, 11), ("d", 13, 15))
    # the data samplers are the ones whose samples the pairs read: D1/D3 in HR, D3 in FR
    assert [modes.SAMPLERS[j] for j in modes.DATA_SAMPLERS["hr"]] == ["D1", "D3"]
    assert [modes.SAMPLERS[j] for j in modes.EDGE_SAMPLERS["fr"]] == ["D1"]
    assert modes.data_bits(list(range(16)), "fr") == [3, 7, 11, 15]
    assert modes.data_bits(list(range(16)), "hr") == [1, 3, 5, 7, 9, 11, 13, 15]


def test_rotator_codes_take_the_offset_by_mode():
    assert modes.rotator_codes(60, 2, "qr") == [60, 6, 12, 22]
    assert modes.rotator_codes(60, 2, "hr") == [60, 4, 12, 22]     # ROT3 alone
    assert modes.rotator_codes(60, 2, "fr") == [60, 4, 12, 20]     # none
    assert modes.rotator_codes(5, -3, "hr") == [5, 13, 21, 26]
    assert modes.edge_rotator("qr") == (0, 0) and modes.edge_rotator("hr") == (1, 8)
    assert modes.edge_rotator("fr") == (3, 24)


def test_hr_votes_read_the_even_data_samples_as_edges():
    # data bits (odd samples) alternate 0,1,0,1,...; the edge samples (even) hold the old bit: early
    d = [0] * 16
    for j in range(8):
        d[2 * j + 1] = j % 2          # data: 0 1 0 1 0 1 0 1
        d[2 * j] = (j - 1) % 2 if j else 0   # edge before data j: the previous data bit
    e_noise = 0xFFFF                   # edge samplers' bits are not read in HR
    assert votes(word_of(d), e_noise, 0, "hr") == (7, 0)
    late = list(d)
    for j in range(8):
        late[2 * j] = d[2 * j + 1]     # edge holds the new bit: late
    assert votes(word_of(late), 0, 0, "hr") == (0, 7)
    # the same word read as QR gives other counts: the modes are not the same rule
    assert votes(word_of(d), e_noise, 0, "qr") != (7, 0)


def test_fr_votes_and_the_bit_before_the_word():
    d = [0] * 16
    d[3], d[7], d[11], d[15] = 1, 0, 1, 0        # data: 1 0 1 0 (each a transition from the one before)
    d[1], d[5], d[9], d[13] = 0, 1, 0, 1         # edges hold the old bit: early
    assert votes(word_of(d), 0, 0, "fr") == (4, 0)
    assert votes(word_of(d), 0, 1, "fr") == (3, 0)   # prev_d15 = 1: no transition into the first data bit
    d[1], d[5], d[9], d[13] = 1, 0, 1, 0         # edges hold the new bit: late
    assert votes(word_of(d), 0, 0, "fr") == (0, 4)


def test_each_mode_reduces_a_word_to_one_decision():
    assert THRESHOLDS == {"qr": 3, "hr": 0, "fr": 0}
    # QR: a lead of more than three; HR and FR: the majority, a lead of one is enough, a tie is none
    assert step(4, 0, "qr") == 1 and step(3, 0, "qr") == 0 and step(0, 4, "qr") == -1 and step(0, 3, "qr") == 0
    assert step(1, 0, "hr") == 1 and step(0, 1, "fr") == -1 and step(2, 2, "hr") == 0 and step(0, 0, "fr") == 0
    assert step(3, 2, "fr") == 1 and step(2, 3, "hr") == -1
    assert step(4, 0) == 1 and step(3, 0) == 0          # the default is QR's rule
    for bad in ((-1, 0), (0, 17), (1.0, 0), (True, 0)):
        with pytest.raises(ValueError):
            step(*bad, "hr")
    with pytest.raises(ValueError):
        step(1, 0, "nokit")
    # two early votes a word: QR never steps on it; FR (the specification's loop) steps on every word
    d = [0] * 16
    d[3], d[7] = 1, 0                 # FR: data 1 0 0 0, transitions into bits 0 and 1; edges 0, 1: early
    d[5] = 1
    w = word_of(d)
    assert votes(w, 0, 0, "fr") == (2, 0)
    lp = Loop(0, code=10, mode="fr")
    steps = []
    for _ in range(4):
        lp.prev_d15 = 0
        steps.append(lp.word(w, 0))
    assert steps == [1, 1, 1, 1]
    assert lp.code == 14
    lq = Loop(0, code=10, mode="qr")
    assert all(lq.word(w, 0) == 0 for _ in range(4))


def test_bad_modes_fail():
    for bad in ("QR", "nokit", None, 1):
        with pytest.raises(ValueError):
            modes.check(bad)
    with pytest.raises(ValueError):
        Loop(1, mode="xr")
    with pytest.raises(ValueError):
        votes(0, 0, 0, "dr")
    with pytest.raises(ValueError):
        modes.data_bits([0] * 15, "hr")
    with pytest.raises(ValueError):
        modes.rotator_codes(64, 0, "hr")
