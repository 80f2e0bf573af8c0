"""Measure a transistor lane's raw file: bit errors against PRBS7, eye width, energy per bit.

    python bench/measure/lane_report.py RAWFILE --vdd 1.8 --seed 127 --ui 500e-12 --t0 T \
        --window T1 T2 --min-bits 254 [--clock v(clk250)] [--data v(d0),...,v(d7)] \
        [--eye-pos v(sp)] [--eye-neg v(sn)] [--eye-threshold 0.02] [--vsup v(vdd_die),v(vss_die)] \
        [--isup i(vmeas)] [--instants v(cke0),v(ckd0),...,v(ckd3)] [--mode qr|hr|fr]

Data outputs are sampled at mid-period after each rising clock edge; cycles whose sampling point falls
outside the window are left out. The words (D0..D7 each) in time order are compared with prbs7(seed) at
every delay. The eye is measured at the sampler inputs (eye-pos minus eye-neg) over the window, with t0 a
nominal bit boundary there: eye_width_ui is the worst slot of the 4-slot frame, eye_width_all_ui the
largest gap of the fold modulo one UI. At the sampler's threshold (+-20 mV by default, a sampler's
sensitivity), eye_width_p20mv_ui and eye_width_m20mv_ui are the worst slot's opening at +20 mV and at
-20 mV (eye.threshold_openings: every bit of the slot decided right), and eye_width_20mv_ui the smaller of
the two; a threshold beyond the swing gives 0. Energy is v(vsup) * i(isup) over the window (one vsup name: its
voltage to ground; two: the first minus the second). With --instants (the eight sampler clocks in their
nominal order, E0 D0 E1 D1 E2 D2 E3 D3), instant_skew_ps is the worst deviation of the spacing of the
sampling instants from 250 ps, with instant_spacing_min_ps and instant_spacing_max_ps (measure/instants.py).

--mode (model/modes.py; qr, the default, 2 Gb/s) names the data-rate mode; --ui must be its UI (500 ps, 1 ns
in hr, 2 ns in fr). The data outputs (the eight, D0..D7) then give the mode's data samples alone, in time
order: QR all eight (D0..D3 of one 500 MHz cycle, then of the next); HR D1, D3, D5, D7 (d[2j+1], the odd data
samples, D1 and D3 of each cycle: the even ones are its edges); FR D3, D7 (d[4j+3], D3 of each cycle). These
are compared with PRBS7 as above. The eye is folded on the mode's UI over a frame of as many slots as the
mode has data samplers (4, 2, 1), and the energy is divided by the window's bits at the mode's rate. A lower
mode prints three figures more: eye_width_ps (the worst slot's eye in ps), power_mw (the supply energy over
the window's length) and bits_per_cycle (the data samples read a CLK250 cycle).
Prints `name = number` lines; any failure exits 1.
"""

import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))   # the project's root, for model.modes
from measure import align, digital, energy, eye, instants, rawfile  # noqa: E402
from model import modes  # noqa: E402


def data_columns(mode):
    """The columns of D0..D7 (a CLK250 cycle's eight data outputs, time order) that carry the mode's data
    samples: the data indices of model.modes.pairs taken in an 8-output cycle (a 16-bit word is two cycles)."""
    index = [i for _, _, i in modes.pairs(mode)]
    cols = sorted({i % 8 for i in index})
    if sorted(i for i in index if i < 8) != cols or sorted(i - 8 for i in index if i >= 8) != cols:
        raise ValueError(f"mode {mode}'s data samples do not repeat every eight outputs")
    return cols


def eye_slots(mode):
    """The eye's frame in the mode's UIs: one slot a data sampler (QR 4, HR 2, FR 1)."""
    return len(modes.DATA_SAMPLERS[modes.check(mode)])


def names(text):
    return [n.strip().lower() for n in text.split(",") if n.strip()]


def parse(argv):
    ap = argparse.ArgumentParser(description="Measure a lane's raw file.")
    ap.add_argument("rawfile")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--seed", type=int, required=True)
    ap.add_argument("--ui", type=float, required=True)
    ap.add_argument("--t0", type=float, default=None,
                    help="a bit boundary at the sampler inputs (default: the centre of the crossings' cluster)")
    ap.add_argument("--window", type=float, nargs=2, metavar=("T1", "T2"), required=True)
    ap.add_argument("--min-bits", type=int, required=True)
    ap.add_argument("--clock", default="v(clk250)")
    ap.add_argument("--data", type=names, default=names(",".join(f"v(d{k})" for k in range(8))))
    ap.add_argument("--eye-pos", default="v(sp)")
    ap.add_argument("--eye-neg", default="v(sn)")
    ap.add_argument("--eye-threshold", type=float, default=0.02,
                    help="the sampler's threshold in V; the opening is measured at + and - this (default 0.02)")
    ap.add_argument("--vsup", type=names, default=names("v(vdd_die),v(vss_die)"))
    ap.add_argument("--isup", default="i(vmeas)")
    ap.add_argument("--instants", type=names, default=[],
                    help="the eight sampler clocks in their nominal order (E0 D0 E1 D1 E2 D2 E3 D3)")
    ap.add_argument("--mode", default="qr", choices=modes.MODES,
                    help="the data-rate mode: which outputs are data, the eye's slots (default qr)")
    return ap.parse_args(argv)


