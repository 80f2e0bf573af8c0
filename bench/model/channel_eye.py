"""A user's channel through giquart's model: the eye and a margin estimate in each data-rate mode, from the
channel's S-parameters and the model bench's parameters, without a new transient.

    python bench/model/channel_eye.py FILE.s4p PARAMS.json [--rx-load RX_LOAD.txt] [--modes qr,hr,fr]
        [--words N] [--loop-latency-words L] [--out OUT.json]
    python bench/model/channel_eye.py --bench-ladder PARAMS.json [...]

FILE.s4p: a Touchstone 4-port, ports 1 2 3 4 = the pair's P and N at the transmitter's end, then P and N at
the receiver's pads (the order of bench/parts/channel.sp's IP IN OP ON), any reference impedance (scikit-rf
renormalises it to 50 ohm), up to 10 GHz or more; with --bench-ladder the bench's own ladder (four ngspice
.ac runs of bench/parts/channel.sp, as bench/channel_ac.py makes them). The receiver's pad capacitance and
ESD belong to the file (the bench's channel holds 200 fF a line at each end).
PARAMS.json: a model bench run's params.json (its corner's front end, clocks, samplers and noise);
RX_LOAD.txt: that run's receiver load (the rx_load run: rx_load/rx_load.txt beside params.json, the default).

For each mode (model.modes, default all three): the pads' pulse of one bit at the mode's UI through the
Network (model.channel: the transmitter of params, 50 ohm a side, its edges and swing; the receiver's .ac
load), then the front end's limiter and pole of params, and the estimate of bench/model/estimate.py's lower
modes: the statistical eye at one position (its opening at 1e-12 for each data sampler, own trip point) and
the specification's loop (LOOP_CFG.HOLDOFF = 0) at data offset 0 tracking +1000 and -1000 ppm on the
time-domain lane model: log10_ber_MODE (floored at -30) and margin_ui_MODE (the smaller side at 1e-12, the
worst data sampler, the worse ppm). QR's figures here are at offset 0 (the model bench's QR margin is taken
at the firmware's centred offsets and with the tracking mode, so it differs). The pulse's figures (peak, its
time, main and first post-cursor) and the channel's SDD21 at 1 and 2 GHz are printed too. Every figure is an
estimate with the noise and jitter printed beside it. A missing or garbled file exits 1 with a message.
"""
import argparse
import importlib.util
import json
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from model import channel as ch  # noqa: E402
from model import modes  # noqa: E402
from model import params as mp  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_estimate", Path(__file__).resolve().parent / "estimate.py")
est = importlib.util.module_from_spec(_spec)
sys.modules["model_estimate"] = est      # so that --jobs' worker processes find its functions by name
_spec.loader.exec_module(est)


def rtl_latency():
    """The loop latency the logic states (rtl/giquart_logic.sv's 'latency_words = N', once)."""
    found = re.findall(r"latency_words = ([0-9]+)", (ROOT / "rtl" / "giquart_logic.sv").read_text())
    if len(found) != 1:
        raise ValueError("rtl/giquart_logic.sv must state its loop latency once as 'latency_words = N'")
    return int(found[0])


def parse_all_modes(text):
    items = [m.strip() for m in str(text).split(",") if m.strip()]
    if not items or any(m not in modes.MODES for m in items) or len(set(items)) != len(items):
        raise ValueError(f"--modes takes {', '.join(modes.MODES)} (comma-separated, each once), not {text!r}")
    return [m for m in modes.MODES if m in items]


def run(ntw, load, p, mode_list, latency, words=None, jobs=1):
    """(channel figures, estimate_modes' output) for the Network ntw with the load on params p."""
    d = ch.sdd(ntw)
    fig = {}
    for f0 in (1e9, 2e9):
        if d.f[0] <= f0 <= d.f[-1]:
            s21 = np.interp(f0, d.f, d.s[:, 1, 0].real) + 1j * np.interp(f0, d.f, d.s[:, 1, 0].imag)
            fig[f"sdd21_{f0 / 1e9:g}ghz_db"] = 20 * np.log10(abs(s21))
    fl, zl = load
    fig["rx_load_dc_ohm"] = float(zl[0].real)
    fig["rx_load_1ghz_re_ohm"] = float(np.interp(1e9, fl, zl.real))
    fig["rx_load_1ghz_im_ohm"] = float(np.interp(1e9, fl, zl.imag))
    mode_params = {}
    for m in mode_list:
        pm = ch.params_for_ui(p, ntw, load, modes.UI_S[m], ntw.name or "the channel")
        pf = ch.pulse_figures(pm.pulse_in_v, pm.pulse_dt_s, pm.ui_s)
        fig.update({f"pulse_peak_{m}_mv": 1e3 * pf["peak_v"], f"pulse_peak_time_{m}_ps": 1e12 * pf["peak_s"],
                    f"pulse_main_{m}_mv": 1e3 * pf["main_v"], f"pulse_post1_{m}_mv": 1e3 * pf["post1_v"]})
        mode_params[m] = pm
    return fig, est.estimate_modes(mode_params, latency, words, jobs=jobs)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("channel", nargs="?", help="a Touchstone .s4p (ports IP IN OP ON)")
    ap.add_argument("params")
    ap.add_argument("--bench-ladder", action="store_true", help="the bench's ladder (bench/parts/channel.sp)")
    ap.add_argument("--rx-load", help="the receiver's load (default: rx_load/rx_load.txt beside PARAMS)")
    ap.add_argument("--modes", default="qr,hr,fr")
    ap.add_argument("--words", type=int, default=None, help="words tracked after settling (default 4,000)")
    ap.add_argument("--loop-latency-words", type=int, default=None, help="default: the RTL's")
    ap.add_argument("--jobs", type=int, default=1)
    ap.add_argument("--out")
    a = ap.parse_args(argv)
    try:
        if bool(a.channel) == bool(a.bench_ladder):
            raise ValueError("give a Touchstone file or --bench-ladder (one of them)")
        if a.words is not None and a.words < 100:
            raise ValueError(f"--words is at least 100, not {a.words}")
        mode_list = parse_all_modes(a.modes)
        p = mp.load(a.params)
        load = ch.read_load(a.rx_load or Path(a.params).resolve().parent / "rx_load" / "rx_load.txt")
        latency = rtl_latency() if a.loop_latency_words is None else a.loop_latency_words
        if a.bench_ladder:
            with tempfile.TemporaryDirectory() as tmp:
                ntw = ch.bench_ladder(tmp)
        else:
            ntw = ch.read_touchstone(a.channel)
        fig, out = run(ntw, load, p, mode_list, latency, a.words, a.jobs)
    except (mp.ParamsError, ch.ChannelError, ValueError) as e:
        print(f"channel_eye: {e}", file=sys.stderr)
        return 1
    print(f"# channel: {'the bench ladder (bench/parts/channel.sp)' if a.bench_ladder else a.channel}; params: "
          f"{a.params} (corner {p.corner}); the pads' pulse from the channel as a scikit-rf Network, the "
          "front end after the pads, the clocks and the noise from the params")
    for name, v in fig.items():
        print(f"{name} = {v:.5g}")
    est.report_modes(out)
    if a.out:
        Path(a.out).write_text(json.dumps({"channel": fig, **out}) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
