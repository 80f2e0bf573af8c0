"""bench/model/mismatch_table.py: a sample's rotator deviations onto the model's table."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT))
import mismatch_table as mt  # noqa: E402
from model import params as mp  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_params_tt.json"
STEP = 2e-9 / 64


def write_table(path, ck, ckb, drop=None, garble=False):
    lines = ["# rotator phases: a test's table", "# period_s = 2.000000000e-09", "code,direction,ck_rise_s,ckb_rise_s"]
    for d in ("up", "down"):
        for c in range(64):
            if drop == (c, d):
                continue
            lines.append(f"{c},{d},{ck[d][c]:.9e},{ckb[d][c]:.9e}")
    if garble:
        lines[5] = "3,up,not-a-number,1e-9"
    path.write_text("\n".join(lines) + "\n")


def tables(offset_ck=0.0, offset_ckb=0.0, up_down=0.0):
    c = np.arange(64)
    ck = 0.7e-9 + c * STEP + offset_ck
    ckb = 1.7e-9 + c * STEP + offset_ckb
    return ({"up": ck + up_down, "down": ck - up_down}, {"up": ckb + up_down, "down": ckb - up_down})


def test_known_deviation_lands_on_the_model_table(tmp_path):
    clean_ck, clean_ckb = tables(up_down=1e-12)
    bump = np.zeros(64)
    bump[10] = 3e-12                      # code 10's CK 3 ps late in the sample, code 40's CKB 2 ps early
    bump_b = np.zeros(64)
    bump_b[40] = -2e-12
    samp_ck = {d: clean_ck[d] + bump for d in clean_ck}
    samp_ckb = {d: clean_ckb[d] + bump_b for d in clean_ckb}
    write_table(tmp_path / "clean.csv", clean_ck, clean_ckb)
    write_table(tmp_path / "sample.csv", samp_ck, samp_ckb)
    out = tmp_path / "out.json"
    assert mt.main([str(CASE), str(tmp_path / "clean.csv"), str(tmp_path / "sample.csv"), str(out), "--run", "a test"]) == 0
    p, q = mp.load(CASE), mp.load(out)
    d_ck = np.asarray(q.rot_ck_s) - np.asarray(p.rot_ck_s)
    d_ckb = np.asarray(q.rot_ckb_s) - np.asarray(p.rot_ckb_s)
    assert d_ck[10] == pytest.approx(3e-12, abs=1e-15) and np.abs(np.delete(d_ck, 10)).max() < 1e-15
    assert d_ckb[40] == pytest.approx(-2e-12, abs=1e-15) and np.abs(np.delete(d_ckb, 40)).max() < 1e-15
    assert q.ui_s == p.ui_s and q.offsets_v == p.offsets_v       # nothing else moves
    assert "mismatch_table" in out.read_text().splitlines()[1]


def test_the_sign_is_sample_less_clean(tmp_path):
    clean = tables()
    late = tables(offset_ck=5e-12)
    write_table(tmp_path / "clean.csv", *clean)
    write_table(tmp_path / "late.csv", *late)
    p = mp.load(CASE)
    q = mt.with_deviation(p, mt.phases(tmp_path / "clean.csv"), mt.phases(tmp_path / "late.csv"))
    r = mt.with_deviation(p, mt.phases(tmp_path / "late.csv"), mt.phases(tmp_path / "clean.csv"))
    assert np.allclose(np.asarray(q.rot_ck_s) - p.rot_ck_s, 5e-12, atol=1e-15)
    assert np.allclose(np.asarray(r.rot_ck_s) - p.rot_ck_s, -5e-12, atol=1e-15)
    assert np.allclose(q.rot_ckb_s, p.rot_ckb_s, atol=1e-15)


def test_up_and_down_are_averaged(tmp_path):
    write_table(tmp_path / "t.csv", *tables(up_down=4e-12))
    ck, _ = mt.phases(tmp_path / "t.csv")
    assert np.allclose(ck, 0.7e-9 + np.arange(64) * STEP, atol=1e-16)


@pytest.mark.parametrize("kind", ["missing_code", "garbled", "no_file", "empty"])
def test_bad_tables_fail(tmp_path, kind):
    path = tmp_path / "t.csv"
    if kind == "missing_code":
        write_table(path, *tables(), drop=(17, "down"))
    elif kind == "garbled":
        write_table(path, *tables(), garble=True)
    elif kind == "empty":
        path.write_text("# nothing\n")
    with pytest.raises(mt.TableError):
        mt.phases(path)
    write_table(tmp_path / "clean.csv", *tables())
    rc = mt.main([str(CASE), str(tmp_path / "clean.csv"), str(path), str(tmp_path / "o.json"), "--run", "x"])
    assert rc == 1 and not (tmp_path / "o.json").exists()