def report(a):
    """The figures of the lane, in print order."""
    t1, t2 = a.window
    if not t1 < t2:
        raise ValueError(f"window {t1}..{t2} is empty")
    if len(a.vsup) not in (1, 2):
        raise ValueError("--vsup takes one or two names")
    if a.instants and len(a.instants) != 8:
        raise ValueError(f"--instants names {len(a.instants)} clocks: need the eight samplers'")
    if abs(a.ui - modes.UI_S[a.mode]) > 1e-6 * modes.UI_S[a.mode]:
        raise ValueError(f"--ui {a.ui:g} s is not mode {a.mode}'s UI ({modes.UI_S[a.mode]:g} s)")
    if len(set(a.data)) != len(a.data):
        raise ValueError(f"--data names an output more than once: {','.join(a.data)}")
    if a.mode != "qr" and len(a.data) != 8:
        raise ValueError(f"--data names {len(a.data)} outputs: mode {a.mode} reads its samples of D0..D7, eight")
    slots = eye_slots(a.mode)
    wanted = [a.clock] + a.data + [a.eye_pos, a.eye_neg] + a.vsup + [a.isup] + a.instants
    t, vec = rawfile.read_raw(a.rawfile, wanted)
    if not (t[0] <= t1 and t2 <= t[-1]):
        raise ValueError(f"window {t1:.4e}..{t2:.4e} s is outside the data ({t[0]:.4e}..{t[-1]:.4e} s)")

    outputs = {n: vec[n.lower()] for n in a.data}
    words, _ = digital.sample_outputs(t, vec[a.clock.lower()], outputs, a.vdd, window=(t1, t2))
    if a.mode != "qr":
        words = words[:, data_columns(a.mode)]
    result = align.compare_prbs7(align.flatten_words(words), a.min_bits, seed=a.seed)

    diff = vec[a.eye_pos.lower()] - vec[a.eye_neg.lower()]
    e = eye.measure_eye(t, diff, a.t0, a.ui, slots=slots, window=(t1, t2))
    if not a.eye_threshold >= 0:
        raise ValueError(f"--eye-threshold {a.eye_threshold} is not a non-negative voltage")
    sides = [eye.threshold_openings(t, diff, a.t0, a.ui, sign * a.eye_threshold, slots=slots, window=(t1, t2))
             for sign in (1, -1)]
    mv = f"{a.eye_threshold * 1e3:g}".replace(".", "p")

    vsup = vec[a.vsup[0]] - (vec[a.vsup[1]] if len(a.vsup) == 2 else 0.0)
    e_bit = energy.energy_per_bit(t, vsup, vec[a.isup.lower()], t1, t2, a.ui)

    figures = [("bits_checked", result.bits_checked), ("bit_errors", result.bit_errors),
               ("bit_delay", result.delay), ("eye_width_ui", e.worst), ("eye_width_all_ui", e.opening),
               (f"eye_width_{mv}mv_ui", min(sides[0].worst, sides[1].worst)),
               (f"eye_width_p{mv}mv_ui", sides[0].worst), (f"eye_width_m{mv}mv_ui", sides[1].worst),
               ("energy_pj_per_bit", e_bit * 1e12)]
    if a.mode != "qr":
        figures += [("eye_width_ps", e.worst * a.ui * 1e12), ("power_mw", e_bit / a.ui * 1e3),
                    ("bits_per_cycle", len(data_columns(a.mode)))]
    if a.instants:
        skew, spacings, _ = instants.instant_spacing(t, [vec[n] for n in a.instants], a.vdd, (t1, t2))
        figures += [("instant_skew_ps", skew * 1e12), ("instant_spacing_min_ps", float(min(spacings)) * 1e12),
                    ("instant_spacing_max_ps", float(max(spacings)) * 1e12)]
    return figures


def main(argv=None):
    a = parse(argv)
    try:
        figures = report(a)
    except (OSError, ValueError, KeyError) as exc:
        print(f"lane_report: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
