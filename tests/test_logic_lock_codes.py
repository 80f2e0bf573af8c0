"""bench/logic/lock_codes.py: the code that the logic locks to on the lane model, for the transistor lane.

Pure parts (the median rule, the record's checks, the rotator codes and MODE of each data-rate mode) on
made-up records; then runs of the RTL in Icarus: the typical corner's params (a known answer: the model's own
crossing code) in QR, HR and FR, and a lock time-out shorter than the lock detector can need (must fail); a
missing and a garbled params file and an unknown mode fail before any run."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
for p in (ROOT, ROOT / "bench" / "logic", ROOT / "bench"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import lock_codes  # noqa: E402
from codes import read_codes  # noqa: E402
from model import codemap, params as model_params  # noqa: E402
from model.lane import LaneModel  # noqa: E402

PY = str(ROOT / ".venv" / "bin" / "python")
SCRIPT = str(ROOT / "bench" / "logic" / "lock_codes.py")
PARAMS = ROOT / "tests" / "cases" / "model_params_tt.json"


def run(args, tmp):
    return subprocess.run([PY, SCRIPT, *map(str, args)], cwd=tmp, capture_output=True, text=True, timeout=600)


# --- the rule
def test_lower_median_of_64():
    codes = [10] * 20 + [11] * 12 + [12] * 32          # sorted: the 32nd is 11
    assert lock_codes.lock_code(codes) == 11
    assert lock_codes.lock_code(list(reversed(codes))) == 11
    codes = [10] * 33 + [14] * 31
    assert lock_codes.lock_code(codes) == 10
    assert lock_codes.lock_code(list(reversed(codes))) == 10


def test_median_unwraps_across_63_to_0():
    codes = [62, 63, 0, 1, 2, 1, 0, 63] * 8            # about code 0: the median is 0, not 31 or 32
    assert lock_codes.lock_code(codes) == 0
    assert lock_codes.lock_code(list(reversed(codes))) == 0
    codes = [61, 62, 63] * 21 + [0]
    assert lock_codes.lock_code(codes) == 62


@pytest.mark.parametrize("codes", [[5] * 63, [5] * 65, [5] * 63 + [64], [5] * 63 + [-1], [5] * 63 + [True]])
def test_median_rejects_bad_codes(codes):
    with pytest.raises(lock_codes.LockError):
        lock_codes.lock_code(codes)


def good_raw(code=20):
    rot = codemap.rotator_codes(code, 0)
    se, so, w = pack(rot)
    return dict(error=None, codes_after_lock=[code] * 64, controls_after_lock=[[se, so, w]] * 64,
                states_after_lock=[2] * 64, offset=0, code=code, lock_time_words=129, lock_timeout_words=4096,
                prediction_misses=0,
                forced=dict(rot_se=se, rot_so=so, rot_w=w, code_reg=code, rot_codes_reg=rot, offset_reg=0, held=True))


def pack(rot):
    se = so = w = 0
    for r, c in enumerate(rot):
        s, o, ww = codemap.decode(c)
        se |= sum(b << (4 * r + i) for i, b in enumerate(s))
        so |= sum(b << (4 * r + i) for i, b in enumerate(o))
        w |= sum(b << (8 * r + i) for i, b in enumerate(ww))
    return se, so, w


def test_good_record_gives_its_code():
    res = lock_codes.result_from_raw(good_raw(20))
    assert res["code"] == 20 and res["offset"] == 0 and res["rotator_codes"] == [20, 28, 36, 44]
    assert [codemap.encode(c["se"], c["so"], c["w"]) for c in res["controls"]] == [20, 28, 36, 44]


@pytest.mark.parametrize("change", [
    dict(error="no lock within the sequencer's time-out"),
    dict(states_after_lock=[2] * 63 + [1]),                       # lock lost
    dict(prediction_misses=1),
    dict(lock_time_words=5000),                                   # beyond the time-out
    dict(code=21),                                                # not the rule's code
])
def test_bad_records_fail(change):
    raw = good_raw(20)
    raw.update(change)
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)


def test_controls_of_another_code_fail():
    raw = good_raw(20)
    se, so, w = pack(codemap.rotator_codes(21, 0))                # the decode one code off
    raw["forced"].update(rot_se=se, rot_so=so, rot_w=w)
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)
    raw = good_raw(20)
    raw["forced"]["rot_w"] ^= 1 << 3                              # a thermometer with a hole
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)
    del raw["forced"]
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)


# --- the RTL in Icarus
def test_known_answer_tt(tmp_path):
    out = tmp_path / "lock"
    r = run([PARAMS, "--out", out], tmp_path)
    assert r.returncode == 0, r.stderr[-2000:]
    figures = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    doc = json.loads((out / "lock_codes.json").read_text())
    code = doc["code"]
    assert int(figures["code"]) == code and int(figures["lock_time_words"]) == doc["lock_time_words"]
    # the model's own crossing code (E0 on the data crossings), modulo a UI (16 codes): within a code
    edge = LaneModel(model_params.load(PARAMS)).edge_code()
    assert abs((code - edge + 8) % 16 - 8) <= 1.0, (code, edge)
    assert doc["offset"] == 0 and 0 < doc["lock_time_words"] <= 4096
    # bench/codes.py reads the code file, for the params' corner and without one
    assert read_codes(out / "lock_codes.txt", "tt") == (code, 0)
    assert read_codes(out / "lock_codes.txt") == (code, 0)
    # the logic's controls are the code map's at the four rotators' codes (an independent decode here)
    rot = codemap.rotator_codes(code, 0)
    assert doc["rotator_codes"] == rot
    assert (doc["rot_se"], doc["rot_so"], doc["rot_w"]) == pack(rot)
    for c in doc["controls"]:
        assert (c["se"], c["so"], c["w"]) == tuple(codemap.decode(rot[c["rotator"]]))


def test_lock_timeout_fails(tmp_path):
    out = tmp_path / "lock"
    r = run([PARAMS, "--out", out, "--lock-timeout", 40], tmp_path)
    assert r.returncode != 0
    assert "no lock within the sequencer's time-out of 40 words" in r.stderr
    assert not (out / "lock_codes.txt").exists()


def test_missing_params_fails(tmp_path):
    r = run([tmp_path / "none.json", "--out", tmp_path / "lock"], tmp_path)
    assert r.returncode != 0 and "no such params file" in r.stderr
    assert not (tmp_path / "lock" / "lock_codes.txt").exists()


def test_garbled_params_fail(tmp_path):
    bad = tmp_path / "bad.json"
    bad.write_text(PARAMS.read_text()[:5000])                     # cut short: not JSON
    r = run([bad, "--out", tmp_path / "lock"], tmp_path)
    assert r.returncode != 0 and "not JSON" in r.stderr
    data = json.loads(PARAMS.read_text())
    del data["values"]["rot_ck_s"]                                # a field missing
    bad.write_text(json.dumps(data))
    r = run([bad, "--out", tmp_path / "lock2"], tmp_path)
    assert r.returncode != 0 and "rot_ck_s" in r.stderr
    assert not (tmp_path / "lock2" / "lock_codes.txt").exists()


# --- the data-rate modes (--mode): the record's rotator codes and MODE by the mode
def mode_raw(mode, code=20, offset=0):
    from model import modes
    rot = modes.rotator_codes(code, offset, mode)
    se, so, w = pack(rot)
    raw = good_raw(code)
    raw.update(mode=mode, offset=offset, controls_after_lock=[[se, so, w]] * 64)
    raw["forced"].update(rot_se=se, rot_so=so, rot_w=w, rot_codes_reg=rot, offset_reg=offset,
                         mode_reg=modes.FIELD[mode] * 0x101)
    return raw


@pytest.mark.parametrize("mode, rot", [("hr", [20, 28, 36, 47]), ("fr", [20, 28, 36, 44]), ("qr", [20, 31, 36, 47])])
def test_mode_record_codes(mode, rot):
    res = lock_codes.result_from_raw(mode_raw(mode, 20, 3))     # offset 3: QR ROT1 and ROT3, HR ROT3, FR none
    assert res["rotator_codes"] == rot
    assert [codemap.encode(c["se"], c["so"], c["w"]) for c in res["controls"]] == rot
    assert res.get("mode", "qr") == mode and (mode == "qr") == ("mode_field" not in res)


def test_mode_record_bad():
    raw = mode_raw("hr", 20, 3)
    raw["forced"]["mode_reg"] = 0x001                            # MODE written, the mode not in effect
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)
    raw = mode_raw("hr", 20, 3)
    del raw["forced"]["mode_reg"]                                # not read
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)
    raw = mode_raw("fr", 20, 3)
    se, so, w = pack(codemap.rotator_codes(20, 3))               # QR's codes in a record of FR
    raw["forced"].update(rot_se=se, rot_so=so, rot_w=w, rot_codes_reg=codemap.rotator_codes(20, 3))
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)
    raw = mode_raw("hr")
    raw["mode"] = "xr"
    with pytest.raises(lock_codes.LockError):
        lock_codes.result_from_raw(raw)


def test_mode_code_file_lines():
    res = lock_codes.result_from_raw(mode_raw("hr"))
    src = dict(corner="tt", params="p.json", params_generated="g", seed=1)
    text = lock_codes.code_file_text(res, src)
    assert "# data-rate mode hr (MODE = 1, 1000 Mb/s)" in text
    qr = lock_codes.code_file_text(lock_codes.result_from_raw(good_raw()), src)
    assert "data-rate mode" not in qr


@pytest.mark.parametrize("mode, field", [("hr", 1), ("fr", 2)])
def test_known_answer_mode(tmp_path, mode, field):
    from model import modes
    out = tmp_path / "lock"
    r = run([PARAMS, "--out", out, "--mode", mode], tmp_path)
    assert r.returncode == 0, r.stderr[-2000:]
    figures = dict(line.split(" = ") for line in r.stdout.splitlines() if " = " in line)
    doc = json.loads((out / "lock_codes.json").read_text())
    assert doc["mode"] == mode and doc["mode_field"] == field and int(figures["mode"]) == field
    code = doc["code"]
    # the mode's edge sampler (HR D0 on ROT1, FR D1 on ROT3) on the model's crossings, modulo the mode's UI
    ui = modes.UI_CODES[mode]
    edge = LaneModel(model_params.for_mode(model_params.load(PARAMS), mode)).edge_code(mode=mode)
    assert abs((code - edge + ui / 2) % ui - ui / 2) <= 1.0, (code, edge)
    assert doc["rotator_codes"] == modes.rotator_codes(code, 0, mode) == [code, (code + 8) % 64, (code + 16) % 64,
                                                                            (code + 24) % 64]
    assert read_codes(out / "lock_codes.txt", "tt") == (code, 0)
    assert f"# data-rate mode {mode} (MODE = {field}" in (out / "lock_codes.txt").read_text()


def test_bad_mode_fails(tmp_path):
    r = run([PARAMS, "--out", tmp_path / "lock", "--mode", "xr"], tmp_path)
    assert r.returncode != 0 and "--mode" in r.stderr
    assert not (tmp_path / "lock" / "lock_codes.txt").exists()
