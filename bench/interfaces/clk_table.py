"""A model bench run's parameters with one block run done again: the rotator table on moved bench phases, or
the front end at another transmitter swing (docs/interfaces.md, "What giquart needs from its surroundings").

    python bench/interfaces/clk_table.py --from MODEL_RUN --out DIR
        (--delay PHk:PS | --duty PHk:PS | --vppd V | --none)

MODEL_RUN is the run folder of a model bench (bench/model.tcl) at one corner: its header.spice (the corner),
cells.spice (the listed cells' netlist as signoff served it: the extracted rotator and sampler) and block run
folders, read only. Into DIR this script copies the header and netlist, does one block run again on them
(ngspice in DIR/rotator or DIR/frontend, with a start-up file in DIR/spice as signoff writes it: one thread, the
project's root on the source path) and builds the model's parameters (bench/model/build_params.py) from that run
and the model run's other block runs (DIR/runs: links), into DIR/params.json:
- --delay PHk:PS   the rotator table deck (bench/model/rot_table.sp) with the bench phase PHk alone delayed by
                   PS ps (both its edges; its complement PH(k+-4) where it was);
- --duty PHk:PS    the table deck with the pair PHk / PH(k+4) (k 0..3) off 180 degrees by PS ps: PHk high for
                   half a period plus PS, low for half a period less PS, PH(k+4) its exact complement, so
                   that PH(k+4)'s rising edge comes PS after half a period from PHk's (a duty-cycle error of
                   that pair's differential clock; the rising crossing of PHk - PH(k+4) is where it was);
- --none           the table deck on the bench's own phases (a check that this script reproduces the run);
- --vppd V         the front-end deck (bench/model/frontend.sp) with its transmitter at V Vppd into a matched
                   load (bench/model/frontend_tx.py --vppd), its DC sweep moved by 1.45 - V so that the pads
                   cover the same range as at the default swing, the params' tx_vppd_v V (the droop run, whose
                   die current includes the front end's, is the model run's).
The moved phases are bench/parts/phases_fn.sp's waveforms with those changes (phases_part below; with no
change its sources are that part's, line for line). Prints the table's measurement (rot_table.py) or the
front end's parameters, then params_file = DIR/params.json. A missing input, a failed run or a figure that
does not parse exits 1 with a message.
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "bench" / "model"))
sys.path.insert(0, str(ROOT))

PHASES_FN = ROOT / "bench" / "parts" / "phases_fn.sp"
ROT_DECK = ROOT / "bench" / "model" / "rot_table.sp"
FE_DECK = ROOT / "bench" / "model" / "frontend.sp"
SAMPLES = 8
MAX_PS = 200.0


class InputError(ValueError):
    """A bad argument, a missing input or a failed run."""


def parse_change(text, kind):
    """(phase index, ps) of 'PHk:PS'; for a duty change k is 0..3."""
    m = re.fullmatch(r"PH([0-7]):(-?[0-9.]+(?:e-?[0-9]+)?)", str(text).strip(), re.I)
    if not m:
        raise InputError(f"--{kind} takes PHk:PS (k 0..7, PS in ps), not {text!r}")
    k, ps = int(m.group(1)), float(m.group(2))
    if kind == "duty" and k > 3:
        raise InputError(f"--duty names the pair by its first phase PH0..PH3, not PH{k}")
    if not abs(ps) <= MAX_PS:
        raise InputError(f"a change of {ps} ps is beyond +-{MAX_PS:g} ps")
    return k, ps


def phases_part(delays_ps=None, duty_ps=None, name="phases_moved"):
    """The text of `.subckt NAME PH0..PH7`: phases_fn.sp's sources with PHk delayed by delays_ps[k] and pair k
    (PHk, PH(k+4)) given PHk a high time of per/2 + duty_ps[k] (PH(k+4) its complement)."""
    delays = dict(delays_ps or {})
    duty = dict(duty_ps or {})
    src = PHASES_FN.read_text()
    sub = re.search(r"^\.subckt phases_fn (.*?)^\.ends phases_fn", src, re.M | re.S)
    if not sub:
        raise InputError(f"{PHASES_FN}: no .subckt phases_fn")
    lines = sub.group(0).splitlines()
    out = []
    for line in lines:
        if line.startswith(".subckt phases_fn"):
            out.append(line.replace(".subckt phases_fn", f".subckt {name}", 1))
            continue
        if line.startswith(".func trz"):
            out.append(line)
            # trzd: trz with the high time per/2 + dh (the low time per/2 - dh)
            out.append(".func trzd(tt, td, dh) {u(tt - td)*min(min((tt - td - per*floor((tt - td)/per))/tr, 1), "
                       "max(0, 1 - ((tt - td - per*floor((tt - td)/per)) - per/2 - dh)/tr))}")
            continue
        if line.startswith(".ends"):
            out.append(f".ends {name}")
            continue
        m = re.match(r"^Bp([0-7]) (s[0-7] 0 V = .*)trz\(time, \{t0\+([0-3])\*per/8\}\)\}?$", line)
        if m:
            j, k = int(m.group(1)), int(m.group(3))
            d, dh = delays.get(j, 0.0), duty.get(k, 0.0)
            if d == 0 and dh == 0:
                out.append(line)
                continue
            td = f"t0+{k}*per/8" + (f"+{d:g}p" if d > 0 else f"{d:g}p" if d < 0 else "")
            f = f"trzd(time, {{{td}}}, {dh:g}p)" if dh else f"trz(time, {{{td}}})"
            out.append(f"Bp{j} {m.group(2)}{f}")
            continue
        if line.startswith("Bp"):
            raise InputError(f"{PHASES_FN}: a source line this script does not know: {line}")
        out.append(line)
    head = [f"* {name}: bench/parts/phases_fn.sp's phases, written by bench/interfaces/clk_table.py with",
            f"* delays (ps) {json.dumps({f'PH{k}': v for k, v in sorted(delays.items())})} and pair duty "
            f"changes (ps) {json.dumps({f'PH{k}/PH{k + 4}': v for k, v in sorted(duty.items())})}"]
    return "\n".join(head + out) + "\n"


def deck_body(path):
    lines = Path(path).read_text().rstrip("\n").split("\n")
    while lines and re.fullmatch(r"\s*\.end\s*", lines[-1], re.I):
        lines.pop()
    if len(lines) < 2:
        raise InputError(f"{path}: not a deck")
    return lines[0], "\n".join(lines[1:])


def write_run(folder, deck, header, netlist, body_edit=None):
    folder.mkdir(parents=True, exist_ok=True)
    title, body = deck_body(deck)
    if body_edit:
        body = body_edit(body)
    rel = deck.relative_to(ROOT)
    (folder / "run.sp").write_text(f"{title}\n* {rel} at the model run's corner, written by "
                                   f"bench/interfaces/clk_table.py\n.include {header}\n.include {netlist}\n{body}\n.end\n")


def run_ngspice(folder, spice_dir):
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice_dir))
    with open(folder / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    for pat in (r"^\s*[Ee]rror", "aborted", "Timestep too small", "no such vector", "singular matrix"):
        m = re.search(f"^.*{pat}.*$", text, re.M)
        if m:
            raise InputError(f"ngspice in {folder}: {m.group(0).strip()}")
    if rc != 0:
        raise InputError(f"ngspice in {folder} exited {rc}")
    m = re.search(r"^Total analysis time \(seconds\) = (\S+)", text, re.M)
    return float(m.group(1)) if m else float("nan")


def python(args, log=None):
    r = subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)
    if r.returncode != 0:
        raise InputError(f"{args[0]} failed: {r.stderr.strip() or r.stdout.strip()}")
    if log:
        Path(log).write_text(r.stdout)
    return r.stdout


def corner_of(header_text):
    """(corner, process, vdd, temp) from a signoff header (its first line names the corner)."""
    first = header_text.splitlines()[0].lstrip("* ").strip()
    table = {"tt": "tt", "slow": "ss", "fast": "ff"}
    vdd = re.search(r"^\.param vdd=(\S+)", header_text, re.M)
    temp = re.search(r"^\.temp (\S+)", header_text, re.M)
    if first not in table or not vdd or not temp:
        raise InputError("the model run's header.spice names no corner, vdd or temperature")
    return first, table[first], float(vdd.group(1)), float(temp.group(1))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("--from", dest="src", required=True)
    ap.add_argument("--out", required=True)
    g = ap.add_mutually_exclusive_group(required=True)
    g.add_argument("--delay")
    g.add_argument("--duty")
    g.add_argument("--vppd", type=float)
    g.add_argument("--none", action="store_true")
    a = ap.parse_args(argv)
    try:
        return run(a)
    except (InputError, OSError, ValueError) as e:
        # ValueError: build_params' FitError and the params' ParamsError among them
        print(f"clk_table: {e}", file=sys.stderr)
        return 1


def run(a):
    import build_params as bp
    from model import params as mp
    src, out = Path(a.src).resolve(), Path(a.out).resolve()
    for need in ("header.spice", "cells.spice", "rotator", "frontend", "clk_paths", "supply", "droop",
                 "sampler_noise", "params.json"):
        if not (src / need).exists():
            raise InputError(f"{src} holds no {need}: not a model bench run folder")
    if out == src or src in out.parents:
        raise InputError("--out must not be inside the model run (it is read only)")
    out.mkdir(parents=True, exist_ok=True)
    header, netlist = out / "header.spice", out / "cells.spice"
    shutil.copyfile(src / "header.spice", header)
    shutil.copyfile(src / "cells.spice", netlist)
    corner, process, vdd, temp = corner_of(header.read_text())
    spice = out / "spice"
    spice.mkdir(exist_ok=True)
    (spice / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                      f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    runs = out / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    runs.mkdir()
    redo = "frontend" if a.vppd is not None else "rotator"
    for item in src.iterdir():
        if item.is_dir() and item.name != redo:
            (runs / item.name).symlink_to(item)
    folder = out / redo
    if folder.exists():
        shutil.rmtree(folder)
    vppd = None
    if redo == "rotator":
        delays, duty = {}, {}
        if a.delay:
            k, ps = parse_change(a.delay, "delay")
            delays[k] = ps
        elif a.duty:
            k, ps = parse_change(a.duty, "duty")
            duty[k] = ps
        (out / "phases_moved.sp").write_text(phases_part(delays, duty))

        def edit(body):
            inc = ".include bench/parts/phases_fn.sp"
            inst = "Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases_fn"
            if body.count(inc) != 1 or body.count(inst) != 1:
                raise InputError(f"{ROT_DECK}: expected one '{inc}' and one '{inst}'")
            return body.replace(inc, f".include {out / 'phases_moved.sp'}").replace(
                inst, "Xph ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases_moved")
        write_run(folder, ROT_DECK, header, netlist, edit)
        secs = run_ngspice(folder, spice)
        meas = python([str(ROOT / "bench/measure/rot_table.py"), str(folder / "rot_table.raw"), "--vdd", str(vdd)],
                      folder / "measure.log")
        print(meas.strip())
    else:
        vppd = float(a.vppd)
        if not 0.01 <= vppd <= 2.0:
            raise InputError(f"--vppd is 0.01 to 2 V, not {vppd}")
        # the DC sweep of VSW (rx_inbuf's static curve) is set for the default swing, the transmitter's first
        # bit (a 0) at -VPPD/2 a side: move it by the difference, so that the pads cover the same range
        import frontend_tx
        shift = frontend_tx.VPPD - vppd

        def edit(body):
            sweep = "dc vsw -0.4 3.3 0.02"
            if body.count(sweep) != 1:
                raise InputError(f"{FE_DECK}: expected one '{sweep}'")
            return body.replace(sweep, f"dc vsw {-0.4 - shift:.4f} {3.3 - shift:.4f} 0.02")
        write_run(folder, FE_DECK, header, netlist, edit)
        python([str(ROOT / "bench/model/frontend_tx.py"), str(folder / "tx_frontend.sp"), "--vppd", str(vppd)],
               folder / "tx.log")
        secs = run_ngspice(folder, spice)
    (runs / redo).symlink_to(folder)
    p, extra = bp.build(runs, corner, process, vdd, temp, SAMPLES)
    if vppd is not None:
        import dataclasses
        p = dataclasses.replace(p, tx_vppd_v=vppd, sources=dict(
            p.sources, tx_vppd_v={"bench": "model (frontend run)", "corner": corner,
                                  "date": p.sources["pulse_in_v"]["date"], "deck": "bench/model/frontend_tx.py --vppd"}))
    mp.save(p, out / "params.json", f"written by bench/interfaces/clk_table.py: the model run's block runs with "
                                    f"its {redo} run done again ({a.delay or a.duty or a.vppd or 'no change'})")
    if redo == "frontend":
        for name in ("buf_tau_s", "buf_delay_s", "pulse_in_dc_v"):
            print(f"{name} = {getattr(p, name):.6g}")
        print(f"pulse_peak_v = {max(p.pulse_in_v):.6g}")
        for name in ("fe_chain_rms_mv", "fe_chain_crossing_max_ps", "fe_swing_out_v"):
            print(f"{name} = {extra[name]:.6g}")
    print(f"analysis_s = {secs:.1f}")
    print(f"params_file = {out / 'params.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
