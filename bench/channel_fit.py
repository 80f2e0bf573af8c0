"""The bench channel as a vector fit of the RLGC ladder: writes bench/parts/channel_fit.sp.

The reference is the ladder `channel` of bench/parts/channel.sp (4 cm route with 200 fF pads at each end).
Its 4-port S-matrix (ports IP IN OP ON, 50 ohm each to node 0) comes from ngspice .ac runs of that file
(channel_ac.sparams), from 10 MHz to FMAX on a 10 MHz grid. The eight transmission terms (one end to the
other) carry the route's delay: they are fitted with a delay TAU taken out,

    S_ij(s) = exp(-s TAU) R_ij(s)   (i, j on opposite ends),    S_ij(s) = R_ij(s)   (same end),

and R(s) is fitted by scikit-rf's VectorFitting (Gustavsen and Semlyen's vector fitting; common stable poles
for all 16 terms, a constant term, no proportional term):

    R_ij(s) = d_ij + sum_k r_ijk / (s - p_k).

The circuit (the S-matrix's wave equations, written for ngspice with linear elements only):
- port i: V_i = Z0 I_i + 2 b_i (a 50 ohm resistor from the pin to a source of 2 b_i), so the incident wave
  a_i = (V_i + Z0 I_i) / 2 = V_i - b_i (waves in volts: a = sqrt(Z0) a_power);
- the far end's copy of a_j, a_j(t - TAU), is a lossless T line (Z0 = 50 ohm, TD = TAU, REL = 10 so that
  its breakpoints follow only large slope changes) driven by a source of a_j and matched at its end;
- each wave u (a_j or its delayed copy) drives one state node for each real pole, y = u / (1 - s / p), and
  two for each complex pair, z = |p| u / (s - p) (real and imaginary parts), each node a capacitor CSTATE, a
  conductance and controlled current sources, so that every state swings about as much as its wave. CSTATE
  sets how hard the simulator's truncation-error control holds the states: it bounds each capacitor's charge
  error by chgtol (1e-14 C) or reltol times its charge. With 1 pF (a charge of about 0.5 pC a state) each
  state is held to about 10 mV and the fit alone doubled the lane's time points; with 10 fF the states weigh
  like the circuit's own femtofarad nodes (the lane's cost and the check in tests/test_channel_fit.py are in
  docs/lane-cost.md);
- b_i = sum_j (d_ij u_ij + sum over poles of the residues' real combinations of the states), summed as
  currents into 1 ohm.
Controlled sources and an ideal T line are bench elements: the channel is a bench part, not IP.

    python bench/channel_fit.py [--out bench/parts/channel_fit.sp] [--tau 180e-12] [--fmax 30e9]
        [--real 2] [--complex 14] [--cstate 1e-14]

The fit's own check (printed and written into the file's header): the largest error |S_fit - S| of any of
the 16 terms over the fitted band, and SDD21 of the fit against the ladder at 1, 2 and 5 GHz.
tests/test_channel_fit.py holds the written file against the ladder (.ac, and the pulse against the FFT of the
ladder's SDD21). Rerun this script whenever bench/parts/channel.sp changes, and commit both files.
"""

import argparse
import logging
import os
import sys
import tempfile

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import channel_ac as ca  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "bench", "parts", "channel_fit.sp")
Z0 = 50.0
CSTATE = 1e-14                     # state node capacitance, F (see netlist())
PORTS = ("IP", "IN", "OP", "ON")
END = (0, 0, 1, 1)                 # near end (IP, IN) and far end (OP, ON)
FAR = np.array([[END[i] != END[j] for j in range(4)] for i in range(4)])


def remove_delay(f, s, tau):
    """S with the transmission terms multiplied by exp(+j 2 pi f tau): R(s) of the module's docstring."""
    r = np.array(s, complex, copy=True)
    r[:, FAR] *= np.exp(2j * np.pi * np.asarray(f) * tau)[:, None]
    return r


