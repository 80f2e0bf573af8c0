"""Params: a round trip, and a missing or garbled file or field fails."""
import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model import params as mp  # noqa: E402


def test_round_trip(tmp_path):
    p = model_synth.params(clk_delay_s=123e-12)
    path = tmp_path / "p.json"
    mp.save(p, path, "written by a test")
    q = mp.load(path)
    assert q.clk_delay_s == 123e-12 and q.rot_ck_s == p.rot_ck_s and q.sources == p.sources
    assert json.loads(path.read_text())["generated"] == "written by a test"


def _garble(tmp_path, change):
    p = model_synth.params()
    path = tmp_path / "p.json"
    mp.save(p, path, "test")
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d["values"].pop("aperture_s"),                    # missing field
    lambda d: d["sources"].pop("apertures_s"),                  # apertures given with no source
    lambda d: d["values"].update(apertures_s=[1e-12] * 7),      # one short
    lambda d: d["values"].update(aperture_s=2e-12),             # not the mean of apertures_s (0 here)
    lambda d: d["values"].update(extra=1.0),                    # unknown field
    lambda d: d["values"].update(clk_delay_s="fast"),           # not a number
    lambda d: d["values"].update(clk_delay_s=float("nan")),     # not finite
    lambda d: d["values"].update(rot_ck_s=[0.0] * 63),          # wrong length
    lambda d: d["values"].update(offsets_v=[0.0] * 7 + [1.0]),  # out of range
    lambda d: d["values"].update(buf_in_v=[1.0, -1.0]),         # not increasing
    lambda d: d["sources"].pop("droop_v"),                      # no source
    lambda d: d["sources"]["droop_v"].pop("date"),              # incomplete source
    lambda d: d.pop("generated"),
    lambda d: d.update(format="other 2"),
])
def test_garbled_fails(tmp_path, change):
    with pytest.raises(mp.ParamsError):
        mp.load(_garble(tmp_path, change))


def test_missing_and_non_json_files_fail(tmp_path):
    with pytest.raises(mp.ParamsError):
        mp.load(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{values: 1")
    with pytest.raises(mp.ParamsError):
        mp.load(bad)
    with pytest.raises(mp.ParamsError):
        model_synth.params(vdd_v=None)


def test_each_sampler_keeps_its_aperture(tmp_path):
    aps = [10e-12, 20e-12, 30e-12, 40e-12, 15e-12, 25e-12, 35e-12, 45e-12]
    p = model_synth.params(apertures_s=aps)
    assert p.aperture_s == pytest.approx(27.5e-12)
    path = tmp_path / "p.json"
    mp.save(p, path, "test")
    assert mp.load(path).apertures_s == aps


def test_a_file_without_per_sampler_apertures_says_so(tmp_path):
    # written before apertures_s: every sampler at the mean, and the field's source says that it is a copy
    path = _garble(tmp_path, lambda d: (d["values"].pop("apertures_s"), d["sources"].pop("apertures_s")))
    q = mp.load(path)
    assert q.apertures_s == [q.aperture_s] * 8
    assert q.sources["apertures_s"]["bench"] == mp.APERTURES_FALLBACK
    mp.save(q, tmp_path / "again.json", "test")       # and saving it keeps the note
    assert mp.load(tmp_path / "again.json").sources["apertures_s"]["bench"] == mp.APERTURES_FALLBACK
