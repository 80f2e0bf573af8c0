"""The loop on the lane model follows +-1000 ppm at the right rate and holds the data samplers in the eye."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent))
import model_synth  # noqa: E402
from model.track import track  # noqa: E402


@pytest.mark.parametrize("ppm", [1000.0, -1000.0])
def test_loop_follows_the_offset(ppm):
    words = 300
    p = model_synth.params(sampler_noise_v=0.005)
    tau, rec = track(p, ppm, latency_words=1, words=words, tau_c=460e-12, settle_words=20)
    codes = np.array(rec["codes"])
    # unwrapped code change over the measured words: the data's drift, 8 ns a word, in 31.25 ps codes
    moved = np.unwrap(codes[20:] * 2 * np.pi / 64) * 64 / (2 * np.pi)
    drift = -words * 8e-9 * (ppm * 1e-6) / (1 + ppm * 1e-6) / 31.25e-12
    assert moved[-1] - moved[0] == pytest.approx(drift, abs=8)
    assert (rec["steps_down"] > rec["steps_up"]) == (ppm > 0)
    # the data samplers stay within a few codes of the eye's centre (460 ps: crossing 210 + 250)
    assert tau.shape == (4, 4 * words)       # two cycles a call, two calls a word
    assert np.max(np.abs(tau - 460e-12)) < 6 * 31.25e-12
