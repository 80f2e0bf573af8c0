"""The model's code map: decode and its inverse, the logic's packed controls."""
import pytest

from model import codemap


def test_encode_inverts_decode_for_every_code():
    for code in range(64):
        assert codemap.encode(*codemap.decode(code)) == code


def test_invalid_controls_raise():
    se, so, w = codemap.decode(3)
    with pytest.raises(ValueError):
        codemap.encode([1, 1, 0, 0], so, w)          # two selects
    with pytest.raises(ValueError):
        codemap.encode(se, so, [1, 0, 1, 0, 0, 0, 0, 0])  # a thermometer with a hole
    with pytest.raises(ValueError):
        codemap.encode([0, 0, 1, 0], so, w)          # a selector choice no code makes
    with pytest.raises(ValueError):
        codemap.encode([0, 0, 0, 0], so, w)          # none


def test_pack_puts_rotator_r_at_bits_4r_and_8r():
    # ROT0 code 0, ROT1 code 8, ROT2 code 16, ROT3 code 24
    rot_se, rot_so, rot_w = codemap.pack([0, 8, 16, 24])
    # code 0: SE0 SO0 no cell; code 8: SE1 SO0 all cells; code 16: SE1 SO1 no cell; code 24: SE2 SO1 all cells
    assert rot_se == (0b0001 | 0b0010 << 4 | 0b0010 << 8 | 0b0100 << 12)
    assert rot_so == (0b0001 | 0b0001 << 4 | 0b0010 << 8 | 0b0010 << 12)
    assert rot_w == (0x00 | 0xFF << 8 | 0x00 << 16 | 0xFF << 24)
    assert codemap.unpack(rot_se, rot_so, rot_w) == [0, 8, 16, 24]


def test_pack_unpack_round_trip_unequal_codes():
    for codes in ([5, 13, 21, 29], [63, 7, 15, 23], [1, 2, 3, 4], [4, 3, 2, 1]):
        assert codemap.unpack(*codemap.pack(codes)) == codes


def test_unpack_names_the_bad_rotator():
    rot_se, rot_so, rot_w = codemap.pack([0, 8, 16, 24])
    with pytest.raises(ValueError, match="rotator 2"):
        codemap.unpack(rot_se | (1 << 11), rot_so, rot_w)
    with pytest.raises(ValueError):
        codemap.unpack(rot_se, rot_so, 1 << 32)
    with pytest.raises(ValueError):
        codemap.unpack(-1, rot_so, rot_w)


def test_rotator_codes_wrap_and_offset():
    assert codemap.rotator_codes(60, 0) == [60, 4, 12, 20]
    assert codemap.rotator_codes(5, -2) == [5, 11, 21, 27]
    assert codemap.rotator_codes(5, 2) == [5, 15, 21, 31]
    with pytest.raises(ValueError):
        codemap.rotator_codes(64, 0)
    assert codemap.CODE_S == pytest.approx(31.25e-12)


def test_between_words_give_the_boundary_phase_and_are_no_code_word():
    for b in range(0, 64, 8):
        se, so, w = codemap.between(b)
        assert codemap.phase_code(se, so, w) == b
        assert not codemap.is_settled(se, so, w)
        with pytest.raises(ValueError):
            codemap.encode(se, so, w)
        # the selectors are those of b - 1, the cells those of b
        assert (se, so) == tuple(codemap.decode((b - 1) % 64)[:2]) and w == codemap.decode(b)[2]
    # 8: SE0 SO0 (code 7) with all eight cells on the odd pair; 0 (the wrap): SE0 SO3 (code 63) with none
    assert codemap.between(8) == ([1, 0, 0, 0], [1, 0, 0, 0], [1] * 8)
    assert codemap.between(0) == ([1, 0, 0, 0], [0, 0, 0, 1], [0] * 8)
    for c in (1, 7, 9, 63):
        with pytest.raises(ValueError):
            codemap.between(c)


def test_sequence_boundaries_take_two_edges():
    # inside an octant: the new code's word on the A edge
    assert codemap.sequence(3, 4) == (tuple(codemap.decode(4)), tuple(codemap.decode(4)))
    assert codemap.sequence(4, 4) == (tuple(codemap.decode(4)), tuple(codemap.decode(4)))
    # up across 8: W first (A: the between word of 8), the selector on B
    assert codemap.sequence(7, 8) == (tuple(codemap.between(8)), tuple(codemap.decode(8)))
    # down across 16: the selector first (A: the between word of 16), W on B
    assert codemap.sequence(16, 15) == (tuple(codemap.between(16)), tuple(codemap.decode(15)))
    # over the wrap both ways; a step up from a boundary code is inside the octant
    assert codemap.sequence(0, 63) == (tuple(codemap.between(0)), tuple(codemap.decode(63)))
    assert codemap.sequence(63, 0) == (tuple(codemap.between(0)), tuple(codemap.decode(0)))
    assert codemap.sequence(8, 9) == (tuple(codemap.decode(9)), tuple(codemap.decode(9)))
    with pytest.raises(ValueError):
        codemap.sequence(3, 5)                     # two codes
    assert codemap.step_of(63, 0) == 1 and codemap.step_of(0, 63) == -1 and codemap.step_of(5, 5) == 0


