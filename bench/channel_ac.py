"""ngspice helpers for the bench channel: SDD21 from an .ac sweep and the differential pulse from a .tran.

Both analyses drive the two-port part (`route` or `channel`, ports IP IN OP ON, in bench/parts/channel.sp)
differentially from two sources of 50 ohm each, referred to node 0, and load each output with 50 ohm to
node 0. With the source voltages +Vs/2 and -Vs/2 (Vs the differential source voltage), a matched 100 ohm
differential through would give Vout_diff = Vs/2, so

    SDD21 = 2 * Vout_diff / Vs_diff        (50 ohm per side, 100 ohm differential reference)

The lines are symmetric, so an odd drive has only an odd response and this is the mixed-mode SDD21.

Each run writes its deck into a folder it is given, runs plain `ngspice -b` with one thread, and reads the
vectors back from a `wrdata` text file. A missing ngspice, a failed run, or a missing, empty or garbled
output raises; nothing is cached.
"""

import os
import shutil
import subprocess

import numpy as np

PARTS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "parts")
CHANNEL_SP = os.path.join(PARTS, "channel.sp")
RS = 50.0  # source and load resistance per side, ohm


class NgspiceError(RuntimeError):
    """ngspice is missing, failed, or wrote an output that can't be read."""


def ngspice_exe():
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    return exe


