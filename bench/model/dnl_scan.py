"""The tracking mode's released words against the rotator table's DNL.

    python bench/model/dnl_scan.py PARAMS.json OUT.jsonl SCALE [SCALE ...] [--words N]

Each SCALE s: rot_ck_s and rot_ckb_s made t_line + s (t - t_line), t_line the line of the ideal step (2 ns / 64)
through the table's mean, so that INL and DNL scale by s and nothing else changes; then model.track in the
tracking mode (Loop(holdoff=True), the RTL's word for word) in QR, HR and FR at +1000 and -1000 ppm, N words
(20,000) after 600 of settling (bench/model/estimate.py's SETTLE_WORDS), seed 1, noise, jitter and droop on.
One line a run: scale, INL / DNL of CK's and CKB's tables (ps), mode, ppm, released and engaged words, steps.
"""
import argparse, dataclasses, json, sys, time
from pathlib import Path
import numpy as np
ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import params as mp
from model.track import track

STEP = 2e-9 / 64
TAU_C = {"qr": 0.6e-9, "hr": 1.1e-9, "fr": 2.1e-9}


def scaled(t, s):
    t = np.asarray(t)
    c = np.arange(len(t))
    a = np.mean(t - c * STEP)
    line = a + c * STEP
    return (line + s * (t - line)).tolist()


def lin(t):
    t = np.asarray(t) * 1e12
    c = np.arange(len(t))
    d = t - c * STEP * 1e12
    inl = d - d.mean()
    steps = np.diff(np.r_[t, t[0] + 2000.0])
    return float(np.ptp(inl)), float(np.max(np.abs(steps - STEP * 1e12))), float(steps.max())


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("params"); ap.add_argument("out"); ap.add_argument("scales", nargs="+", type=float)
    ap.add_argument("--words", type=int, default=20000)
    ap.add_argument("--modes", default="qr,hr,fr")
    a = ap.parse_args()
    p = mp.load(a.params)
    with open(a.out, "a") as f:
        for s in a.scales:
            q = dataclasses.replace(p, rot_ck_s=scaled(p.rot_ck_s, s), rot_ckb_s=scaled(p.rot_ckb_s, s))
            mp.check(q)
            ck, ckb = lin(q.rot_ck_s), lin(q.rot_ckb_s)
            for mode in a.modes.split(","):
                pm = q if mode == "qr" else mp.for_mode(q, mode)
                for ppm in (1000.0, -1000.0):
                    t0 = time.process_time()
                    _, rec = track(pm, ppm, 1, a.words, TAU_C[mode], settle_words=600, seed=1, holdoff=True, mode=mode)
                    row = dict(params=a.params, scale=s, ck_inl_pp_ps=ck[0], ck_dnl_max_ps=ck[1], ck_step_max_ps=ck[2],
                               ckb_inl_pp_ps=ckb[0], ckb_dnl_max_ps=ckb[1], ckb_step_max_ps=ckb[2], mode=mode, ppm=ppm,
                               words=a.words, released_words=rec["released_words"], engaged_words=rec["engaged_words"],
                               steps_up=rec["steps_up"], steps_down=rec["steps_down"], blocked=rec["blocked_steps"],
                               cpu_s=round(time.process_time() - t0, 1))
                    f.write(json.dumps(row) + "\n"); f.flush()
                    print(json.dumps(row), flush=True)


if __name__ == "__main__":
    main()
