"""The register bus's read latency and the reset release (bench/logic/reg_latency.py, the datasheet's
"Integration"): the parser on known logs, the product's RTL in Icarus, and a copy of rtl/ with a planted
two-cycle read (tests/cases/reg_read_two_stages.patch, a deliberate test bug), which must fail."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))
import reg_latency  # noqa: E402

HEAD = ["EV rst250 2", "EV clk125 3", "EV rst125 2 5"]


def log(reads, head=HEAD, end=True):
    """A log with one REQ a read (addresses of the testbench) and the RD lines given as (value, edge)."""
    lines = list(head)
    for (addr, edge), rds in reads:
        lines.append(f"REQ {addr:02x} {edge}")
        lines += [f"RD {v:08x} {e}" for v, e in rds]
    return "\n".join(lines + (["END"] if end else [])) + "\n"


def reads(delay):
    """The testbench's six reads on edges 5, 7, 10, 12, 13, 14, each value on its edge + delay."""
    edges = [5, 7, 10, 12, 13, 14]
    return [((a, e), [(v, e + delay)]) for (a, v), e in zip(reg_latency.EXPECTED_READS, edges)]


def test_one_cycle_known_answer():
    f = reg_latency.figures(log(reads(0)))
    assert f["read_latency_cycles"] == 1 and f["read_latency_min_cycles"] == 1
    assert (f["rst250_edge"], f["clk125_first_edge"], f["rst125_edge"], f["rst125_clk250_edge"]) == (2, 3, 2, 5)


def test_two_cycles_are_seen():
    f = reg_latency.figures(log(reads(1)))
    assert f["read_latency_cycles"] == 2


def test_one_late_read_among_others_is_the_worst():
    r = reads(0)
    r[5] = (r[5][0], [(0x2A, r[5][0][1] + 2)])              # the last read two edges late
    f = reg_latency.figures(log(r))
    assert f["read_latency_cycles"] == 3 and f["read_latency_min_cycles"] == 1
    r = reads(1)
    r[0] = (r[0][0], [(reg_latency.ID, r[0][0][1])])        # the first read on time, the others a cycle late
    f = reg_latency.figures(log(r))
    assert f["read_latency_cycles"] == 2 and f["read_latency_min_cycles"] == 1


def test_wrong_value_fails():
    r = reads(0)
    r[2] = (r[2][0], [(0x2B, r[2][0][1])])                  # START_CODE reads 0x2B for 0x2A
    with pytest.raises(ValueError):
        reg_latency.figures(log(r))


@pytest.mark.parametrize("text", [
    "",
    log(reads(0), end=False),                                # no END
    log(reads(0), head=HEAD[:2]),                            # no rst125 event
    log(reads(0), head=HEAD + ["EV rst250 3"]),              # an event twice
    log(reads(0)[:5]),                                       # a read missing
    log(reads(0)).replace("EV clk125 3", "EV clk125 three"),  # garbled number
    log(reads(0)).replace("REQ 18 7", "REQ 18"),             # short line
    log(reads(0)) + "RD 00000000 20\n",                      # a line after END
    log(reads(0)).replace("RD 00000000 13", ""),             # a change of reg_rdata missing
    log(reads(-1)),                                          # reg_rdata changed before the read
])
def test_garbled_logs_fail(text):
    with pytest.raises(ValueError):
        reg_latency.figures(text)


def test_product_reads_in_one_cycle(tmp_path):
    f = reg_latency.run(ROOT / "rtl", tmp_path)
    assert f["read_latency_cycles"] == 1 and f["read_latency_min_cycles"] == 1
    assert (f["rst250_edge"], f["clk125_first_edge"], f["rst125_edge"], f["rst125_clk250_edge"]) == (2, 3, 2, 5)


def test_planted_two_cycle_read_is_caught(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "cases" / "reg_read_two_stages.patch"
    assert patch.read_text().startswith("DELIBERATE TEST BUG")
    r = subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(patch)], capture_output=True,
                       text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    f = reg_latency.run(copy / "rtl", tmp_path / "out")
    assert f["read_latency_cycles"] == 2
