"""The model's margin and error rate in the loop that ships, on one params file with one change: what giquart
needs of its clock inputs and of its input swing (docs/interfaces.md, "What giquart needs from its
surroundings").

    python bench/interfaces/ship_margin.py PARAMS.json [--rj-ps PS] [--vppd V] [--offsets P:M]
        [--no-sampler-offsets] [--jobs J] [--words N] [--label TEXT] [--out RESULT.json]

The loop that ships is the tracking mode (LOOP_CFG.HOLDOFF = 1, which the firmware sets after lock; the
model's second-order loop, bench/model/estimate.py's "holdoff" loop). As the model bench does for the stretch
row margin_1e12, the loop tracks +1000 and -1000 ppm on the time-domain lane model (noise, random jitter and
droop on; seed 1; 600 settling words and 4,000 words after them) at the data offsets given (--offsets
P1000:M1000, the firmware's centred offsets of the model bench run the params came from; 0:0 by default),
and each data sampler's positions are averaged over the statistical eye (bench/model/estimate.py's one_run).

Changes (each optional; none gives the params file's own figures):
- --rj-ps: the sampling instants' random jitter (the params' rj_rms_s, Gaussian, rms, ps);
- --vppd: the far-end transmitter's swing (Vppd into a matched load): the pads' pulse response and its level
  scaled from the params' tx_vppd_v, the front end's static curve, pole and delay kept (linear pads: the
  channel and the termination are passive; rx_inbuf's limiting is after the pads, in the static curve). A
  params file built from a front-end run at that swing (bench/interfaces/clk_table.py --vppd) needs no scaling,
  and then --vppd equal to its tx_vppd_v changes nothing;
- --no-sampler-offsets: every sampler's trip point at 0 V (the params' offsets_v, from the mismatch samples, set
  to 0), as the transistor lane's samplers, which have no mismatch, are.

Prints, as 'name = number': margin_ui and margin_ps (the smaller side at 1e-12, the worst data sampler, the worse
ppm), log10_ber (the lane's rate, the worse ppm, floored at -30 as the model bench prints it), and each ppm's
margin and rate; with --out writes them as JSON. A missing or garbled params file, a bad argument or a
closed eye exits 1 with a message.
"""
import argparse
import dataclasses
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench" / "model"))
from model import params as mp  # noqa: E402
from model.stateye import StatEye  # noqa: E402
from model.track import DATA  # noqa: E402
import estimate as est  # noqa: E402

LOOP = "holdoff"          # the tracking mode that the firmware sets after lock: the loop that ships
LATENCY_WORDS = 1         # rtl/giquart_logic.sv's latency_words (checked in main)


class InputError(ValueError):
    """A bad argument or params file."""


def latency_words(rtl=ROOT / "rtl" / "giquart_logic.sv"):
    import re
    found = re.findall(r"latency_words = ([0-9]+)", Path(rtl).read_text())
    if len(found) != 1:
        raise InputError(f"{rtl} must state its loop latency once as 'latency_words = N'")
    return int(found[0])


def changed(p, rj_ps=None, vppd=None, no_offsets=False):
    """The params p with the sampling jitter and the swing changed (None keeps each), and with no_offsets every
    sampler's trip point at 0 V."""
    kw = {}
    if no_offsets:
        kw["offsets_v"] = [0.0] * len(p.offsets_v)
    if rj_ps is not None:
        if not (isinstance(rj_ps, (int, float)) and math.isfinite(rj_ps) and 0 <= rj_ps <= 50):
            raise InputError(f"the random jitter is 0 to 50 ps rms, not {rj_ps!r}")
        kw["rj_rms_s"] = rj_ps * 1e-12
    if vppd is not None:
        if not (isinstance(vppd, (int, float)) and math.isfinite(vppd) and 0.01 <= vppd <= 5):
            raise InputError(f"the swing is 0.01 to 5 Vppd, not {vppd!r}")
        k = vppd / p.tx_vppd_v
        kw["pulse_in_v"] = [v * k for v in p.pulse_in_v]
        kw["pulse_in_dc_v"] = p.pulse_in_dc_v * k
        kw["tx_vppd_v"] = float(vppd)
    q = dataclasses.replace(p, **kw)
    mp.check(q)
    return q


