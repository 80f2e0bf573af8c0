"""giquart_logic's reset release and register-bus read latency (the datasheet's "Integration").

Runs bench/logic/tb_reg_latency.sv on an RTL folder in Icarus (zero delay) and reads its log:
- rst250_edge: the clk250 rising edge (counted from rst_n's release) on which the clk250 domain leaves reset;
- clk125_first_edge: the clk250 edge of clk125's first rising edge;
- rst125_edge: the clk125 rising edge on which the clk125 domain leaves reset;
- read_latency_cycles: for each read, the clk125 edge on which a master captures reg_rdata (the one after the
  edge that loaded it) less the edge that sampled the request; the largest of them (and the smallest, _min_).
Every read must give the value expected (ID, START_CODE's reset value, the value written on the edge before,
0 for an unlisted address), or the log is refused.

    python3 bench/logic/reg_latency.py [RTL_DIR] [OUT_DIR]     prints `name = value` lines; exit 1 on a failure
"""
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
TB = ROOT / "bench" / "logic" / "tb_reg_latency.sv"
ID = 0x47510100
# The reads of the testbench in order, and what each must give.
EXPECTED_READS = [(0x00, ID), (0x18, 0), (0x18, 0x2A), (0x00, ID), (0xFC, 0), (0x18, 0x2A)]


def parse(text):
    """The log's events as a dict; a missing, repeated or garbled line raises ValueError."""
    ev, reqs, rds = {}, [], {}
    ended = False
    for line in text.splitlines():
        f = line.split()
        if not f or line.startswith(("VCD", "WARNING")) or "$finish" in line:
            continue
        if ended:
            raise ValueError(f"a line after END: {line!r}")
        try:
            if f[0] == "EV" and f[1] in ("rst250", "clk125") and len(f) == 3:
                key = f[1]
                val = int(f[2])
            elif f[0] == "EV" and f[1] == "rst125" and len(f) == 4:
                key, val = "rst125", (int(f[2]), int(f[3]))
            elif f[0] == "REQ" and len(f) == 3:
                reqs.append((int(f[1], 16), int(f[2])))
                continue
            elif f[0] == "RD" and len(f) == 3:
                edge = int(f[2])
                if edge in rds:
                    raise ValueError(f"two reg_rdata changes on clk125 edge {edge}")
                rds[edge] = int(f[1], 16)
                continue
            elif f[0] == "WR" and len(f) == 4:
                int(f[1], 16), int(f[2], 16), int(f[3])
                continue
            elif f == ["END"]:
                ended = True
                continue
            else:
                raise ValueError(f"a line the testbench does not print: {line!r}")
        except (IndexError, ValueError) as e:
            raise ValueError(f"garbled line {line!r}: {e}") from None
        if key in ev:
            raise ValueError(f"event {key} twice")
        ev[key] = val
    if not ended:
        raise ValueError("the log has no END: the testbench did not finish")
    for key in ("rst250", "clk125", "rst125"):
        if key not in ev:
            raise ValueError(f"the log has no event {key}")
    if [a for a, _ in reqs] != [a for a, _ in EXPECTED_READS]:
        raise ValueError(f"the reads requested are not the testbench's: {reqs}")
    return ev, reqs, rds


def figures(text):
    """The figures of a log. The testbench's reads give values that differ from one read to the next, so
    reg_rdata changes once a read: the k-th change belongs to the k-th read. A change missing or extra, or a
    value other than the one expected, raises ValueError."""
    ev, reqs, rds = parse(text)
    changes = sorted(rds.items())
    if len(changes) != len(reqs):
        raise ValueError(f"{len(changes)} changes of reg_rdata for {len(reqs)} reads")
    latency = []
    for (addr, edge), (_, want), (rd_edge, value) in zip(reqs, EXPECTED_READS, changes):
        if value != want:
            raise ValueError(f"the read of 0x{addr:02x} gave 0x{value:08x}, not 0x{want:08x}")
        if rd_edge < edge:
            raise ValueError(f"reg_rdata changed on edge {rd_edge}, before the read sampled on edge {edge}")
        # a master captures reg_rdata on the edge after the one that loaded it
        latency.append(rd_edge + 1 - edge)
    return {
        "rst250_edge": ev["rst250"],
        "clk125_first_edge": ev["clk125"],
        "rst125_edge": ev["rst125"][0],
        "rst125_clk250_edge": ev["rst125"][1],
        "read_latency_cycles": max(latency),
        "read_latency_min_cycles": min(latency),
    }


def run(rtl_dir, out_dir):
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} is needed for the read-latency bench")
    out = pathlib.Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(p) for p in pathlib.Path(rtl_dir).glob("*.sv"))
    if not sources:
        raise RuntimeError(f"no .sv files in {rtl_dir}")
    vvp = out / "tb_reg_latency.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reg_latency", str(TB)] + sources,
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise RuntimeError("iverilog failed:\n" + r.stdout + r.stderr)
    r = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=120)
    (out / "tb_reg_latency.log").write_text(r.stdout)
    if r.returncode != 0:
        raise RuntimeError("vvp failed:\n" + r.stdout + r.stderr)
    return figures(r.stdout)


if __name__ == "__main__":
    rtl = sys.argv[1] if len(sys.argv) > 1 else str(ROOT / "rtl")
    out = sys.argv[2] if len(sys.argv) > 2 else str(ROOT / "build" / "logic" / "reg_latency")
    f = run(rtl, out)
    for k, v in f.items():
        print(f"{k} = {v}")
    sys.exit(0 if f["read_latency_cycles"] == 1 else 1)