def fit(f, s, tau, n_real=2, n_complex=14, constant=True):
    """Vector fit of R(s) (the delay taken out); returns (poles, residues[16, npoles], constants[16])."""
    import skrf
    from skrf.vectorFitting import VectorFitting

    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=remove_delay(f, s, tau), z0=Z0)
    logging.disable(logging.WARNING)
    try:
        vf = VectorFitting(ntw)
        vf.vector_fit(n_poles_real=n_real, n_poles_cmplx=n_complex, init_pole_spacing="lin",
                      fit_constant=constant, fit_proportional=False)
    finally:
        logging.disable(logging.NOTSET)
    if np.any(np.real(vf.poles) >= 0):
        raise ValueError("the fit has an unstable pole")
    return np.array(vf.poles), np.array(vf.residues), np.array(vf.constant_coeff)


def model_s(f, poles, residues, constants, tau):
    """The S-matrix of the written circuit at f: R(s) from the poles (complex ones with their conjugates),
    times exp(-s tau) on the transmission terms."""
    w = 2j * np.pi * np.asarray(f)
    s = np.zeros((len(f), 4, 4), complex)
    for idx in range(16):
        i, j = divmod(idx, 4)
        h = np.full(len(f), constants[idx], complex)
        for p, r in zip(poles, residues[idx]):
            if np.imag(p) == 0:
                h += np.real(r) / (w - np.real(p))
            else:
                h += r / (w - p) + np.conj(r) / (w - np.conj(p))
        s[:, i, j] = h * (np.exp(-w * tau) if FAR[i, j] else 1.0)
    return s


