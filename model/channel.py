"""The channel as a scikit-rf Network: the pads' pulse response at any UI from S-parameters.

The model's pads' pulse (params.pulse_in_v) comes from the front-end transient at 2 Gb/s. This module gives
the same pulse at any bit period from the channel's S-parameters, without a transient, so that a user's
channel (a Touchstone file) can be judged by the statistical eye:

- channel: a 4-port Network, single-ended, ports in the order of bench/parts/channel.sp's two-port part
  (P near, N near, P far, N far: IP IN OP ON; a Touchstone file's ports 1 2 3 4), renormalised to 50 ohm a
  port; its differential part SDD (a 2-port of 100 ohm reference):
      SDD_kl = (S_pk,pl - S_pk,nl - S_nk,pl + S_nk,nl) / 2,  (p1, n1) = (1, 2), (p2, n2) = (3, 4).
  Mode conversion (SCD, SDC) is left out: the transmitter drives, and the receiver loads, the pair
  differentially, which is exact for a symmetric channel such as the bench's ladder and neglects a user
  channel's imbalance.
- transmitter: an ideal source behind 50 ohm a side (a matched 100 ohm differential source, reflection 0),
  open-circuit differential +-tx_vppd_v for a bit (tx_vppd_v into a matched load), linear edges of
  tx_edge_s (0 to 100 %) that start at each bit boundary (bench/model/frontend_tx.py, bench/tx.py).
- receiver: the differential input impedance Z_L(f) of rx_term and rx_inbuf's input with rx_inbuf's own
  loads (bias, wires, the eight samplers), from the model bench's short .ac deck (bench/model/rx_load.sp,
  rx_load.txt in its run folder, at the corner); reflection G_L = (Z_L - 100) / (Z_L + 100).
- the pads' differential voltage over the source's open-circuit differential voltage:
      H(f) = SDD21 (1 + G_L) / (2 (1 - SDD22 G_L))
  (H = SDD21 / 2 for a matched load, bench/channel_ac.py's reference); the pulse of one bit of length UI is
      p(t) = IFFT[ H(f) X(f) ],  X the spectrum of a trapezoid of height tx_vppd_v, 50 % width UI,
  edges tx_edge_s starting at t = 0 (bench/channel_ac.trapezoid_spectrum), on a uniform grid from DC
  (uniform_sdd: SDD21 and SDD22 interpolated onto DF_HZ steps and extrapolated to DC; zero above the data's
  last frequency, so a file should reach where the channel and the 30 ps edges have left little: a band cut
  where they have not rings, Gibbs's overshoot), one period 1 / DF_HZ = 100 ns long, the first pulse span of
  it kept. The pulse of a longer bit is the same relation with a wider trapezoid.

The front end after the pads (rx_inbuf's limiter, its output pole and delay, the pads' balanced level
pulse_in_dc_v, the clocks, the noise) stays the params' (model.frontend): params_for_ui() replaces only
ui_s and pulse_in_v. A missing or garbled Touchstone or load file raises ChannelError.
"""
import dataclasses
from pathlib import Path

import numpy as np

DF_HZ = 10e6          # the uniform grid's step: a period of 100 ns, four times the stored pulse's 24 ns
FPAD_HZ = 250e9       # the spectrum's end (zero above the Network's last frequency): 2 ps samples
Z0_PORT = 50.0
Z0_DIFF = 100.0


class ChannelError(ValueError):
    """A channel or load file is missing, garbled, or cannot give a pulse."""


def network_from_s(f, s, name="channel"):
    """A 4-port scikit-rf Network (50 ohm a port) from frequencies and an S array (points, 4, 4)."""
    import skrf
    f = np.asarray(f, float)
    s = np.asarray(s, complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or len(f) != s.shape[0]:
        raise ChannelError(f"{name}: needs S of shape (points, 4, 4) for {len(f)} frequencies, not {s.shape}")
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=Z0_PORT, name=name)


def check_network(ntw, where):
    """The 4-port Network, renormalised to 50 ohm a port, or ChannelError (ports, points, values)."""
    if ntw.nports != 4:
        raise ChannelError(f"{where}: a {ntw.nports}-port network; the channel is a 4-port (IP IN OP ON)")
    f = ntw.f
    if len(f) < 10:
        raise ChannelError(f"{where}: {len(f)} frequencies; at least 10 are needed")
    if not np.all(np.isfinite(ntw.s)) or not np.all(np.isfinite(f)):
        raise ChannelError(f"{where}: a value is not finite")
    if np.any(np.diff(f) <= 0) or f[0] < 0:
        raise ChannelError(f"{where}: the frequencies do not increase from 0 or above")
    if f[-1] < 10e9:
        raise ChannelError(f"{where}: the data end at {f[-1] / 1e9:.3g} GHz; the pulse of 30 ps edges needs "
                           "10 GHz or more")
    if np.any(np.abs(ntw.s) > 1.0 + 1e-6):
        raise ChannelError(f"{where}: |S| exceeds 1: not a passive channel")
    if not np.allclose(ntw.z0, Z0_PORT):
        ntw = ntw.copy()
        ntw.renormalize(Z0_PORT)
    return ntw