def test_unpack_is_settled_only_and_unpack_phase_reads_between_words():
    packed = codemap.pack_sequenced([7, 15, 23, 31], [8, 16, 24, 32], "A")
    with pytest.raises(ValueError):
        codemap.unpack(*packed)
    assert codemap.unpack_phase(*packed) == [8, 16, 24, 32]           # up: the phase moves on the A edge
    assert codemap.unpack(*codemap.pack_sequenced([7, 15, 23, 31], [8, 16, 24, 32], "B")) == [8, 16, 24, 32]
    # down: the A edge keeps the phase (the selector moved), the B edge moves it
    assert codemap.unpack_phase(*codemap.pack_sequenced([8, 16, 24, 32], [7, 15, 23, 31], "A")) == [8, 16, 24, 32]
    assert codemap.unpack(*codemap.pack_sequenced([8, 16, 24, 32], [7, 15, 23, 31], "B")) == [7, 15, 23, 31]
    assert codemap.unpack_phase(*codemap.pack([5, 13, 21, 29])) == [5, 13, 21, 29]
    se, so, w = codemap.pack([0, 8, 16, 24])
    with pytest.raises(ValueError, match="rotator 1"):
        codemap.unpack_phase(se | (1 << 6), so, w)      # two even selects on ROT1
    with pytest.raises(ValueError):
        codemap.pack_sequenced([0, 8, 16, 24], [1, 9, 17, 25], "C")


def test_unpack_phase_kept_answers_are_fresh_and_checked():
    # a word read twice gives the same codes, as a new list each time; a bool or an invalid word still raises,
    # also after a valid word of the same value was read
    packed = codemap.pack([5, 13, 21, 29])
    first = codemap.unpack_phase(*packed)
    assert first == [5, 13, 21, 29]
    first[0] = 99
    assert codemap.unpack_phase(*packed) == [5, 13, 21, 29]
    with pytest.raises(ValueError):
        codemap.unpack_phase(True, packed[1], packed[2])
    for _ in range(2):
        with pytest.raises(ValueError):
            codemap.unpack_phase(0, 0, 0)


def test_pack_sequenced_table_equals_the_words_of_sequence():
    # every step of at most one code, both edges, four unequal rotators: the table's fields are sequence()'s
    # words packed, and a boundary step up gives the between word on the A edge (W moved first)
    for c in range(64):
        for n in ((c - 1) % 64, c, (c + 1) % 64):
            codes = [c, (c + 9) % 64, (c + 17) % 64, (c + 30) % 64]
            new = [n, (n + 9) % 64, (n + 17) % 64, (n + 30) % 64]
            for edge, k in (("A", 0), ("B", 1)):
                expect = codemap.pack_words([codemap.sequence(a, b)[k] for a, b in zip(codes, new)])
                assert codemap.pack_sequenced(codes, new, edge) == expect
    a = codemap.pack_sequenced([7, 20, 30, 40], [8, 20, 30, 40], "A")
    assert codemap.unpack_phase(*a) == [8, 20, 30, 40]
    assert a != codemap.pack([8, 20, 30, 40])
    assert codemap.pack_sequenced([7, 20, 30, 40], [8, 20, 30, 40], "B") == codemap.pack([8, 20, 30, 40])


def test_pack_sequenced_checks_what_the_table_does_not_hold():
    with pytest.raises(ValueError):
        codemap.pack_sequenced([0, 8, 16, 24], [2, 8, 16, 24], "A")      # a move of two codes
    with pytest.raises(ValueError):
        codemap.pack_sequenced([0, 8, 16, 64], [0, 8, 16, 0], "B")       # no code 64
    with pytest.raises(ValueError):
        codemap.pack_sequenced([True, 8, 16, 24], [1, 8, 16, 24], "A")   # a bool is no code
    with pytest.raises(ValueError):
        codemap.pack_sequenced([0, 8, 16, 24], [0, 8, 16, 24], "C")
