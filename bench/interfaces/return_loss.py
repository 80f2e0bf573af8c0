"""The receiver's differential and common-mode return loss at its pads, from an ngspice .ac at each corner
(docs/interfaces.md, "Return loss").

    python bench/interfaces/return_loss.py --out DIR [--corners tt,slow,fast] [--plot PNG]
    python bench/interfaces/return_loss.py --read DIR [--plot PNG]     (the figures of runs already made)

The load at the pads: the pad and ESD capacitance of the bench channel's receiving end (bench/parts/channel.sp,
Cpop and Cpon: 200 fF from each pad to ground), rx_term (its VTT on the 2/3 VDD divider and the MIM
decoupling), rx_inbuf with IB from the bias block (bench/parts/ibias.sp's 50 uA source) and its loads (the eight
sa_sampler inputs, clocks low, and 30 fF of wire a side), as bench/model/rx_load.sp has it; every cell its
schematic (rx/*.sp). Each corner's deck (DIR/CORNER/run.sp) starts with the corner's kit models, temperature
and supply as signoff's run decks give them (the corners of `signoff help spec`), and runs two .ac sweeps
(20 points a decade, 10 MHz to 3 GHz) with the pads driven by ideal sources at the transmitter's common mode
(1.2 V): differential (AC +0.5 / -0.5) and common mode (AC +0.5 / +0.5). From the pads' voltages and currents:
    Zd = V(rxp, rxn) / I_d (I_d the current into RXP, out of RXN, half their difference)
    Zc = V_cm / (I_p + I_n)   (both pads in parallel)
    SDD11 = (Zd - 100) / (Zd + 100),  SCC11 = (Zc - 25) / (Zc + 25)   (a 50 ohm port on each pad)
    return loss = -20 log10 |S11| dB (larger is better)
Prints per corner rl_dd_1g_db and rl_cc_1g_db (at 1 GHz, interpolated on the grid; _3g_ at 3 GHz), rl_dd_min_db and
rl_cc_min_db (the worst up to 3 GHz) with the frequency of each (..._at_ghz), zd_dc_ohm, zc_dc_ohm; writes
DIR/CORNER/rl.txt (frequency, rl_dd, rl_cc) and with --plot a small PNG of both at every corner. The figures
are the project's own; no standard is claimed. A missing kit or file, a failed run or a garbled table exits 1.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
# corner: (fet corner, res/cap file tag, parameters tag, temperature C, supply V), as signoff's headers give them
CORNERS = {
    "tt": ("tt", "res_typical__cap_typical", "nom", 25, 1.8),
    "slow": ("ss", "res_high__cap_high", "high", 125, 1.71),
    "fast": ("ff", "res_low__cap_low", "low", -40, 1.89),
}
CELLS = ["rx/rx_term.sp", "rx/rx_inbuf.sp", "rx/bias.sp", "rx/sa_sampler.sp", "bench/parts/ibias.sp"]
F_MIN, F_MAX, PER_DECADE = 10e6, 3e9, 20
Z_DIFF, Z_CM = 100.0, 25.0


class RLError(ValueError):
    """A missing input, a failed run or a garbled table."""


def kit():
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RLError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RLError(f"no kit models in $PDK_ROOT/sky130A/libs.tech/combined")
    return path


def header(corner):
    fet, rescap, par, temp, vdd = CORNERS[corner]
    k = kit()
    cont = k / "continuous"
    lines = [f"* return loss at {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{fet}.spice", f".include {cont}/parameters_res_{par}.spice",
             f".include {cont}/parameters_cap_{par}.spice"]
    lines += [f".include {cont}/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {k}/corners/{fet}.spice", f".include {k}/corners/{fet}/specialized_cells.spice",
              f".include {k}/rescap/{rescap}.spice", f".include {k}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / c}" for c in CELLS]
    return "\n".join(lines) + "\n"


def pad_cap():
    """The receiving end's pad and ESD capacitance per pad, from bench/parts/channel.sp (Cpop, Cpon)."""
    text = (ROOT / "bench" / "parts" / "channel.sp").read_text()
    found = {m.group(1): m.group(2) for m in re.finditer(r"^(Cpo[pn]) O[PN] 0 (\S+)$", text, re.M)}
    if set(found) != {"Cpop", "Cpon"} or found["Cpop"] != found["Cpon"]:
        raise RLError("bench/parts/channel.sp: no equal Cpop and Cpon at its receiving end")
    return found["Cpop"]


def body(cpad):
    samplers = "\n".join(f"Xs{i} sp sn 0 q{i} qb{i} vdd 0 sa_sampler\nCwq{i} q{i} 0 6.5f\nCwqb{i} qb{i} 0 6.5f"
                         for i in range(8))
    diodes = "\n".join(f"XDr{i} ibr{i} ibr{i} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=3 ad=0.58 as=0.58 "
                       f"pd=4.58 ps=4.58" for i in range(4))
    return f"""
Vdd vdd 0 {{vdd}}
Vp rxp 0 DC 1.2 AC 0.5 0
Vn rxn 0 DC 1.2 AC 0.5 180
* the pad and ESD capacitance of the channel part's receiving end (bench/parts/channel.sp)
Cpadp rxp 0 {cpad}
Cpadn rxn 0 {cpad}
Xterm rxp rxn vtt vdd 0 rx_term
Xinbuf rxp rxn sp sn ibin vdd 0 rx_inbuf
Xib ibias ibias_src
Xbias ibias ibin ibr0 ibr1 ibr2 ibr3 vdd 0 bias
{diodes}
Cwsp sp 0 30f
Cwsn sn 0 30f
{samplers}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec {PER_DECADE} {F_MIN:g} {F_MAX:g}
let zd = (v(rxp) - v(rxn)) / (0.5 * (i(vn) - i(vp)))
let zdr = real(zd)
let zdi = imag(zd)
wrdata rl_dd.txt zdr zdi
alter vn ac = 0.5
alter vn acphase = 0
ac dec {PER_DECADE} {F_MIN:g} {F_MAX:g}
let zc = (0.5 * (v(rxp) + v(rxn))) / (-(i(vp) + i(vn)))
let zcr = real(zc)
let zci = imag(zc)
wrdata rl_cc.txt zcr zci
quit
.endc
.end
"""


