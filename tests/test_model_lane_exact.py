"""The lane model and the closed loop give, to the last bit, the figures that they gave before their speed-up.

The figures below were taken from the lane model as it was before its front end's and controls' faster paths
(model/lane.py, model/frontend.py, model/codemap.py, model/loop.py at the tree's commit d0ceebe), on the tt case
params (tests/cases/model_params_tt.json), and typed in: for each run the first 16 hex digits of the SHA-256 of the
tau array's bytes and of the record (as sorted JSON), some values in full (repr), the last codes and the counts.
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
    (("qr", False, None, 1000.0), "515ab57ab3224e12", "b48ee36590c71986", 6.133561529458818e-10,
     5.699912077491553e-10, [49, 48, 48, 47, 48], 31, 56, 292, 502, 0, 0, 0, 0, None),
    (("qr", True, None, -1000.0), "abe1eaa24809787c", "1af7937742f48b1e", 5.687965219867383e-10,
     5.467151038059887e-10, [14, 15, 15, 16, 16], 148, 77, 1364, 880, 9, 51, 14, 234, None),
    (("hr", False, None, -1000.0), "f39f205f3a6e1ab8", "8d338d5b60434146", 8.564664714880398e-10,
     7.717507362475708e-10, [40, 39, 40, 41, 42], 61, 35, 243, 151, 0, 0, 0, 0, None),
    (("hr", True, None, 1000.0), "caeeea00507e7d2c", "3085facaa857496b", 7.90979069236738e-10,
     8.968459093099378e-10, [8, 9, 10, 11, 11], 74, 145, 455, 666, 0, 60, 19, -234, None),
    (("qr", False, (0.4, 5e6, 0.3), 1000.0), "c5b9c5493923a473", "a836ba07be91f65a", 7.688307183261492e-10,
     5.040025162436549e-10, [46, 45, 45, 45, 46], 32, 59, 278, 516, 0, 0, 0, 0, 4.232483111836178),
    (("qr", True, (0.6, 2e6, 1.0), -1000.0), "8712137c78be7420", "095ae0c11b86a5f3", 6.138444887696399e-10,
     6.053017730659054e-10, [11, 11, 12, 13, 14], 147, 81, 1325, 919, 0, 60, 5, 240, 4.358579533567468),
    (("hr", False, (0.3, 5e6, 0.0), 1000.0), "9020f3f2a4898dac", "a9d379e0a89f9d49", 1.0343244924861498e-09,
     8.103239116266465e-10, [57, 56, 55, 54, 53], 35, 64, 134, 260, 0, 0, 0, 0, 3.9481753828331296),
    (("hr", True, (0.6, 2e6, 2.0), -1000.0), "802f7fc0852fd795", "113ffb2a72648308", 8.575182230001825e-10,
     7.945208856928882e-10, [47, 48, 47, 46, 46], 150, 99, 609, 512, 0, 60, 5, 168, 5.3774479579133505),
]

# (mode, ppm): hash of the calls' (d8, e8), hash of their instants, the last three (d8, e8), the last call's D2
# instant (index 5), the loop's code at the end
LANE = [
    (("qr", 1000.0), "dfd53f381464da4b", "27d4c3018c394ba7", [(209, 162), (92, 185), (249, 242)],
     4.785422784676503e-07, 57),
    (("hr", -1000.0), "6e1716cfb5881bf1", "023c4c1a6e1f6a53", [(121, 121), (254, 254), (121, 121)],
     4.797907343621585e-07, 33),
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
