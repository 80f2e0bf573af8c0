"""build_params.samplers on the sampler trip deck's logs (bench/model/sampler_trip.sp): per-sampler apertures."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT))
import build_params as bp  # noqa: E402


def _logs(folder, apertures, trips=None, skip=None):
    trips = trips or [0.1 * s for s in range(1, 9)]
    for s in range(1, 9):
        d = folder / f"sampler_s{s}"
        d.mkdir(parents=True, exist_ok=True)
        lines = [f"trip_mv = {trips[s - 1]}", f"aperture_ps = {apertures[s - 1]}"]
        if s == skip:
            lines = lines[:1] + ["aperture_ps = failed"]
        (d / "ngspice.log").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("apertures", [[30, 31, 29, 33, 28, 32, 30.5, 31.5], [31.5, 30.5, 32, 28, 33, 29, 31, 30]])
def test_each_samplers_own_aperture_in_order_and_their_mean(tmp_path, apertures):
    _logs(tmp_path, apertures)
    v, extra = bp.samplers(tmp_path, 8)
    assert v["apertures_s"] == pytest.approx([a * 1e-12 for a in apertures])
    assert v["aperture_s"] == pytest.approx(sum(apertures) / 8 * 1e-12)
    assert extra["aperture_spread_ps"] == pytest.approx(5.0)
    assert v["offsets_v"] == pytest.approx([0.1e-3 * s for s in range(1, 9)])


def test_a_failed_aperture_fails(tmp_path):
    _logs(tmp_path, [30] * 8, skip=6)
    with pytest.raises(bp.FitError):
        bp.samplers(tmp_path, 8)
