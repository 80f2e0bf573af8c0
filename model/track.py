"""The loop tracking a frequency offset on the time-domain lane model: the data samplers' positions.

track() closes the loop (model.loop.Loop with the logic's latency) around model.lane.LaneModel, as the logic
does, and records for each data sampler the phase at which it samples its bit, after the bit's start at the
transmitter:
    tau = t_s - t_first - k UI_tx,   k = round((t_s - t_first - tau_c) / UI_tx)
with t_s the sampling instant before the random jitter (quantised code, rotator INL, the loop's dither and
latency, supply-to-phase gain x droop all in it), so that tau lies within half a UI of the eye's centre tau_c.
These are the positions over which the statistical eye is averaged (model/stateye.py). Counts, not times: a
run is `words` 125 MHz words after `settle_words` from the reference code.
"""
import numpy as np

from model import modes
from model.lane import LaneModel
from model.loop import Loop

DATA = modes.DATA_SAMPLERS["qr"]  # data samplers in the E0 D0 E1 D1 E2 D2 E3 D3 order (QR)


def track(params, ppm, latency_words, words, tau_c, settle_words=200, seed=1, noise=True, rj_rms_s=None,
          droop=True, offset=0, holdoff=False, mode="qr", lane_kwargs=None):
    """Positions tau[sampler, sample] of the mode's data samplers (QR D0..D3, HR D1 D3, FR D3:
    model.modes.DATA_SAMPLERS), and the run's record.

    params are the mode's (model.params.for_mode: its UI and pulse); lane_kwargs go to LaneModel as they are.

    The loop starts at the lane model's reference code (edge samplers on the crossings) with data offset
    `offset` (codes, the OFFSET register), the specification's loop (holdoff False) or the tracking mode
    (holdoff True: model.loop's hold-off and rate gate, tracking from the first word, so that the gate opens
    after its 256 words; settle_words must cover them for the positions to be the mode's).
    Returns (tau array (4, 4 * words): a sample a 500 MHz cycle, record dict: codes a word, steps, early/late
    totals, calls, words with the hold-off engaged in the measured part, steps it blocked)."""
    modes.check(mode)
    if abs(params.ui_s - modes.UI_S[mode]) > 1e-15:
        raise ValueError(f"track in {mode} takes that mode's parameters (ui_s {modes.UI_S[mode]:g} s), "
                         f"not ui_s {params.ui_s:g} s: model.params.for_mode")
    data = modes.DATA_SAMPLERS[mode]
    lane = LaneModel(params, ppm=ppm, seed=seed, noise=noise, rj_rms_s=rj_rms_s, droop=droop,
                     **(lane_kwargs or {}))
    code0, _ = lane.reference_codes(mode=mode)
    loop = Loop(latency_words, code0, offset, holdoff=holdoff, mode=mode)
    calls = 2 * (settle_words + words)
    taus = [[] for _ in data]
    for k in range(calls):
        d8, e8 = lane.cycle(*loop.controls())
        loop.cycle(d8, e8)
        if k >= 2 * settle_words:
            t = lane.last_nominal
            for i, j in enumerate(data):
                for cyc in (0, 8):
                    taus[i].append(t[cyc + j])
    t = np.array(taus) - lane.t_first
    k = np.round((t - tau_c) / lane.ui_tx)
    tau = t - k * lane.ui_tx
    traj = np.array(loop.trajectory)
    record = {
        "ppm": ppm, "calls": calls, "words": words, "settle_words": settle_words,
        "start_code": code0, "codes": traj[:, 3].astype(int).tolist(),
        "steps_up": int(np.sum(traj[:, 2] > 0)), "steps_down": int(np.sum(traj[:, 2] < 0)),
        "early": int(traj[:, 0].sum()), "late": int(traj[:, 1].sum()),
        "offset": int(offset), "holdoff": bool(holdoff), "mode": mode,
        "engaged_words": int(np.sum(traj[settle_words:, 4])), "blocked_steps": int(loop.blocked),
    }
    return tau, record
