"""The sampler noise deck's window arithmetic and checks (bench/model/sampler_noise.sp), through plain
`ngspice -b` on synthetic responses.

The deck's own text from its impulse scan to its window checks is run with every simulation block (a
"* run:" .. "* end run" block, which sets yk, AN - AP at the observation instant for a pulse to vtop at td)
replaced by a known response y(tau, u) of the pulse's time tau and amplitude u about the trip point. These
tests fail, not skip, when ngspice is missing.
"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "bench" / "model" / "sampler_noise.sp"
TCK = 0.5475e-9
SIGMA = 8e-12


def section():
    text = DECK.read_text()
    start = text.index("* ---- impulse sensitivity")
    end = text.index("* end window")
    return text[start:end]


def synthetic(body, response):
    """The section with each run block replaced by `response`, an ngspice expression in tq (the pulse's tau,
    s) and uq (its amplitude about the trip point, V) that gives yk."""
    runs = re.findall(r"^\s*\* run:.*?^\s*\* end run\s*$", body, flags=re.S | re.M)
    assert len(runs) == 4, "the deck's scan should hold four run blocks (two a point, two for linearity)"
    code = (
        "  let tq = $td - $tck + 3e-12\n"
        "  let uq = $vtop - $vtrip\n"
        f"  let yk = {response}\n"
        ""
    )
    for r in runs:
        body = body.replace(r, code)
    return body


def run_window(response, tmp_path):
    assert shutil.which("ngspice") is not None, "ngspice is not on PATH: the window tests can't run"
    deck = (
        "window test\n.control\nset ok = 1\n"
        f"set tck = {TCK}\nset tobs = {TCK + 200e-12}\nset tend = {TCK + 220e-12}\nset vtrip = 1.5e-3\n"
        + synthetic(section(), response)
        + 'echo "FIG teff=$teff tcen=$tcen eshare=$eshare lin=$lin fshare=$fshare ok=$ok"\n.endc\n.end\n'
    )
    path = tmp_path / "w.sp"
    path.write_text(deck)
    out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                         timeout=120).stdout
    found = re.search(r"^FIG (.*)$", out, flags=re.M)
    assert found, out[-2000:]
    figs = {k: float(v) for k, v in (kv.split("=") for kv in found.group(1).split())}
    return figs, out


def lobe(centre=30e-12, gain=1e8, extra=""):
    """A Gaussian window of SIGMA about `centre`: y = gain * u * 4 ps * exp(-((tq - centre)/SIGMA)^2 / 2)."""
    return f"{gain}*uq*4e-12*exp(-((tq - {centre})/{SIGMA})^2/2){extra}"


def test_gaussian_known_answer(tmp_path):
    figs, out = run_window(lobe(), tmp_path)
    assert figs["ok"] == 1, out[-2000:]
    assert figs["teff"] == pytest.approx(2 * SIGMA * math.sqrt(math.pi), rel=5e-3)
    assert figs["tcen"] == pytest.approx(30e-12, abs=0.1e-12)
    assert figs["lin"] == pytest.approx(1.0, abs=1e-6)
    assert figs["eshare"] < 1e-6 and figs["fshare"] < 1e-6


def test_centre_and_sign(tmp_path):
    # a later lobe is read later (a swapped tau would put it before the edge); a negative lobe (the other
    # output's sign) gives the same window
    late, _ = run_window(lobe(centre=50e-12), tmp_path)
    neg, out = run_window(lobe(gain=-1e8), tmp_path)
    assert late["tcen"] == pytest.approx(50e-12, abs=0.1e-12)
    assert neg["ok"] == 1, out[-2000:]
    assert neg["tcen"] == pytest.approx(30e-12, abs=0.1e-12)
    assert neg["teff"] == pytest.approx(2 * SIGMA * math.sqrt(math.pi), rel=5e-3)


def test_residue_of_the_breakpoints_cancels(tmp_path):
    # a response that depends on the pulse's time alone (the runs' own breakpoints), as large as the window's
    # peak response, leaves the window as it is: the two runs of a point share their breakpoints
    figs, out = run_window(lobe(extra=" + 4e-4*sin(tq*3e10) + 2e-4"), tmp_path)
    assert figs["ok"] == 1, out[-2000:]
    assert figs["teff"] == pytest.approx(2 * SIGMA * math.sqrt(math.pi), rel=5e-3)
    assert figs["tcen"] == pytest.approx(30e-12, abs=0.1e-12)
    assert figs["fshare"] < 1e-6


def test_precharge_stretch_share(tmp_path):
    # h over the precharge (tau < -300 ps: the runs at -420, -380 and -340 ps, 880 ps of weight) at 1e-3 of
    # the peak: the stretch's 800 ps could carry 3.8 % of the window's integral (over 1 %: fails); at 1e-5 of
    # the peak 0.04 % (passes)
    area = SIGMA * math.sqrt(2 * math.pi)
    big, out = run_window(lobe(extra=" + 1e8*uq*4e-12*1e-3*(tq lt -300e-12)"), tmp_path)
    assert big["fshare"] == pytest.approx(800e-12 * 1e-3 / (area + 880e-12 * 1e-3), rel=0.01)
    assert big["ok"] == 0 and "precharge stretch" in out
    small, out = run_window(lobe(extra=" + 1e8*uq*4e-12*1e-5*(tq lt -300e-12)"), tmp_path)
    assert small["ok"] == 1, out[-2000:]
    assert small["fshare"] == pytest.approx(800e-12 * 1e-5 / area, rel=0.01)


def test_precharge_share_takes_the_larger_end(tmp_path):
    # 3e-3 of the peak at -420 ps or at -380 ps only: the share is read from the larger, in both orders
    area = SIGMA * math.sqrt(2 * math.pi)
    at420, _ = run_window(lobe(extra=" + 1e8*uq*4e-12*3e-3*(tq lt -400e-12)"), tmp_path)
    at380, _ = run_window(lobe(extra=" + 1e8*uq*4e-12*3e-3*(tq gt -400e-12)*(tq lt -370e-12)"), tmp_path)
    # (the share's integral holds the stretch's own weight: 800 ps at -420 ps, 40 ps at -380 ps)
    assert at420["fshare"] == pytest.approx(800e-12 * 3e-3 / (area + 800e-12 * 3e-3), rel=0.01)
    assert at380["fshare"] == pytest.approx(800e-12 * 3e-3 / (area + 40e-12 * 3e-3), rel=0.01)
    assert at420["ok"] == 0 and at380["ok"] == 0


def test_edge_share_both_ends(tmp_path):
    # |h| at 3 % of the peak at the scan's first or last point fails, in both orders
    first, out1 = run_window(lobe(extra=" + 1e8*uq*4e-12*0.03*(tq lt -400e-12)"), tmp_path)
    last, out2 = run_window(lobe(extra=" + 1e8*uq*4e-12*0.03*(tq gt 190e-12)"), tmp_path)
    assert first["eshare"] == pytest.approx(0.03, rel=0.01)
    assert last["eshare"] == pytest.approx(0.03, rel=0.01)
    assert first["ok"] == 0 and "does not hold the window" in out1
    assert last["ok"] == 0 and "does not hold the window" in out2


def test_compression_fails_linearity(tmp_path):
    # y = x - c x^3 with x the linear response: at twice the pulse the ratio is (1 - 4 c x1^2)/(1 - c x1^2)
    x1 = 1e8 * 2e-5 * 4e-12
    c = 0.03 / x1 ** 2
    figs, out = run_window(f"({lobe()}) - {c}*({lobe()})^3", tmp_path)
    assert figs["lin"] == pytest.approx((1 - 4 * 0.03) / (1 - 0.03), rel=1e-3)
    assert figs["ok"] == 0 and "not linear" in out


def test_missing_response_fails(tmp_path):
    # a run that gives no response (yk left at 1e99) at one point fails the window
    figs, out = run_window(f"({lobe()}) + 1e99*(tq gt 40e-12)*(tq lt 45e-12)", tmp_path)
    assert figs["ok"] == 0 and "gave no response" in out
