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


# --- the logic's lock file (bench/logic/lock_codes.py's lock_codes.json)

import json  # noqa: E402

from model import codemap  # noqa: E402

from codes import bit_sources, main, read_lock  # noqa: E402


def _lock_doc(code=58, offset=0, corner="tt", codes=None):
    rot = codes if codes is not None else rotator_codes(code, offset)
    rot_se, rot_so, rot_w = codemap.pack(rot)
    controls = [dict(rotator=r, code=c, se=decode(c)[0], so=decode(c)[1], w=decode(c)[2]) for r, c in enumerate(rot)]
    return {"format": "giquart-lock-codes 1", "corner": corner, "code": code, "offset": offset,
            "rotator_codes": rot, "rot_se": rot_se, "rot_so": rot_so, "rot_w": rot_w, "controls": controls}


def _write(tmp_path, doc):
    path = tmp_path / "lock_codes.json"
    path.write_text(json.dumps(doc) if not isinstance(doc, str) else doc)
    return path


def test_lock_file_drives_the_logic_controls(tmp_path):
    for code, offset in ((58, 0), (5, -2), (63, 3)):
        lock = read_lock(_write(tmp_path, _lock_doc(code, offset)), "tt")
        assert (lock["code"], lock["offset"]) == (code, offset)
        assert lock["rotator_codes"] == rotator_codes(code, offset)
        # the sources from the logic's bits are those of the map at the same codes, line for line
        assert bit_sources(lock["controls"]) == control_sources(rotator_codes(code, offset))


def test_lock_file_controls_unpacked_in_the_port_bit_order(tmp_path):
    # code 3 on ROT0: W0..W2 on (rot_w bits 0..2); ROT1 at 11 (octant 1: SE1, SO0, six cells)
    lock = read_lock(_write(tmp_path, _lock_doc(3, 0)))
    assert lock["controls"][0] == ([1, 0, 0, 0], [1, 0, 0, 0], [1, 1, 1, 0, 0, 0, 0, 0])
    assert lock["controls"][1] == decode(11)
    lines = bit_sources(lock["controls"])
    assert "Vw02 w02_s 0 {vdd}" in lines and "Vw03 w03_s 0 0" in lines and "Vse11 se11_s 0 {vdd}" in lines


@pytest.mark.parametrize("change", ["swapped", "code", "offset", "corner", "lists", "format", "missing",
                                    "badbits"])
def test_lock_file_refused(tmp_path, change):
    doc = _lock_doc(20, 1)
    if change == "swapped":        # the controls of ROT0 and ROT1 exchanged
        rot = rotator_codes(20, 1)
        doc = _lock_doc(20, 1, codes=[rot[1], rot[0], rot[2], rot[3]])
    elif change == "code":         # controls of code 20, the file says 21
        doc["code"] = 21
    elif change == "offset":
        doc["offset"] = 0
    elif change == "corner":
        doc["corner"] = "slow"
    elif change == "lists":
        doc["controls"][2]["w"] = [1] * 8
    elif change == "format":
        doc["format"] = "something else"
    elif change == "missing":
        del doc["rot_w"]
    elif change == "badbits":      # two selects on in ROT0's SE
        doc["rot_se"] |= 0b0011
    with pytest.raises(ValueError):
        read_lock(_write(tmp_path, doc), "tt")


def test_lock_file_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        read_lock(tmp_path / "none.json")
    with pytest.raises(ValueError):
        read_lock(_write(tmp_path, "{not json"))


def test_command_line(tmp_path, capsys):
    path = _write(tmp_path, _lock_doc(58, 0))
    assert main(["--lock", str(path), "--corner", "tt"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("* rotator controls from the logic") and out[1:] == control_sources([58, 2, 10, 18])
    assert main(["--lock", str(path), "--corner", "fast"]) == 1
    with pytest.raises(SystemExit):
        main([])
    with pytest.raises(SystemExit):
        main([str(path), "--lock", str(path)])


# --- data-rate modes (model/modes.py): which rotators take the offset

from pathlib import Path  # noqa: E402

from codes import mode_codes  # noqa: E402


def test_mode_codes_move_the_offset_on_the_mode_rotators():
    # QR: ROT1 and ROT3; HR: ROT3 alone; FR: none; offset 0 the same in every mode
    assert mode_codes(20, 3, "qr") == [20, 31, 36, 47]
    assert mode_codes(20, 3, "hr") == [20, 28, 36, 47]
    assert mode_codes(20, 3, "fr") == [20, 28, 36, 44]
    assert mode_codes(60, -2, "hr") == [60, 4, 12, 18]
    assert all(mode_codes(10, 0, m) == [10, 18, 26, 34] for m in ("qr", "hr", "fr"))
    with pytest.raises(ValueError):
        mode_codes(20, 0, "nokit")


def test_code_file_in_a_mode(tmp_path, capsys):
    path = tmp_path / "codes.txt"
    path.write_text("code = 20\noffset = 3\n")
    assert main([str(path), "--mode", "hr"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "* rotator codes ROT0..ROT3 = 20 28 36 47 (edge code 20, data offset 3, mode hr)"
    assert out[1:] == control_sources([20, 28, 36, 47])
    # the quarter rate's line names no mode, as before
    assert main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "* rotator codes ROT0..ROT3 = 20 31 36 47 (edge code 20, data offset 3)"
    with pytest.raises(SystemExit):
        main([str(path), "--mode", "nokit"])


def test_the_mode_files_give_the_reference_codes():
    # tests/cases/lane_codes_hr.txt and _fr.txt: the model's reference codes on the typical corner
    cases = Path(__file__).resolve().parent / "cases"
    assert read_codes(cases / "lane_codes_hr.txt", "tt") == (10, 0)
    assert read_codes(cases / "lane_codes_fr.txt", "tt") == (58, 0)
    # HR's edge role ROT1 and FR's ROT3 CK both land on code 18, where the quarter rate's code 2 puts ROT0
    # (a crossing every 16 codes): the same crossings at every rate
    assert mode_codes(10, 0, "hr")[1] == 18 and mode_codes(58, 0, "fr")[3] == 18


def _mode_lock(code, offset, mode):
    doc = _lock_doc(code, offset, codes=mode_codes(code, offset, mode))
    doc["mode"] = mode
    return doc


@pytest.mark.parametrize("mode", ["hr", "fr"])
def test_lock_file_of_a_mode(tmp_path, mode):
    lock = read_lock(_write(tmp_path, _mode_lock(20, 2, mode)), "tt", mode)
    assert lock["mode"] == mode and lock["rotator_codes"] == mode_codes(20, 2, mode)
    assert bit_sources(lock["controls"]) == control_sources(mode_codes(20, 2, mode))
    # a lock of another mode is refused, and so is a file without a mode (the quarter rate's) in HR or FR
    with pytest.raises(ValueError, match="locked in mode"):
        read_lock(_write(tmp_path, _mode_lock(20, 2, mode)), "tt", "qr")
    with pytest.raises(ValueError, match="locked in mode 'qr'"):
        read_lock(_write(tmp_path, _lock_doc(20, 0)), "tt", mode)
    # controls at the quarter rate's codes of an offset, named as this mode's: refused
    doc = _lock_doc(20, 2)
    doc["mode"] = mode
    with pytest.raises(ValueError, match="controls are those of codes"):
        read_lock(_write(tmp_path, doc), "tt", mode)
