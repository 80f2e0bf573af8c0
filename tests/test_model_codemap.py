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
