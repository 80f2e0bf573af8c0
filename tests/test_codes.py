"""The rotator code map against the project's block list, code by code where it matters."""
import pytest

from codes import control_nets, control_sources, decode, read_codes, rotator_codes


def test_first_octant_blends_phase0_and_phase1():
    assert decode(0) == ([1, 0, 0, 0], [1, 0, 0, 0], [0] * 8)
    assert decode(3) == ([1, 0, 0, 0], [1, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0, 0])


def test_odd_octant_counts_down_on_the_odd_pair():
    # k = 1: odd phase 1 (SO0) with even phase 2 (SE1); c mod 8 = 0 puts all eight cells on the odd pair
    assert decode(8) == ([0, 1, 0, 0], [1, 0, 0, 0], [1] * 8)
    assert decode(10) == ([0, 1, 0, 0], [1, 0, 0, 0], [1] * 6 + [0] * 2)


def test_last_octant_wraps_to_phase0():
    # k = 7: odd phase 7 (SO3) with even phase 0 (SE0)
    assert decode(63) == ([1, 0, 0, 0], [0, 0, 0, 1], [1] + [0] * 7)


def test_selector_changes_only_with_no_cell():
    for code in range(64):
        se, so, w = decode(code)
        se2, so2, w2 = decode((code + 1) % 64)
        # across a change, the side whose selector changes holds no cell on one of the two codes and
        # at most one on the other, so a change never moves a loaded selector
        if se != se2:
            assert {sum(w), sum(w2)} == {7, 8}, code
        if so != so2:
            assert {sum(w), sum(w2)} == {0, 1}, code


def test_one_cell_moves_a_code():
    for code in range(64):
        w, w2 = decode(code)[2], decode((code + 1) % 64)[2]
        assert abs(sum(w) - sum(w2)) <= 1, code


def test_rotators_are_45_degrees_apart():
    assert rotator_codes(60, 0) == [60, 4, 12, 20]
    assert rotator_codes(5, -2) == [5, 11, 21, 27]


def test_bad_codes_fail(tmp_path):
    with pytest.raises(ValueError):
        decode(64)
    with pytest.raises(ValueError):
        decode(-1)
    bad = tmp_path / "codes.txt"
    bad.write_text("code = 3\n")
    with pytest.raises(ValueError):
        read_codes(bad)
    bad.write_text("code = 3\noffset = 1\ncode = 4\n")
    with pytest.raises(ValueError):
        read_codes(bad)
    bad.write_text("code = 3\noffset = x\n")
    with pytest.raises(ValueError):
        read_codes(bad)


def test_sources_follow_the_port_order():
    lines = control_sources([0, 8, 16, 24])
    nets = [line.split()[2] for line in lines if line.startswith("R")]
    assert nets == control_nets()
    assert "Vse00 se00_s 0 {vdd}" in lines and "Vw07 w07_s 0 0" in lines


def test_corner_codes_win_at_their_corner(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("code = 10\noffset = 0\ncode.slow = 20  # found at slow\noffset.fast = -1\n")
    assert read_codes(path) == (10, 0)
    assert read_codes(path, "tt") == (10, 0)
    assert read_codes(path, "slow") == (20, 0)
    assert read_codes(path, "fast") == (10, -1)
    path.write_text("code = 10\noffset = 0\ncode.slow = 70\n")
    with pytest.raises(ValueError):
        read_codes(path, "slow")
    path.write_text("code.slow = 20\noffset = 0\n")
    with pytest.raises(ValueError):
        read_codes(path, "slow")
