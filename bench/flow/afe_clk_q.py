"""The AFE's clock-to-Q at its outputs D0..D7/E0..E7 from CLK250 (bench/flow/afe_clk_q.sp), at one corner.

    python bench/flow/afe_clk_q.py --corner fast --out build/NAME/afe_fast

Writes OUT/run.sp: the corner's kit models, temperature and supply as signoff's run decks give them (the
corners of `signoff help spec`: slow = ss, 1.71 V, 125 C, res and cap high; fast = ff, 1.89 V, -40 C, res and
cap low), the cells' schematics (rx/tspc_dff.sp, rx/cmos_inv.sp, rx/clk_buf.sp) and the logic's input
(bench/parts/logic_load.sp), then the deck. Runs ngspice in batch mode, one thread, and prints the figures
as 'name = number' (picoseconds). The SDC's d8/e8 input delays (flow/giquart_logic.sdc) take tcq_min_ps of
the fast corner and tcq_max_ps of the slow one. A failed simulation, a missing measurement or a CLK250 edge
nearer than 0.5 ns to a D change (a wrong pairing of edges) exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def kit():
    """The kit's combined SPICE models; PDK_ROOT must name the kit's folder (a check that can't run fails)."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SystemExit("afe_clk_q: PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"

# corner: (fet corner, res/cap corner, temperature C, supply V), as signoff's run decks state them
CORNERS = {
    "slow": ("ss", "high", 125, 1.71),
    "fast": ("ff", "low", -40, 1.89),
}
CELLS = ["rx/tspc_dff.sp", "rx/cmos_inv.sp", "rx/clk_buf.sp", "bench/parts/logic_load.sp"]
FIGURES = ["tcq_min_ps", "tcq_max_ps", "ck_after_d_ps", "clk250_rise_2080_ps", "d_rise_2080_ps", "d_fall_2080_ps"]
EDGES = ["t0a", "t0b", "t0c", "t0d", "t7a", "t7b", "e0a", "e0b", "e7a", "e7b"]
MEAS = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)\b", re.IGNORECASE)


def header(corner):
    """The deck's first lines for a corner: the kit's continuous models and corner files."""
    fet, rc, temp, vdd = CORNERS[corner]
    cont = kit() / "continuous"
    rescap = f"res_{rc}__cap_{rc}"
    lines = [f"* afe_clk_q at {corner}: {fet}, {vdd} V, {temp} C, res and cap {rc}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {cont}/parameters_fet_{fet}.spice",
             f".include {cont}/parameters_res_{rc}.spice",
             f".include {cont}/parameters_cap_{rc}.spice"]
    lines += [f".include {cont}/models_{m}.spice"
              for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {kit()}/corners/{fet}.spice",
              f".include {kit()}/corners/{fet}/specialized_cells.spice",
              f".include {kit()}/rescap/{rescap}.spice",
              f".include {kit()}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {temp}", f".param vdd={vdd}"]
    lines += [f".include {ROOT / c}" for c in CELLS]
    return "\n".join(lines) + "\n"


def parse(text):
    """The measurements of an ngspice batch log as a dict; a measurement that failed is absent."""
    got = {}
    for line in text.splitlines():
        m = MEAS.match(line)
        if m:
            got[m.group(1).lower()] = float(m.group(2))
    return got


def figures(got):
    """The figures from the parsed measurements; raises ValueError if one is missing or the pairing is off."""
    missing = [k for k in FIGURES + EDGES if k not in got]
    if missing:
        raise ValueError(f"measurements missing: {', '.join(missing)}")
    edges_ps = [got[k] * 1e12 for k in EDGES]
    # the divider may start on either RCKB edge: the CLK250 edge lies 0.5 to 1.5 ns (modulo 2 ns) after a D change
    if not 500.0 <= got["ck_after_d_ps"] % 2000.0 <= 1500.0:
        raise ValueError(f"the CLK250 edge is {got['ck_after_d_ps']:.0f} ps after a D change, not 0.5 to 1.5 ns "
                         "(modulo 2 ns) away from it")
    if abs(min(edges_ps) - got["tcq_min_ps"]) > 0.5 or abs(max(edges_ps) - got["tcq_max_ps"]) > 0.5:
        raise ValueError("tcq_min_ps/tcq_max_ps disagree with the edges measured")
    if min(edges_ps) <= 0.0:
        raise ValueError("a clock-to-Q of 0 or less: the output did not follow the measured edge")
    return {k: got[k] for k in FIGURES}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", required=True, choices=sorted(CORNERS))
    ap.add_argument("--out", required=True, type=Path)
    args = ap.parse_args()
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = (ROOT / "bench" / "flow" / "afe_clk_q.sp").read_text()
    (out / "run.sp").write_text(header(args.corner) + deck.split("\n", 1)[1])
    (out / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(out))
    with open(out / "ngspice.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (out / "ngspice.log").read_text()
    if rc != 0:
        sys.exit(f"afe_clk_q: ngspice exited {rc}; see {out / 'ngspice.log'}")
    try:
        figs = figures(parse(text))
    except ValueError as err:
        sys.exit(f"afe_clk_q: {err}; see {out / 'ngspice.log'}")
    for k, v in figs.items():
        print(f"{k} = {v:.1f}")
    print(f"corner = {args.corner}")


if __name__ == "__main__":
    main()
