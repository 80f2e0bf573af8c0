"""The load on each bench phase net PH0..PH7: the rotator inputs it drives, the extracted rotator's wire
capacitance on it, and the capacitance of a rotator's PH pin from an .ac of the extracted rotator
(docs/interfaces.md, "The clock inputs PH0..PH7").

    python bench/interfaces/ph_load.py --from RUN --out DIR

RUN is a signoff run folder holding header.spice (the corner) and cells.spice (the listed cells as signoff served
them: the drawn rotator extracted, capacitance only), such as a model bench's run folder; read only.
- From rx/giquart_afe.sp: the rotators whose PH pins the net reaches (Xrot0..Xrot3, pins by position) and the
  estimated wire on it (Cwph*).
- From cells.spice's rotator: the transistor gates on each PH pin (count, type, W and L) and the extracted
  capacitance on the pin (the sum of every C element with the pin on one side: to VSS, VDD and other nets).
- From an ngspice .op and .ac (DIR/run.sp, one thread) of one extracted rotator biased as in giquart_afe (69.4 uA
  into IB; selectors and cells of code 0: SE0 and SO0 on, W0..W7 off; CK and CKB each into one clk_buf) with
  each PH pin held at a CML level (VDD or VDD - 0.4 V, its complement at the other) and 1 mV of AC at 500 MHz on
  the pin measured: C = Im(I) / (2 pi f V) for PH0 (a pair its selector has chosen at code 0), PH2 (a pair it
  has not), PH1 and PH3 (the odd selector's, likewise), each high and low.
Prints gates_per_net, the gate W and L, the pin capacitance of each case (pin_cap_PHk_high_ff, _low_ff), its
mean and extremes (rotator_pin_cap_mean_ff, _min_ff, _max_ff), the extracted capacitance on each pin
(extracted_pin_cap_PHk_ff), giquart_afe's wire estimate and the net's load (net_load_ff: four rotator pins at
the mean and the wire; net_load_max_ff at the largest pin figure). A missing input, a failed run or a
figure that does not parse exits 1.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FREQ = 500e6
PINS = ["PH0", "PH1", "PH2", "PH3", "PH4", "PH5", "PH6", "PH7"]
CASES = [("PH0", "high"), ("PH0", "low"), ("PH2", "high"), ("PH2", "low"),
         ("PH1", "high"), ("PH1", "low"), ("PH3", "high"), ("PH3", "low")]
VALUE = re.compile(r"^[-+]?[0-9.]+(?:e[-+]?[0-9]+)?$", re.I)


class LoadError(ValueError):
    """A missing input, a failed run or an unparsed figure."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (f p n u m k meg) as a float."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise LoadError(f"not a SPICE number: {text!r}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def subckt(text, name):
    """(ports, body lines with continuations joined) of `.subckt name` in a netlist."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not m:
        raise LoadError(f"no .subckt {name}")
    return m.group(1).split(), [l for l in m.group(2).splitlines() if l.strip() and not l.startswith("*")]


def rotator_pins(netlist_text):
    """Per PH pin of the rotator: gates [(model, w, l, m)], extracted capacitance (F)."""
    ports, body = subckt(netlist_text, "rotator")
    if ports[:8] != PINS:
        raise LoadError(f"the rotator's first ports are {ports[:8]}, not {PINS}")
    out = {p: {"gates": [], "cap_f": 0.0} for p in PINS}
    for line in body:
        f = line.split()
        if f[0][0] in "Xx" and len(f) >= 6 and "fet" in f[5]:
            gate = f[2]
            if gate in out:
                kv = dict(x.split("=", 1) for x in f[6:] if "=" in x)
                out[gate]["gates"].append((f[5], spice_number(kv["w"]), spice_number(kv["l"]),
                                           int(spice_number(kv.get("m", "1")))))
        elif f[0][0] in "Cc" and len(f) >= 4:
            for node in f[1:3]:
                if node in out:
                    out[node]["cap_f"] += spice_number(f[3])
    for p in PINS:
        if not out[p]["gates"]:
            raise LoadError(f"the rotator's {p} drives no gate: not the rotator this script knows")
    return out


def afe_nets(afe_text):
    """Per PH net of giquart_afe: the rotators it reaches and its estimated wire capacitance (F)."""
    ports, body = subckt(afe_text, "giquart_afe")
    nets = {p: {"rotators": 0, "wire_f": 0.0} for p in PINS}
    for line in body:
        f = line.split()
        if f[0][0] in "Xx" and f[-1] == "rotator":
            for p, node in zip(PINS, f[1:9]):
                if node != p:
                    raise LoadError(f"{f[0]}: its pin {p} is on {node}")
                nets[p]["rotators"] += 1
        elif f[0][0] in "Cc" and f[1] in nets and f[2] == "VSS":
            nets[f[1]]["wire_f"] += spice_number(f[3])
    return nets


def deck(header, netlist, pin, level):
    """One case's deck: the pin under test at `level` (its complement at the other), the other pairs with
    PHj high and PH(j+4) low, 1 mV of AC on the pin; prints c_ff."""
    k = int(pin[2]) % 4
    lines = [f"* ph_load: one extracted rotator's {pin} pin capacitance, {pin} {level}",
             f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}", "Iib vdd ib 69.4u"]
    for j in range(4):
        hi = (level == "high") if j == k else True
        if pin in ("PH4", "PH5", "PH6", "PH7") and j == k:
            hi = not hi
        first, second = ("{vdd}", "{vdd-0.4}") if hi else ("{vdd-0.4}", "{vdd}")
        for name, dc in ((f"PH{j}", first), (f"PH{j + 4}", second)):
            ac = " AC 1m" if name == pin else ""
            lines.append(f"V{name.lower()} {name.lower()} 0 DC {dc}{ac}")
    on = {"se0", "so0"}
    for n in ["se0", "se1", "se2", "se3", "so0", "so1", "so2", "so3"] + [f"w{i}" for i in range(8)]:
        lines.append(f"V{n} {n} 0 DC {{vdd}}" if n in on else f"V{n} {n} 0 DC 0")
    lines += ["Xrot ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 se0 se1 se2 se3 so0 so1 so2 so3 w0 w1 w2 w3 w4 w5 w6 w7 "
              "ck ckb ib vdd 0 rotator",
              "Xbck ck cko vdd 0 clk_buf", "Xbckb ckb ckbo vdd 0 clk_buf",
              ".control", "set num_threads=1", f"ac lin 1 {FREQ:g} {FREQ:g}",
              f"let c_ff = 1e15*imag(-i(v{pin.lower()}))/(2*pi*{FREQ:g}*1e-3)",
              "print c_ff", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_case(folder, header, netlist, pin, level, root):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(header, netlist, pin, level))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"set ngbehavior=hsa\nsetcs sourcepath = ( $sourcepath '{root}' )\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                            stderr=subprocess.STDOUT).returncode
    text = (folder / "ngspice.log").read_text(errors="replace")
    bad = re.search(r"^.*(\berror\b|aborted|singular matrix|no such vector).*$", text, re.M | re.I)
    m = re.search(r"^c_ff\s*=\s*(\S+)", text, re.M)
    if rc != 0 or bad or not m:
        raise LoadError(f"ngspice {pin} {level}: {bad.group(0).strip() if bad else 'no c_ff'} (see {folder}/ngspice.log)")
    c = float(m.group(1))
    if not (0 < c < 1000):
        raise LoadError(f"{pin} {level}: a pin capacitance of {c} fF")
    return c


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    ap.add_argument("--from", dest="src", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    try:
        src, out = Path(a.src).resolve(), Path(a.out).resolve()
        for need in ("header.spice", "cells.spice"):
            if not (src / need).is_file():
                raise LoadError(f"{src} holds no {need}")
        out.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src / "header.spice", out / "header.spice")
        shutil.copyfile(src / "cells.spice", out / "cells.spice")
        pins = rotator_pins((out / "cells.spice").read_text())
        nets = afe_nets((ROOT / "rx" / "giquart_afe.sp").read_text())
        caps = {}
        for pin, level in CASES:
            caps[(pin, level)] = run_case(out / f"{pin.lower()}_{level}", out / "header.spice",
                                          out / "cells.spice", pin, level, ROOT)
    except (LoadError, OSError, KeyError) as e:
        print(f"ph_load: {e}", file=sys.stderr)
        return 1
    for p in PINS:
        g = pins[p]["gates"]
        print(f"gates_{p.lower()} = {sum(m for _, _, _, m in g)}")
        print(f"extracted_pin_cap_{p.lower()}_ff = {1e15 * pins[p]['cap_f']:.4g}")
        print(f"rotators_{p.lower()} = {nets[p]['rotators']}")
        print(f"wire_estimate_{p.lower()}_ff = {1e15 * nets[p]['wire_f']:.4g}")
    model, w, l, _ = pins["PH0"]["gates"][0]
    print(f"# gates: {model} w={w:g} l={l:g} (um)")
    print(f"gate_w_um = {w:g}")
    print(f"gate_l_um = {l:g}")
    print(f"gates_per_net = {nets['PH0']['rotators'] * len(pins['PH0']['gates'])}")
    for (pin, level), c in caps.items():
        print(f"pin_cap_{pin.lower()}_{level}_ff = {c:.4g}")
    vals = list(caps.values())
    mean = sum(vals) / len(vals)
    print(f"rotator_pin_cap_mean_ff = {mean:.4g}")
    print(f"rotator_pin_cap_min_ff = {min(vals):.4g}")
    print(f"rotator_pin_cap_max_ff = {max(vals):.4g}")
    wire = max(nets[p]["wire_f"] for p in PINS) * 1e15
    n = nets["PH0"]["rotators"]
    print(f"net_load_ff = {n * mean + wire:.4g}")
    print(f"net_load_max_ff = {n * max(vals) + wire:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
