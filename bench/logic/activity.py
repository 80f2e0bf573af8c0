"""The logic's switching on a locked, tracking lane, for the power estimate of the routed block.

    .venv/bin/python bench/logic/activity.py --netlist RESULTS/6_final.v --out DIR

1. The RTL (rtl/*.sv) in Icarus under cocotb, case `activity` of bench/logic/test_activity.py (the lane model
   at +1000 ppm, locked, the tracking mode engaged, the bus idle in a window of 1,024 words): every input and
   output at every clk250 falling edge into DIR/stim.txt, the case's figures into DIR/activity.json.
2. The flow's netlist (flattened, as routed: clock tree, buffers, hold cells) in Icarus with the kit's
   standard-cell Verilog models (functional, a 0.1 ns clock-to-output delay on the flops and latches:
   bench/logic/tb_activity.sv), driven with the same inputs; its outputs must equal the RTL's at every falling
   edge from reset to the window's end; every net's switching over the window into DIR/activity.vcd (scope
   tb_activity/dut), which OpenSTA reads (read_vcd) for report_power.

Prints `name = number`: activity_window_us, activity_samples (falling edges compared), activity_mismatches
(must be 0), activity_ppm. Exits non-zero with a message when the case fails a check, a tool fails, the
netlist's outputs differ from the RTL's, or a log is garbled. About a minute.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "logic"


def parse_tb_log(text):
    """(samples, mismatches, (t0_ps, t1_ps)) from tb_activity's log; ValueError if a figure is missing or twice,
    or the log reports an error."""
    if re.search(r"^ERROR", text, re.M):
        raise ValueError("tb_activity: " + re.search(r"^ERROR.*$", text, re.M).group(0))
    found = {}
    for key in ("samples", "mismatches"):
        hits = re.findall(rf"^{key} (\d+)$", text, re.M)
        if len(hits) != 1:
            raise ValueError(f"tb_activity's log has {len(hits)} '{key} N' lines, not one")
        found[key] = int(hits[0])
    hits = re.findall(r"^window (\d+) (\d+)$", text, re.M)
    if len(hits) != 1:
        raise ValueError(f"tb_activity's log has {len(hits)} 'window T0 T1' lines, not one")
    t0, t1 = int(hits[0][0]), int(hits[0][1])
    if t1 <= t0:
        raise ValueError(f"tb_activity's window {t0}..{t1} ps is empty")
    return found["samples"], found["mismatches"], (t0, t1)


def prbs7_breaks(words, n=16):
    """The activity case's data check: (broken, checked), the relations b[k] = b[k-7] xor b[k-6] (PRBS7, the
    bench transmitter's pattern and the checker's self-synchronising rule) broken in the bits of the words
    (n bits each, bit 0 the oldest, in time order) and the bits checked (all but the first 7). One wrong bit
    breaks up to three relations; an unknown word (-1, from an X in the RTL) counts as n broken, and a word
    outside 0..2^n - 1 is a ValueError."""
    bits, broken = [], 0
    for w in words:
        if w >= 1 << n or w < -1:
            raise ValueError(f"prbs7_breaks: word {w} is not {n} bits")
        if w < 0:
            broken += n
            bits.extend([0] * n)
            continue
        bits.extend((w >> j) & 1 for j in range(n))
    checked = max(0, len(bits) - 7)
    broken += sum(1 for k in range(7, len(bits)) if bits[k] != bits[k - 7] ^ bits[k - 6])
    return broken, checked


def record(out):
    """Step 1: the RTL case; returns activity.json's content after checking it."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise RuntimeError("no rtl/*.sv")
    for name in ("stim.txt", "activity.json"):
        (out / name).unlink(missing_ok=True)
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "rtl_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    os.environ["ACTIVITY_OUT"] = str(out)
    runner.test(hdl_toplevel="giquart_logic", test_module="test_activity", build_dir=out / "rtl_build",
                test_dir=out, seed=1, extra_env={"ACTIVITY_OUT": str(out)}, results_xml="activity.xml")
    path = out / "activity.json"
    if not path.exists():
        raise RuntimeError("the activity case wrote no activity.json (it failed before the end)")
    info = json.loads(path.read_text())
    failed = [k for k, ok in info["checks"].items() if not ok]
    if failed:
        raise RuntimeError(f"the activity case failed its checks {failed}: {info}")
    return info


def replay(netlist, out, info):
    """Step 2: the netlist on the recorded inputs; returns (samples, mismatches, window)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    models = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for f in [Path(netlist)] + cells:
        if not f.is_file():
            raise RuntimeError(f"no {f}")
    vvp = out / "tb_activity.vvp"
    vcd = out / "activity.vcd"
    vcd.unlink(missing_ok=True)
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(vvp), "-s", "tb_activity",
                    str(HERE / "tb_activity.sv"), str(netlist)] + [str(c) for c in cells], check=True,
                   stdout=subprocess.DEVNULL)
    run = subprocess.run(["vvp", "-n", str(vvp), f"+stim={out / 'stim.txt'}", f"+vcd={vcd}",
                          f"+t0={info['window_start_ps']}", f"+t1={info['window_end_ps']}"],
                         check=True, capture_output=True, text=True)
    (out / "tb_activity.log").write_text(run.stdout + run.stderr)
    samples, mismatches, window = parse_tb_log(run.stdout)
    if window != (info["window_start_ps"], info["window_end_ps"]):
        raise RuntimeError(f"tb_activity's window {window} is not the case's")
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise RuntimeError(f"tb_activity wrote no {vcd}")
    return samples, mismatches, window


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", required=True, help="the flow's 6_final.v")
    ap.add_argument("--out", required=True, help="the folder for stim.txt, activity.json and activity.vcd")
    a = ap.parse_args(argv)
    out = Path(a.out).absolute()
    out.mkdir(parents=True, exist_ok=True)
    try:
        info = record(out)
        samples, mismatches, (t0, t1) = replay(a.netlist, out, info)
    except (RuntimeError, ValueError, OSError, subprocess.CalledProcessError) as e:
        print(f"activity: {e}", file=sys.stderr)
        return 1
    print(f"activity_ppm = {info['ppm']:g}")
    print(f"activity_window_us = {(t1 - t0) * 1e-6:g}")
    print(f"activity_samples = {samples}")
    print(f"activity_mismatches = {mismatches}")
    if mismatches:
        print(f"activity: the netlist's outputs differ from the RTL's at {mismatches} of {samples} falling edges "
              f"(see {out / 'tb_activity.log'})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