def read_touchstone(path):
    """A user's channel: a Touchstone .s4p file (ports 1 2 3 4 = IP IN OP ON, any reference impedance)."""
    import skrf
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no such Touchstone file")
    try:
        ntw = skrf.Network(str(path))
    except Exception as e:  # scikit-rf raises many kinds on a garbled file
        raise ChannelError(f"{path}: not a Touchstone file scikit-rf can read ({type(e).__name__}: {e})") from None
    return check_network(ntw, str(path))


def bench_ladder(workdir, fmax=30e9):
    """The bench's channel (bench/parts/channel.sp's `channel`: the 4 cm ladder with its pads) as a Network,
    from four ngspice .ac runs (bench/channel_ac.sparams, 50 ohm a port) on DF_HZ steps from DF_HZ to fmax."""
    import sys
    bench = Path(__file__).resolve().parents[1] / "bench"
    if str(bench) not in sys.path:
        sys.path.insert(0, str(bench))
    import channel_ac as ca
    points = int(round(fmax / DF_HZ))
    try:
        f, s = ca.sparams("channel", str(workdir), fstart=DF_HZ, fstop=points * DF_HZ, points=points)
    except ca.NgspiceError as e:
        raise ChannelError(f"the bench ladder's .ac: {e}") from None
    return check_network(network_from_s(f, s, "bench ladder"), "bench ladder")


def sdd(ntw):
    """The differential 2-port (SDD11, SDD12, SDD21, SDD22; 100 ohm reference) of a 4-port Network."""
    import skrf
    s = ntw.s
    pairs = [(0, 1), (2, 3)]
    out = np.zeros((len(ntw.f), 2, 2), complex)
    for k, (pk, nk) in enumerate(pairs):
        for m, (pm, nm) in enumerate(pairs):
            out[:, k, m] = (s[:, pk, pm] - s[:, pk, nm] - s[:, nk, pm] + s[:, nk, nm]) / 2
    return skrf.Network(frequency=ntw.frequency, s=out, z0=Z0_DIFF, name=f"{ntw.name} SDD")


