"""The data samplers' sampling margin on the model, on a transistor lane run, and the two compared.

    python bench/model/margin.py PARAMS.json --code C --offset O [--raw LANE.raw --vdd V] [--window T1 T2]

Without --raw: the model's margin at the codes (model.margin.model_margin: noise and random jitter off, the
lane's frame, droop on). With --raw: also the same figure on the transistor lane's raw file, from
- the eye's crossings: zero crossings of v(xafe.sp) - v(xafe.sn) (the sampler inputs) in the window;
- each data sampler's instants: the rising VDD/2 crossings of its clock v(xafe.ckd0..3) (D0..D3) in the
  window, plus the aperture of the params (the sampler row deck's, at the same corner);
and margin_error_pct = 100 |model - transistor| / transistor (the specification's model_agreement row).
Prints 'name = number' lines; a missing vector or an empty window fails (exit 1).
"""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
from model import params as mp  # noqa: E402
from model.margin import margin_from_instants, model_margin  # noqa: E402

CLOCKS = ("v(xafe.ckd0)", "v(xafe.ckd1)", "v(xafe.ckd2)", "v(xafe.ckd3)")


def rising(t, v, level):
    above = v >= level
    i = np.nonzero(~above[:-1] & above[1:])[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def zero_crossings(t, v):
    s = np.sign(v)
    i = np.nonzero(s[:-1] * s[1:] < 0)[0]
    return t[i] + (t[i + 1] - t[i]) * v[i] / (v[i] - v[i + 1])


def transistor_margin(raw, params, vdd, window):
    """margin_from_instants on a transistor lane's raw file (see the module)."""
    from measure import rawfile
    t, vec = rawfile.read_raw(raw, ["v(xafe.sp)", "v(xafe.sn)", *CLOCKS])
    sel = (t >= window[0]) & (t < window[1])
    if np.count_nonzero(sel) < 100:
        raise ValueError(f"the raw file has too few points in the window {window}")
    cross = zero_crossings(t[sel], (vec["v(xafe.sp)"] - vec["v(xafe.sn)"])[sel])
    inst = []
    for name in CLOCKS:
        edges = rising(t[sel], vec[name][sel], vdd / 2) + params.aperture_s
        inst.append(edges[(edges >= window[0]) & (edges < window[1])])
    return margin_from_instants(inst, cross, params.ui_s)


def show(prefix, m):
    print(f"{prefix}_margin_ui = {m['worst_ui']:.5g}")
    print(f"{prefix}_margin_ps = {1e12 * m['worst_s']:.5g}")
    print(f"{prefix}_band_ps = {1e12 * m['band_s']:.5g}")
    for d in m["samplers"]:
        s = d["sampler"].lower()
        print(f"{prefix}_{s}_left_ps = {1e12 * d['left_s']:.5g}")
        print(f"{prefix}_{s}_right_ps = {1e12 * d['right_s']:.5g}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("params")
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--offset", type=int, required=True)
    ap.add_argument("--raw")
    ap.add_argument("--vdd", type=float)
    ap.add_argument("--window", type=float, nargs=2, default=(20e-9, 168e-9))
    a = ap.parse_args(argv)
    try:
        p = mp.load(a.params)
        m = model_margin(p, a.code, a.offset, tuple(a.window))
        show("model", m)
        if a.raw:
            if a.vdd is None:
                raise ValueError("--raw needs --vdd")
            tm = transistor_margin(a.raw, p, a.vdd, tuple(a.window))
            show("transistor", tm)
            if tm["worst_s"] <= 0:
                raise ValueError("the transistor lane's margin is not positive: no comparison in percent")
            print(f"margin_error_pct = {100 * abs(m['worst_s'] - tm['worst_s']) / tm['worst_s']:.4g}")
    except (mp.ParamsError, ValueError, OSError) as e:
        print(f"margin: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