def parse_offsets(text):
    parts = str(text).split(":")
    if len(parts) != 2:
        raise InputError(f"--offsets takes P1000:M1000 (two integers), not {text!r}")
    try:
        a, b = (int(x) for x in parts)
    except ValueError:
        raise InputError(f"--offsets takes P1000:M1000 (two integers), not {text!r}") from None
    return {1000.0: a, -1000.0: b}


def ship_margin(p, offsets, words=est.WORDS, jobs=1, seed=1):
    """The tracking mode's figures at +-1000 ppm: {margin_s, margin_ui, log10_ber, runs: [...]}."""
    eye = StatEye(p)
    sigma = float(np.hypot(p.fe_noise_v, p.sampler_noise_v))
    log_ber = dict(zip(DATA, eye.log_ber_many([p.offsets_v[j] for j in DATA], sigma, p.rj_rms_s)))
    lat = latency_words()
    args = [(p, eye, log_ber, LOOP, ppm, offsets[ppm], lat, words, seed) for ppm in est.PPMS]
    try:
        if jobs > 1:
            with ProcessPoolExecutor(max_workers=min(jobs, len(args))) as pool:
                runs = [f.result() for f in [pool.submit(est.one_run, *a) for a in args]]
        else:
            runs = [est.one_run(*a) for a in args]
    except ValueError as e:
        raise InputError(f"the model gives no margin: {e}") from None
    m = min(r["margin_s"] for r in runs)
    return {"margin_s": m, "margin_ui": m / p.ui_s, "log10_ber": max(r["log10_ber"] for r in runs),
            "rj_rms_s": p.rj_rms_s, "tx_vppd_v": p.tx_vppd_v, "sigma_v": sigma,
            "runs": [{"ppm": r["ppm"], "offset": r["offset"], "margin_s": r["margin_s"],
                      "log10_ber": r["log10_ber"]} for r in runs]}


def report(out, label=""):
    lines = []
    if label:
        lines.append(f"# {label}")
    lines += [f"margin_ui = {out['margin_ui']:.4g}", f"margin_ps = {1e12 * out['margin_s']:.4g}",
              f"log10_ber = {est.floored(out['log10_ber']):.4g}", f"rj_rms_ps = {1e12 * out['rj_rms_s']:.4g}",
              f"tx_vppd_v = {out['tx_vppd_v']:.4g}"]
    for r in out["runs"]:
        tag = est.ppm_tag(r["ppm"])
        lines += [f"{tag}_offset = {r['offset']}", f"{tag}_margin_ps = {1e12 * r['margin_s']:.4g}",
                  f"{tag}_log10_ber = {est.floored(r['log10_ber']):.4g}"]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--rj-ps", type=float)
    ap.add_argument("--vppd", type=float)
    ap.add_argument("--offsets", default="0:0")
    ap.add_argument("--no-sampler-offsets", action="store_true")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--words", type=int, default=est.WORDS)
    ap.add_argument("--label", default="")
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    t0 = time.process_time()
    try:
        if a.words < 100:
            raise InputError(f"--words is at least 100, not {a.words}")
        p = changed(mp.load(a.params), a.rj_ps, a.vppd, a.no_sampler_offsets)
        out = ship_margin(p, parse_offsets(a.offsets), a.words, max(1, a.jobs))
    except (InputError, mp.ParamsError, OSError) as e:
        print(f"ship_margin: {e}", file=sys.stderr)
        return 1
    out["params"] = str(a.params)
    out["label"] = a.label
    print(report(out, a.label))
    print(f"cpu_s = {time.process_time() - t0:.1f}")
    if a.out:
        Path(a.out).write_text(json.dumps(out, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