def read_load(path):
    """(f, Z_L) of the receiver's differential input impedance from rx_load.txt (bench/model/rx_load.sp's
    wrdata: frequency, then zd as real and imaginary parts). Missing, garbled or non-physical raises."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"{path}: no receiver load (bench/model/rx_load.sp writes it)")
    lines = [ln for ln in path.read_text(errors="replace").splitlines() if ln.strip()]
    if len(lines) < 10 or lines[0].split()[1:] != ["zd", "zd"]:
        raise ChannelError(f"{path}: not the receiver load's table (a header 'frequency zd zd' and rows)")
    try:
        a = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise ChannelError(f"{path}: a row does not parse") from None
    if a.ndim != 2 or a.shape[1] != 3 or not np.all(np.isfinite(a)):
        raise ChannelError(f"{path}: rows of three finite numbers are needed")
    f, z = a[:, 0], a[:, 1] + 1j * a[:, 2]
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ChannelError(f"{path}: the frequencies do not increase from above 0")
    if np.any(z.real < -1e-6):
        raise ChannelError(f"{path}: a negative resistance: not a passive load")
    return f, z


def _dc_real(f, v):
    """The value at DC of a response known from f[0] > 0 on: linear extrapolation of the first two points,
    then its real part (a response at DC is real)."""
    return float((v[0] - f[0] * (v[1] - v[0]) / (f[1] - f[0])).real)


def uniform_sdd(ntw4, fmax=None):
    """(f, SDD21, SDD22) on k DF_HZ, k = 0 .. up to the Network's last frequency (or fmax).

    Between the Network's points: SDD21 by its magnitude and unwrapped phase (a channel's transmission turns
    fast with its delay, so its real and imaginary parts are poor to interpolate on a coarse grid), SDD22 by
    its real and imaginary parts (small, and its phase undefined where it vanishes), each by a monotonic
    cubic (scipy's PchipInterpolator). At DC, where the data do not reach: SDD21's magnitude by linear
    extrapolation with its phase the nearest multiple of pi, SDD22 the real part of its linear extrapolation."""
    from scipy.interpolate import PchipInterpolator
    d = sdd(ntw4)
    f0 = d.f
    top = f0[-1] if fmax is None else min(fmax, f0[-1])
    f = np.arange(int(np.floor(top / DF_HZ + 1e-9)) + 1) * DF_HZ
    s21, s22 = d.s[:, 1, 0], d.s[:, 1, 1]
    mag, ph = np.abs(s21), np.unwrap(np.angle(s21))
    if f0[0] > 0:
        m0 = max(float(mag[0] - f0[0] * (mag[1] - mag[0]) / (f0[1] - f0[0])), 0.0)
        p0 = ph[0] - f0[0] * (ph[1] - ph[0]) / (f0[1] - f0[0])
        p0 = np.pi * np.round(p0 / np.pi)
        fx = np.concatenate([[0.0], f0])
        mag, ph = np.concatenate([[m0], mag]), np.concatenate([[p0], ph])
        s22 = np.concatenate([[_dc_real(f0, s22)], s22])
    else:
        fx = f0
    h21 = PchipInterpolator(fx, mag)(f) * np.exp(1j * PchipInterpolator(fx, ph)(f))
    h22 = PchipInterpolator(fx, s22.real)(f) + 1j * PchipInterpolator(fx, s22.imag)(f)
    h21[0], h22[0] = h21[0].real, h22[0].real
    return f, h21, h22


def load_reflection(f, f_load, z_load):
    """G_L on f from the load's table (real and imaginary parts interpolated linearly; held beyond its ends)."""
    z = np.interp(f, f_load, z_load.real) + 1j * np.interp(f, f_load, z_load.imag)
    return (z - Z0_DIFF) / (z + Z0_DIFF)


def transfer(ntw4, f_load, z_load):
    """(f, H): the pads' differential voltage over the source's open-circuit differential voltage."""
    f, s21, s22 = uniform_sdd(ntw4)
    g = load_reflection(f, f_load, z_load)
    return f, s21 * (1 + g) / (2 * (1 - s22 * g))


def trapezoid_spectrum(f, width, edge, height):
    """The Fourier transform of a trapezoid of `height`, 50 % width `width`, edges `edge` (0 to 100 %) of
    which the first starts at t = 0."""
    centre = edge / 2.0 + width / 2.0
    return height * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse(ntw4, load, ui, height, edge, dt=2e-12, span=24e-9):
    """The pads' pulse for one bit of length ui (a_k = +1 against the balanced level), sample i at i dt after
    the bit's start, span long: load = (f_load, Z_L)."""
    if not 0 < edge < ui:
        raise ChannelError(f"the edge {edge:g} s must be shorter than the UI {ui:g} s")
    f, h = transfer(ntw4, *load)
    n_pad = int(round(FPAD_HZ / DF_HZ)) + 1
    nt = 2 * (n_pad - 1)
    step = 1.0 / (nt * DF_HZ)
    if abs(dt / step - round(dt / step)) > 1e-6:
        raise ChannelError(f"the pulse's step {dt:g} s is not a multiple of the FFT's {step:g} s")
    spec = np.zeros(n_pad, complex)
    spec[: len(f)] = h * trapezoid_spectrum(f, ui, edge, height)
    y = np.fft.irfft(spec, n=nt) / step
    every = int(round(dt / step))
    count = int(round(span / dt)) + 1
    if count * every > nt // 2:
        raise ChannelError("the pulse's span is over half the FFT's period")
    return y[::every][:count]


def params_for_ui(p, ntw4, load, ui, where="channel"):
    """The params p with the bit period ui and the pads' pulse from the Network (the front end after the pads,
    the clocks and the noise p's own). p's pulse grid, span, swing and edges are kept."""
    span = (len(p.pulse_in_v) - 1) * p.pulse_dt_s
    pv = pulse(ntw4, load, ui, p.tx_vppd_v, p.tx_edge_s, p.pulse_dt_s, span)
    note = dict(p.sources.get("pulse_in_v", {}))
    note["bench"] = (f"model.channel.params_for_ui: the pads' pulse of a {ui:g} s bit from {where} as a "
                     "scikit-rf Network, the transmitter and the receiver's .ac load (bench/model/rx_load.sp)")
    ui_note = dict(p.sources.get("ui_s", {}), bench="model.channel.params_for_ui: the bit period asked")
    return dataclasses.replace(p, ui_s=float(ui), pulse_in_v=[float(v) for v in pv],
                               sources=dict(p.sources, pulse_in_v=note, ui_s=ui_note))


def pulse_figures(pv, dt, ui, t_main=None):
    """{peak_v, peak_s, main_v, post1_v, pre1_v, main_s}: the peak and its time (a parabola through the three
    samples about the largest), and the cursors at t_main (default the peak's time) and one UI after / before."""
    pv = np.asarray(pv, float)
    i = int(np.argmax(pv))
    if not 0 < i < len(pv) - 1:
        raise ChannelError("the pulse's peak is at an end of its record")
    y0, y1, y2 = pv[i - 1], pv[i], pv[i + 1]
    den = y0 - 2 * y1 + y2
    d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
    peak_v, peak_s = y1 - 0.25 * (y0 - y2) * d, (i + d) * dt
    tm = peak_s if t_main is None else t_main
    t = np.arange(len(pv)) * dt
    at = lambda x: float(np.interp(x, t, pv, left=0.0, right=0.0))  # noqa: E731
    return {"peak_v": float(peak_v), "peak_s": float(peak_s), "main_s": float(tm), "main_v": at(tm),
            "post1_v": at(tm + ui), "pre1_v": at(tm - ui)}