def read_z(path):
    """(f, z) from an ngspice wrdata table of (frequency, real, imaginary) columns."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as e:
        raise RLError(f"no table {path}: {e}") from None
    data = []
    for line in rows[1:]:
        if line.strip():
            try:
                data.append([float(x) for x in line.split()])
            except ValueError:
                raise RLError(f"{path}: a row that does not read: {line!r}") from None
    a = np.array(data)
    if a.ndim != 2 or a.shape[0] < 10 or a.shape[1] < 3 or not np.all(np.isfinite(a)):
        raise RLError(f"{path}: not a table of frequency, real and imaginary parts")
    f = a[:, 0]
    if np.any(np.diff(f) <= 0):
        raise RLError(f"{path}: frequencies not increasing")
    return f, a[:, 1] + 1j * a[:, 2]


def return_loss(z, z0):
    """-20 log10 |(z - z0) / (z + z0)| in dB."""
    z = np.asarray(z, complex)
    s = np.abs((z - z0) / (z + z0))
    return -20 * np.log10(np.maximum(s, 1e-12))


def figures(f, rl, name):
    """At 1 GHz (interpolated in log f), the worst up to F_MAX and its frequency."""
    f = np.asarray(f, float)
    if f[0] > 1e9 or f[-1] < 0.999 * F_MAX:
        raise RLError(f"the table runs {f[0]:g} to {f[-1]:g} Hz: it must hold 1 GHz and reach {F_MAX:g} Hz")
    sel = f <= F_MAX * 1.0001
    i = int(np.argmin(rl[sel]))
    return {f"rl_{name}_1g_db": float(np.interp(np.log10(1e9), np.log10(f), rl)),
            f"rl_{name}_3g_db": float(np.interp(np.log10(F_MAX), np.log10(f), rl)),
            f"rl_{name}_min_db": float(rl[sel][i]), f"rl_{name}_min_at_ghz": float(f[sel][i] / 1e9)}


def corner_figures(folder):
    fd, zd = read_z(Path(folder) / "rl_dd.txt")
    fc, zc = read_z(Path(folder) / "rl_cc.txt")
    if len(fd) != len(fc) or np.any(np.abs(fd - fc) > 1e-6 * fd):
        raise RLError(f"{folder}: the two sweeps' frequencies differ")
    dd, cc = return_loss(zd, Z_DIFF), return_loss(zc, Z_CM)
    out = {**figures(fd, dd, "dd"), **figures(fc, cc, "cc"),
           "zd_dc_ohm": float(zd[0].real), "zc_dc_ohm": float(zc[0].real)}
    return out, (fd, dd, cc)


def run_corner(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(header(corner) + body(pad_cap()))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    for old in ("rl_dd.txt", "rl_cc.txt"):
        (folder / old).unlink(missing_ok=True)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = re.search(r"^.*(\berror\b|aborted|singular matrix|no such vector).*$", text, re.M | re.I)
    if rc != 0 or bad:
        raise RLError(f"ngspice at {corner}: {bad.group(0).strip() if bad else f'exit {rc}'} "
                      f"(see {folder / 'ngspice.log'})")


def plot(curves, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.2), dpi=90)
    colours = {"tt": "k", "slow": "tab:blue", "fast": "tab:red"}
    for corner, (f, dd, cc) in curves.items():
        ax.semilogx(f / 1e9, dd, color=colours.get(corner, "g"), label=f"SDD11 {corner}")
        ax.semilogx(f / 1e9, cc, color=colours.get(corner, "g"), ls="--", label=f"SCC11 {corner}")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("return loss (dB)")
    ax.set_title("giquart pads: rx_term, pad and ESD, rx_inbuf (schematic)", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    ax.invert_yaxis()
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--out")
    g.add_argument("--read")
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--plot")
    a = ap.parse_args(argv)
    try:
        corners = [c.strip() for c in a.corners.split(",") if c.strip()]
        if not corners or any(c not in CORNERS for c in corners) or len(set(corners)) != len(corners):
            raise RLError(f"--corners takes {', '.join(CORNERS)} (each once), not {a.corners!r}")
        base = Path(a.out or a.read)
        curves = {}
        for corner in corners:
            if a.out:
                run_corner(corner, base / corner)
            out, curves[corner] = corner_figures(base / corner)
            for k, v in out.items():
                print(f"{corner}_{k} = {v:.4g}")
        if a.plot:
            plot(curves, a.plot)
    except (RLError, OSError) as e:
        print(f"return_loss: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