def run_deck(text, workdir, name="deck", timeout=300):
    """Write `text` to workdir/name.sp and run `ngspice -b` on it there; returns ngspice's stdout."""
    os.makedirs(workdir, exist_ok=True)
    deck = os.path.join(workdir, name + ".sp")
    with open(deck, "w") as f:
        f.write(text)
    try:
        res = subprocess.run([ngspice_exe(), "-b", name + ".sp"], cwd=workdir, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired as e:
        raise NgspiceError(f"ngspice ran longer than {timeout} s on {deck}") from e
    out = res.stdout + res.stderr
    if res.returncode != 0:
        raise NgspiceError(f"ngspice exited {res.returncode} on {deck}:\n{out[-2000:]}")
    for bad in ("Error:", "error:", "singular matrix", "Timestep too small"):
        if bad in out:
            raise NgspiceError(f"ngspice reported '{bad}' on {deck}:\n{out[-2000:]}")
    return out


def read_wrdata(path, names, complex_values):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames.

    Returns (scale, {name: values}); values are complex when `complex_values` (two columns a vector).
    Raises NgspiceError when the file is missing, empty, has other columns than expected, or holds a
    number that does not parse or is not finite.
    """
    if not os.path.isfile(path):
        raise NgspiceError(f"no ngspice output {path}")
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 3:
        raise NgspiceError(f"{path}: too few lines ({len(lines)})")
    head = lines[0].split()
    per = 2 if complex_values else 1
    want = 1 + per * len(names)
    if len(head) != want:
        raise NgspiceError(f"{path}: header has {len(head)} columns, expected {want}: {lines[0]!r}")
    for i, nm in enumerate(names):
        got = head[1 + per * i: 1 + per * (i + 1)]
        if any(g.lower() != nm.lower() for g in got):
            raise NgspiceError(f"{path}: expected vector {nm}, header says {got}")
    rows = []
    for k, ln in enumerate(lines[1:], start=2):
        parts = ln.split()
        if len(parts) != want:
            raise NgspiceError(f"{path}: line {k} has {len(parts)} columns, expected {want}")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as e:
            raise NgspiceError(f"{path}: line {k} does not parse: {ln!r}") from e
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise NgspiceError(f"{path}: a value is not finite")
    scale = a[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise NgspiceError(f"{path}: the scale does not increase")
    out = {}
    for i, nm in enumerate(names):
        if complex_values:
            out[nm] = a[:, 1 + 2 * i] + 1j * a[:, 2 + 2 * i]
        else:
            out[nm] = a[:, 1 + i]
    return scale, out


def _bench(part, include):
    return (
        f"* differential bench of {part}: 50 ohm per side source and load\n"
        f".include {include}\n"
        f"Rsp sp ip {RS:g}\n"
        f"Rsn sn in {RS:g}\n"
        f"Xdut ip in op on {part}\n"
        f"Rlp op 0 {RS:g}\n"
        f"Rln on 0 {RS:g}\n"
    )


def sdd21(part, workdir, fstart=10e6, fstop=20e9, points=2000, include=CHANNEL_SP):
    """SDD21 of `part` on a linear grid of `points` from fstart to fstop; returns (f, complex SDD21).

    The defaults give a 10 MHz grid from 10 MHz, which extrapolates to DC on the same spacing.
    """
    text = (
        _bench(part, include)
        + "Vsp sp 0 dc 0 ac 0.5 0\n"
        + "Vsn sn 0 dc 0 ac 0.5 180\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        + f"ac lin {points} {fstart:.6e} {fstop:.6e}\n"
        + "wrdata ac.txt v(op) v(on) v(sp) v(sn)\n"
        + ".endc\n.end\n"
    )
    for old in ("ac.txt",):
        p = os.path.join(workdir, old)
        if os.path.exists(p):
            os.remove(p)
    run_deck(text, workdir, "ac")
    f, v = read_wrdata(os.path.join(workdir, "ac.txt"), ["v(op)", "v(on)", "v(sp)", "v(sn)"], True)
    if len(f) != points:
        raise NgspiceError(f"ac output has {len(f)} points, expected {points}")
    vs = v["v(sp)"] - v["v(sn)"]
    return f, 2.0 * (v["v(op)"] - v["v(on)"]) / vs


def sparams(part, workdir, fstart=10e6, fstop=20e9, points=2000, include=CHANNEL_SP):
    """The 4-port S-matrix of `part` (ports IP IN OP ON, in that order, 50 ohm each to node 0).

    Four .ac runs, each driving one port j from a source of 1 V behind 50 ohm with every other port loaded
    by 50 ohm: a_j = Vs / (2 sqrt(50)), so S_ij = 2 V_i / Vs for i != j and S_jj = (2 V_j - Vs) / Vs.
    Returns (f, S) with S of shape (points, 4, 4) on the linear grid of sdd21.
    """
    ports = ["ip", "in", "op", "on"]
    s = np.zeros((points, 4, 4), complex)
    f = None
    for j, pj in enumerate(ports):
        lines = [f"* 4-port S of {part}, port {pj} driven, 50 ohm everywhere", f".include {include}"]
        for k, pk in enumerate(ports):
            if k == j:
                lines.append(f"Vs{pk} s{pk} 0 dc 0 ac 1 0")
                lines.append(f"Rs{pk} s{pk} {pk} {RS:g}")
            else:
                lines.append(f"Rl{pk} {pk} 0 {RS:g}")
        lines.append(f"Xdut ip in op on {part}")
        vecs = " ".join(f"v({pk})" for pk in ports)
        lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  f"ac lin {points} {fstart:.6e} {fstop:.6e}", f"wrdata sp{j}.txt {vecs}", ".endc", ".end", ""]
        out = os.path.join(workdir, f"sp{j}.txt")
        if os.path.exists(out):
            os.remove(out)
        run_deck("\n".join(lines), workdir, f"sp{j}")
        fj, v = read_wrdata(out, [f"v({pk})" for pk in ports], True)
        if len(fj) != points:
            raise NgspiceError(f"ac output has {len(fj)} points, expected {points}")
        f = fj
        for i, pi in enumerate(ports):
            s[:, i, j] = 2.0 * v[f"v({pi})"] - (1.0 if i == j else 0.0)
    return f, s


def mixed_dd(s):
    """SDD (2 x 2, differential reference 100 ohm) of a 4-port S in port order IP IN OP ON.

    SDD_kl = (S_pk,pl - S_pk,nl - S_nk,pl + S_nk,nl) / 2 with (p1, n1) = (IP, IN), (p2, n2) = (OP, ON).
    """
    pairs = [(0, 1), (2, 3)]
    out = np.zeros(s.shape[:-2] + (2, 2), complex)
    for k, (pk, nk) in enumerate(pairs):
        for m, (pm, nm) in enumerate(pairs):
            out[..., k, m] = (s[..., pk, pm] - s[..., pk, nm] - s[..., nk, pm] + s[..., nk, nm]) / 2
    return out


def db(x):
    return 20.0 * np.log10(np.abs(x))


def at(f, y, f0):
    """y interpolated at f0 (real and imaginary parts separately)."""
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"{f0} is outside the sweep {f[0]}..{f[-1]}")
    return np.interp(f0, f, np.real(y)) + 1j * np.interp(f0, f, np.imag(y))


def pulse_tran(part, workdir, width=500e-12, edge=30e-12, td=100e-12, vdiff=1.0, tstop=4e-9, tstep=1e-12,
               include=CHANNEL_SP, maxstep=None):
    """Differential pulse response of `part`: returns (t, Vout_diff) on a uniform grid of tstep.

    The simulator's maximum step is maxstep (default tstep); the result is linearized onto the tstep grid.

    The differential source is a trapezoid of `vdiff` (each side +-vdiff/2), linear edges of `edge` (0 to
    100 %), `width` between the 50 % points, the rising edge starting at td.
    """
    flat = width - edge
    h = vdiff / 2.0
    text = (
        _bench(part, include)
        + f"Vsp sp 0 PULSE(0 {h:g} {td:.6e} {edge:.6e} {edge:.6e} {flat:.6e} 1)\n"
        + f"Vsn sn 0 PULSE(0 {-h:g} {td:.6e} {edge:.6e} {edge:.6e} {flat:.6e} 1)\n"
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
        + f"tran {tstep:.6e} {tstop:.6e} 0 {tstep if maxstep is None else maxstep:.6e}\n"
        + f"linearize v(op) v(on)\n"
        + "wrdata tran.txt v(op) v(on)\n"
        + ".endc\n.end\n"
    )
    p = os.path.join(workdir, "tran.txt")
    if os.path.exists(p):
        os.remove(p)
    run_deck(text, workdir, "tran")
    t, v = read_wrdata(p, ["v(op)", "v(on)"], False)
    return t, v["v(op)"] - v["v(on)"]


def trapezoid_spectrum(f, width=500e-12, edge=30e-12, td=100e-12, vdiff=1.0):
    """Fourier transform of the pulse_tran source: a rectangle of `width` convolved with an `edge` box."""
    centre = td + edge / 2.0 + width / 2.0
    return vdiff * width * np.sinc(f * width) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * centre)


def pulse_from_s21(f, s, width=500e-12, edge=30e-12, td=100e-12, vdiff=1.0, fpad=200e9):
    """The pulse predicted from SDD21 on a uniform grid f (f[0] = one step): returns (t, Vout_diff).

    A scikit-rf Network of the sweep is extrapolated to DC (extrapolate_to_dc), the output spectrum is
    SDD21/2 (Vout_diff / Vs_diff) times the source's spectrum, zero above the sweep up to fpad, and an
    inverse real FFT gives the time response over one period 1/df.
    """
    import skrf

    df = f[1] - f[0]
    if not np.allclose(np.diff(f), df, rtol=1e-6, atol=0) or abs(f[0] - df) > 1e-6 * df:
        raise ValueError("pulse_from_s21 needs a uniform grid starting one step above DC")
    sm = np.zeros((len(f), 2, 2), complex)
    sm[:, 1, 0] = s
    sm[:, 0, 1] = s
    ntw = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=sm, z0=100.0)
    ntw = ntw.extrapolate_to_dc(kind="cubic", dc_sparam=None)
    fe = ntw.f
    if abs(fe[0]) > 1e-9 * df or not np.allclose(np.diff(fe), df, rtol=1e-6):
        raise ValueError("extrapolate_to_dc did not give a uniform grid from DC")
    h = ntw.s[:, 1, 0] / 2.0
    h[0] = h[0].real
    n_pad = int(round(fpad / df)) + 1
    spec = np.zeros(n_pad, complex)
    spec[: len(fe)] = h * trapezoid_spectrum(fe, width, edge, td, vdiff)
    nt = 2 * (n_pad - 1)
    dt = 1.0 / (nt * df)
    y = np.fft.irfft(spec, n=nt) / dt
    t = np.arange(nt) * dt
    return t, y


def main_cursor(t, y):
    """(peak value, time of the peak) with a parabola through the three samples around the peak."""
    i = int(np.argmax(y))
    if 0 < i < len(y) - 1:
        y0, y1, y2 = y[i - 1], y[i], y[i + 1]
        den = y0 - 2 * y1 + y2
        d = 0.5 * (y0 - y2) / den if den != 0 else 0.0
        dt = t[i + 1] - t[i]
        return y1 - 0.25 * (y0 - y2) * d, t[i] + d * dt
    return y[i], t[i]