def netlist(poles, residues, constants, tau, header, cstate=None):
    """The SPICE text of `.subckt channel IP IN OP ON` (see the module's docstring)."""
    cap = CSTATE if cstate is None else cstate
    lines = [f"* {h}" if h else "*" for h in header]
    lines += ["", ".subckt channel IP IN OP ON"]
    g = lambda v: f"{v:.10e}"  # noqa: E731
    for i, pin in enumerate(PORTS):
        lines += [f"* port {pin}: 50 ohm to a source of 2 b{i}; a{i} = V({pin}) - b{i}; d{i} = a{i} delayed",
                  f"R{i} {pin} q{i} {Z0:g}", f"Eq{i} q{i} 0 b{i} 0 2", f"Ea{i} a{i} 0 {pin} b{i} 1",
                  f"Ed{i} t{i} 0 a{i} 0 1", f"T{i} t{i} 0 d{i} 0 z0={Z0:g} td={tau:.6e} rel=10",
                  f"Rd{i} d{i} 0 {Z0:g}", f"Rb{i} b{i} 0 1"]
    # pole banks: one for each wave u in a0..a3 (same end) and d0..d3 (far end, delayed)
    states = {}
    for u in [f"a{j}" for j in range(4)] + [f"d{j}" for j in range(4)]:
        lines.append(f"* states of wave {u}")
        for k, p in enumerate(poles):
            sig, om = float(np.real(p)), float(np.imag(p))
            if om == 0:
                y = f"{u}p{k}"
                lines += [f"C{y} {y} 0 {cap:g}", f"R{y} {y} 0 {g(1 / (-sig * cap))}",
                          f"G{y} 0 {y} {u} 0 {g(-sig * cap)}"]
                states[(u, k)] = (y,)
            else:
                mag = abs(p)
                zr, zi = f"{u}p{k}r", f"{u}p{k}i"
                lines += [f"C{zr} {zr} 0 {cap:g}", f"R{zr} {zr} 0 {g(1 / (-sig * cap))}",
                          f"G{zr}u 0 {zr} {u} 0 {g(mag * cap)}", f"G{zr}i 0 {zr} {zi} 0 {g(-om * cap)}",
                          f"C{zi} {zi} 0 {cap:g}", f"R{zi} {zi} 0 {g(1 / (-sig * cap))}",
                          f"G{zi}r 0 {zi} {zr} 0 {g(om * cap)}"]
                states[(u, k)] = (zr, zi)
    # outputs: b_i as a sum of currents into 1 ohm
    for i in range(4):
        lines.append(f"* b{i} = sum over j of R_{i}{'{j}'} applied to a_j (same end) or d_j (far end)")
        for j in range(4):
            idx = 4 * i + j
            u = f"d{j}" if FAR[i, j] else f"a{j}"
            if constants[idx] != 0:
                lines.append(f"Gb{i}_{j} 0 b{i} {u} 0 {g(float(np.real(constants[idx])))}")
            for k, p in enumerate(poles):
                r = residues[idx][k]
                nodes = states[(u, k)]
                if len(nodes) == 1:
                    lines.append(f"Gb{i}_{j}_{k} 0 b{i} {nodes[0]} 0 {g(float(np.real(r)) / -float(np.real(p)))}")
                else:
                    mag = abs(p)
                    lines.append(f"Gb{i}_{j}_{k}r 0 b{i} {nodes[0]} 0 {g(2 * float(np.real(r)) / mag)}")
                    lines.append(f"Gb{i}_{j}_{k}i 0 b{i} {nodes[1]} 0 {g(-2 * float(np.imag(r)) / mag)}")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default=OUT)
    ap.add_argument("--tau", type=float, default=180e-12, help="delay taken out of the transmission terms (s)")
    ap.add_argument("--fmax", type=float, default=30e9, help="top of the fitted band (Hz)")
    ap.add_argument("--real", type=int, default=2, help="real starting poles")
    ap.add_argument("--complex", type=int, default=14, help="complex starting pole pairs")
    ap.add_argument("--cstate", type=float, default=CSTATE, help="state node capacitance (F)")
    a = ap.parse_args(argv)
    points = int(round(a.fmax / 10e6))
    with tempfile.TemporaryDirectory() as tmp:
        f, s = ca.sparams("channel", tmp, fstart=10e6, fstop=a.fmax, points=points)
    fitted = f[::4]
    poles, residues, constants = fit(fitted, s[::4], a.tau, a.real, a.complex)
    m = model_s(f, poles, residues, constants, a.tau)
    err = float(np.max(np.abs(m - s)))
    dd_l, dd_m = ca.mixed_dd(s)[:, 1, 0], ca.mixed_dd(m)[:, 1, 0]
    marks = ", ".join(f"{ca.db(ca.at(f, dd_m, x)):.2f} dB ({ca.db(ca.at(f, dd_l, x)):.2f}) at {x / 1e9:g} GHz"
                      for x in (1e9, 2e9, 5e9))
    n_real = int(np.sum(np.imag(poles) == 0))
    header = [
        "channel_fit: GENERATED by bench/channel_fit.py from the RLGC ladder `channel` of bench/parts/channel.sp;",
        "do not edit: rerun `python bench/channel_fit.py` when the ladder changes, and commit both files.",
        "",
        "The bench channel (a bench part, not IP; the project's own model, no claim of compliance with any",
        "standard): the ladder's 4-port S-matrix (ngspice .ac, 50 ohm per port, ports IP IN OP ON) fitted by",
        "scikit-rf's VectorFitting with the transmission terms' delay taken out and carried by lossless T lines.",
        f"Delay taken out: {a.tau * 1e12:.1f} ps. Fitted band: {f[0] / 1e6:g} MHz to {a.fmax / 1e9:g} GHz, "
        f"{len(fitted)} points.",
        f"Poles: {n_real} real and {len(poles) - n_real} complex pairs, the fastest at "
        f"{np.max(np.abs(poles)) / 2 / np.pi / 1e9:.1f} GHz.",
        f"Largest error |S_fit - S_ladder| of the 16 terms over the band (10 MHz grid): {err:.2e}.",
        f"State node capacitance: {a.cstate:g} F.",
        f"SDD21 of the fit (ladder): {marks}.",
        "The circuit is described in bench/channel_fit.py: a 50 ohm port network for each pin, the",
        "incident waves a0..a3 and their far-end copies d0..d3 (T lines), pole states for each wave, and the",
        "reflected waves b0..b3 as sums of currents into 1 ohm.",
    ]
    text = netlist(poles, residues, constants, a.tau, header, a.cstate)
    with open(a.out, "w") as out:
        out.write(text)
    print(f"largest |S_fit - S_ladder| = {err:.3e}; SDD21 {marks}")
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
