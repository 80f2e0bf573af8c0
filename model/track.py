"""The loop tracking a frequency offset on the time-domain lane model: the data samplers' positions.

track() closes the loop (model.loop.Loop with the logic's latency) around model.lane.LaneModel, as the logic
does, and records for each data sampler the phase at which it samples its bit, after the bit's start at the
transmitter:
    tau = t_s - t_first - k UI_tx,   k = round((t_s - t_first - tau_c) / UI_tx)
with t_s the sampling instant before the random jitter (quantised code, rotator INL, the loop's dither and
latency, supply-to-phase gain x droop all in it), so that tau lies within half a UI of the eye's centre tau_c.
Where the lane's frame is not a constant bit period (a ramp, or sinusoidal jitter on the transmitter: lane_kwargs
sj=(amplitude_ui_pp, freq_hz, phase_rad)), tau is taken from the start of the bit decided as the lane sends it:
    tau = t_s - bit_start(k),   k = round(bit_at(t_s - tau_c)),
so that the eye sees the sampling position against its own bit; under jitter the record also holds each
position's jitter phase at its bit (sj_phase_rad, in [0, 2 pi)), for an eye whose neighbours move (model/jtol.py).
These are the positions over which the statistical eye is averaged (model/stateye.py). Counts, not times: a
run is `words` 125 MHz words after `settle_words` from the reference code.
"""
import numpy as np

from model import codemap, modes
from model.lane import LaneModel
from model.loop import Loop

DATA = modes.DATA_SAMPLERS["qr"]  # data samplers in the E0 D0 E1 D1 E2 D2 E3 D3 order (QR)


def track(params, ppm, latency_words, words, tau_c, settle_words=200, seed=1, noise=True, rj_rms_s=None,
          droop=True, offset=0, holdoff=False, mode="qr", lane_kwargs=None, detail=False):
    """Positions tau[sampler, sample] of the mode's data samplers (QR D0..D3, HR D1 D3, FR D3:
    model.modes.DATA_SAMPLERS), and the run's record.

    params are the mode's (model.params.for_mode: its UI and pulse); lane_kwargs go to LaneModel as they are.

    The loop starts at the lane model's reference code (edge samplers on the crossings) with data offset
    `offset` (codes, the OFFSET register), the specification's loop (holdoff False) or the tracking mode
    (holdoff True: model.loop's second-order tracking mode, tracking from the first word; settle_words must
    cover its start, for the positions to be the mode's: at +-1000 ppm the mode is released over its first
    words, up to about 400, while the frequency path learns the offset, which it holds from about 500 words
    on: bench/model/estimate.py's SETTLE_WORDS).
    Returns (tau array (data samplers, 4 * words): a sample a 500 MHz cycle, record dict: codes a word, steps,
    early/late totals, calls, words with the hold-off engaged in the measured part, steps it blocked; under
    sinusoidal jitter also sj and sj_phase_rad, the jitter's phase at each position's bit, tau's shape).
    detail: the record also holds the slips and the edge samplers' distances from the crossings (slip_record).
"""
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
    edges = modes.EDGE_SAMPLERS[mode] if detail else ()
    etaus = [[] for _ in edges]
    for k in range(calls):
        d8, e8 = lane.cycle(*loop.controls())
        loop.cycle(d8, e8)
        if k >= 2 * settle_words:
            t = lane.last_nominal
            for i, j in enumerate(data):
                for cyc in (0, 8):
                    taus[i].append(t[cyc + j])
            for i, j in enumerate(edges):
                for cyc in (0, 8):
                    etaus[i].append(t[cyc + j])
    t_abs = np.array(taus)
    sj_phase = None
    if lane.sj is None and lane.ramp is None:
        t = t_abs - lane.t_first
        k = np.round((t - tau_c) / lane.ui_tx)
        tau = t - k * lane.ui_tx
    else:
        k = np.round(lane.bit_at(t_abs - tau_c))
        tau = t_abs - lane.bit_start(k)
        if lane.sj is not None:
            sj_phase = np.mod(lane.sj_phase(k), 2 * np.pi)
    traj = np.array(loop.trajectory)
    record = {
        "ppm": ppm, "calls": calls, "words": words, "settle_words": settle_words,
        "start_code": code0, "codes": traj[:, 3].astype(int).tolist(),
        "steps_up": int(np.sum(traj[:, 2] > 0)), "steps_down": int(np.sum(traj[:, 2] < 0)),
        "early": int(traj[:, 0].sum()), "late": int(traj[:, 1].sum()),
        "offset": int(offset), "holdoff": bool(holdoff), "mode": mode,
        "engaged_words": int(np.sum(traj[settle_words:, 4])), "released_words": int(np.sum(traj[settle_words:, 5])),
        "blocked_steps": int(loop.blocked), "freq": traj[:, 6].astype(int).tolist(),
    }
    if sj_phase is not None:
        record["sj"] = list(lane.sj)
        record["sj_phase_rad"] = sj_phase
    if detail:
        record.update(slip_record(lane, mode, k, np.array(etaus)))
    return tau, record


def decided_bit(lane, t, back):
    """(k, error): the bit k whose start plus `back` lies nearest each instant t, and t less that point (s).
    The frame's constant bit period, or the lane's own bit_start / bit_at under a ramp or sinusoidal jitter."""
    if lane.sj is None and lane.ramp is None:
        x = t - lane.t_first - back
        k = np.round(x / lane.ui_tx)
        return k, x - k * lane.ui_tx
    k = np.round(lane.bit_at(t - back))
    return k, t - back - lane.bit_start(k)


def slip_record(lane, mode, k_data, t_edges):
    """The slips and the edge samplers' distances from the crossings, from a run's data samplers' decided bits
    k_data (samplers, samples: one a 500 MHz cycle each) and its edge samplers' instants t_edges (the mode's
    edge samplers, samples; without the random jitter).

    A slip: a data sampler deciding, at a 500 MHz cycle, another bit than the one after its previous cycle's by
    the bits a cycle (2 ns / the mode's UI: QR 4, HR 2, FR 1), so that a bit is decided twice or not at all.
    Since tau is folded about the eye's centre, a slip shows there only as a spread of about a UI; the decided
    bits show each one. `slips` counts the cycles at which any data sampler slips.
    The edge samplers' distance: each instant against the nearest crossing of the data, a bit's start plus the
    front end's mean crossing delay (LaneModel.crossing_delay_s, as phase_errors_s takes it), signed, positive
    late; `edge_max_codes` the largest in size in rotator codes (31.25 ps)."""
    step = int(round(codemap.PERIOD_S / modes.UI_S[modes.check(mode)]))
    k_data = np.asarray(k_data)
    if k_data.ndim != 2 or k_data.shape[1] < 2:
        raise ValueError("slip_record needs each data sampler's decided bits over two cycles or more")
    slipped = np.any(np.diff(k_data, axis=1) != step, axis=0)
    t_edges = np.asarray(t_edges, float)
    if t_edges.ndim != 2 or t_edges.size == 0:
        raise ValueError("slip_record needs the edge samplers' instants")
    _, err = decided_bit(lane, t_edges, lane.crossing_delay_s())
    return {"slips": int(np.sum(slipped)), "bits_a_cycle": step,
            "edge_error_min_s": float(err.min()), "edge_error_max_s": float(err.max()),
            "edge_max_codes": float(np.max(np.abs(err)) / codemap.CODE_S)}
