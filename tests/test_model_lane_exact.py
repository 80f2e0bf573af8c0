"""The lane model and the closed loop give, to the last bit, the figures that they gave before their speed-up.

The figures below were taken from the lane model as it was before its front end's and controls' faster paths
(model/lane.py, model/frontend.py, model/codemap.py, model/loop.py at the tree's commit d0ceebe), on the tt case
params (tests/cases/model_params_tt.json), and typed in: for each run the first 16 hex digits of the SHA-256 of the
tau array's bytes and of the record (as sorted JSON), some values in full (repr), the last codes and the counts.
When the case params change they are made again the same way, on d0ceebe's model/ and bench/measure/, by
`python tests/lane_exact_records.py --write` (last on the params from the tt model bench of the clean-clone CI run
of d3cb5f4, 2026-12-22).
Both loops (the specification's and the tracking mode, the latter after 220 words so that both its engaged and
its released paths run), QR and HR, with and without sinusoidal jitter on the transmitter; and the lane alone in
a closed loop (every call's d8/e8 and its 16 sampling instants with the random jitter).
"""
import hashlib
import json
from pathlib import Path

import numpy as np
import pytest

from model import params as mp
from model.lane import LaneModel
from model.loop import Loop
from model.track import track

CASE = Path(__file__).resolve().parent / "cases" / "model_params_tt.json"
TAU_C = {"qr": 0.6e-9, "hr": 1.1e-9}

# (mode, holdoff, sj, ppm): tau hash, record hash, tau[0, 0], tau[-1, -1], the last five codes, steps up, steps
# down, early, late, engaged words, released words, blocked steps, the last F, sj_phase_rad[0, 3]
TRACK = [
    (('qr', False, None, 1000.0), '381f8a7f37696946', '19417c3c2097e044', 6.683797839527772e-10,
     6.472292511459597e-10, [44, 43, 43, 42, 41], 30, 55, 295, 499, 0, 0, 0, 0, None),
    (('qr', True, None, -1000.0), '48b6f95ec1267708', 'b9aff2969ad48660', 5.909789740300079e-10,
     5.707063967026708e-10, [7, 8, 9, 9, 9], 147, 75, 1390, 854, 11, 49, 14, 240, None),
    (('hr', False, None, -1000.0), 'bfa88faded625043', 'e7b388ba02da9dcd', 8.150322782265083e-10,
     7.951140801442637e-10, [36, 36, 35, 34, 33], 59, 36, 245, 149, 0, 0, 0, 0, None),
    (('hr', True, None, 1000.0), 'e4a383aa1a0acdee', '6cf0d3bc5b07adc7', 8.588331280306423e-10,
     8.316983147066809e-10, [3, 3, 3, 2, 2], 46, 118, 407, 714, 60, 0, 53, -222, None),
    (('qr', False, (0.4, 5000000.0, 0.3), 1000.0), '3770a2534ef1f141', 'f6f656e1dc25b6a9', 6.405416894203269e-10,
     4.949165381402727e-10, [36, 37, 37, 38, 39], 31, 57, 293, 501, 0, 0, 0, 0, 4.232483111836178),
    (('qr', True, (0.6, 2000000.0, 1.0), -1000.0), '10fcdab76a0a6880', '35a37b80c597a915', 5.980743319740697e-10,
     5.960249934625192e-10, [9, 8, 7, 6, 6], 147, 83, 1311, 933, 0, 60, 5, 222, 4.358579533567468),
    (('hr', False, (0.3, 5000000.0, 0.0), 1000.0), '4622e5afc05c0ee2', '3ad0b3ed8745d25c', 1.0409655220894246e-09,
     7.518680770234091e-10, [48, 47, 46, 45, 44], 35, 63, 141, 253, 0, 0, 0, 0, 3.9481753828331296),
    (('hr', True, (0.6, 2000000.0, 2.0), -1000.0), 'd70665240eff40d0', '7f54d5d3cf09aaa3', 7.125032386443181e-10,
     8.181804249834741e-10, [8, 9, 9, 8, 7], 149, 97, 617, 504, 0, 60, 5, 168, 5.36486900834943),
]

# (mode, ppm): hash of the calls' (d8, e8), hash of their instants, the last three (d8, e8), the last call's D2
# instant (index 5), the loop's code at the end
LANE = [
    (('qr', 1000.0), '774e0146c6b9cc7f', '7d3b01d9ea257042', [(209, 209), (92, 92), (249, 249)],
     4.786680732652187e-07, 51),
    (('hr', -1000.0), 'a65f51f2191456e0', '0ff06f7894956645', [(121, 121), (254, 254), (121, 121)],
     4.798159241701934e-07, 26),
]


def digest(data):
    return hashlib.sha256(data).hexdigest()[:16]


def record_json(rec):
    return json.dumps({k: (np.asarray(v).tolist() if isinstance(v, np.ndarray) else v) for k, v in rec.items()},
                      sort_keys=True)


@pytest.fixture(scope="module")
def mode_params():
    p = mp.load(CASE)
    return {"qr": p, "hr": mp.for_mode(p, "hr")}


@pytest.mark.parametrize("case", TRACK, ids=lambda c: "-".join(str(x) for x in c[0]))
def test_track_as_before(mode_params, case):
    (mode, hold, sj, ppm), tau_h, rec_h, tau0, tau1, last, up, down, early, late, eng, rel, blocked, f, ph = case
    kw = {"lane_kwargs": {"sj": sj}} if sj else {}
    tau, rec = track(mode_params[mode], ppm, 1, 60, TAU_C[mode], settle_words=220 if hold else 40, holdoff=hold,
                     mode=mode, **kw)
    assert float(tau[0, 0]) == tau0 and float(tau[-1, -1]) == tau1
    assert rec["codes"][-5:] == last and rec["freq"][-1] == f
    assert (rec["steps_up"], rec["steps_down"], rec["early"], rec["late"]) == (up, down, early, late)
    assert (rec["engaged_words"], rec["released_words"], rec["blocked_steps"]) == (eng, rel, blocked)
    if sj:
        assert float(rec["sj_phase_rad"][0, 3]) == ph
    assert digest(tau.tobytes()) == tau_h
    assert digest(record_json(rec).encode()) == rec_h


@pytest.mark.parametrize("case", LANE, ids=lambda c: "-".join(str(x) for x in c[0]))
def test_lane_calls_as_before(mode_params, case):
    (mode, ppm), out_h, inst_h, last, d2, code = case
    lane = LaneModel(mode_params[mode], ppm=ppm, seed=3)
    loop = Loop(1, lane.reference_codes(mode=mode)[0], 0, holdoff=True, mode=mode)
    outs, inst = [], []
    for _ in range(120):
        d8, e8 = lane.cycle(*loop.controls())
        loop.cycle(d8, e8)
        outs.append((d8, e8))
        inst.append(lane.last_instants.copy())
    assert outs[-3:] == last and float(inst[-1][5]) == d2 and loop.code == code
    assert digest(json.dumps(outs).encode()) == out_h
    assert digest(np.array(inst).tobytes()) == inst_h


def test_a_changed_figure_is_caught(mode_params):
    # the comparison itself: one position moved by a single unit in the last place changes the tau hash
    tau, _ = track(mode_params["qr"], 1000.0, 1, 60, TAU_C["qr"], settle_words=40)
    assert digest(tau.tobytes()) == TRACK[0][1]
    tau[2, 7] = np.nextafter(tau[2, 7], 1.0)
    assert digest(tau.tobytes()) != TRACK[0][1]
