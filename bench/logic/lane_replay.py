"""The transistor lane's sampler outputs replayed into the RTL: PRBS7 at the logic's data output, bits counted.

    .venv/bin/python bench/logic/lane_replay.py RAWFILE --vdd V --window T1 T2 --code C --offset O \
        --out DIR [--mode qr|hr|fr]

1. The lane's raw file (bench/lane.tcl's lane.raw): D0..D7 and E0..E7 (v(d0)..v(d7), v(e0)..v(e7)) sampled at
   mid-period after each rising edge of v(clk250) inside the compared window T1..T2 (measure.digital, as
   bench/measure/lane_report.py reads them): one transfer a CLK250 cycle, bit i = Di / Ei.
2. giquart_logic (rtl/*.sv) in Icarus under cocotb (case `lane_replay` of bench/logic/replay_run.py): from
   reset, MODE written for hr or fr (and the mode in effect awaited), the loop off (CTRL = 0), OFFSET written
   and the code C forced through CODE (it ramps there, one code a word), then ROT_CODES must read the lane's
   four codes (model.modes.rotator_codes) and the controls must not change from there on; the transfers are
   then driven on d8/e8, one a clk250 rising edge, and the data output (data_word, data_valid, data_flag,
   data_locked) is read once a word. No ngspice: the transistor lane's own samples, the RTL's own gathering.
3. The port's valid words after the first transfer: the words whose every bit came from the lane (the
   first valid word after the transfers start, and the last, may hold bits from before or after: they are
   dropped, as many as a word's gathering takes), each bit compared with the transfers' data samples in time
   order at the alignment that matches (replay_port_mismatches, which must be 0: the port gives the lane's
   bits, none lost, repeated or moved), and all of them against PRBS7 itself (bench/logic/dataport.py:
   replay_bits, replay_bit_errors).

Prints `name = number`: replay_transfers, replay_words (valid words measured), replay_bits, replay_bit_errors,
replay_port_mismatches, replay_flagged (valid words flagged among them: 0 expected at a held code). Exits 1
with a message on a missing or garbled raw file, a failed build or simulation, controls that do not decode to
the lane's codes, or fewer than dataport.MIN_BITS bits at the port.
"""
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[2]
HERE = ROOT / "bench" / "logic"
for p in (ROOT, HERE, ROOT / "bench"):
    if str(p) not in sys.path:
        sys.path.insert(0, str(p))

import dataport  # noqa: E402


class ReplayError(Exception):
    pass


def transfers_from_raw(path, vdd, window):
    """[(d8, e8)] a CLK250 cycle inside window, bit i = Di / Ei (measure.digital.sample_outputs)."""
    from measure import digital, rawfile

    names = ["v(clk250)"] + [f"v(d{i})" for i in range(8)] + [f"v(e{i})" for i in range(8)]
    t, vec = rawfile.read_raw(path, names)
    outputs = {n: vec[n] for n in names[1:]}
    bits, _ = digital.sample_outputs(t, vec["v(clk250)"], outputs, vdd, window=tuple(window))
    out = []
    for row in bits:
        d8 = sum(int(b) << i for i, b in enumerate(row[:8]))
        e8 = sum(int(b) << i for i, b in enumerate(row[8:]))
        out.append((d8, e8))
    return out


def data_samples(transfers, mode):
    """The mode's data samples of the transfers in time order (model.modes: QR all eight of each transfer, HR
    D1 D3 D5 D7, FR D3 D7)."""
    from model import modes

    cols = sorted({i % 8 for _, _, i in modes.pairs(mode)})
    return [(d8 >> c) & 1 for d8, _ in transfers for c in cols]


def compare_port(port_bits, samples):
    """(offset, mismatches): where the port's bits lie in the samples (the offset at which they match best,
    every one tried) and how many of them differ there. Port bits longer than the samples are a ValueError."""
    n, m = len(port_bits), len(samples)
    if n == 0 or n > m:
        raise ValueError(f"{n} port bits against {m} samples")
    best = None
    for off in range(m - n + 1):
        miss = sum(1 for a, b in zip(port_bits, samples[off:off + n]) if a != b)
        if best is None or miss < best[1]:
            best = (off, miss)
    return best


def figures(record, transfers, mode):
    """The printed figures from the simulation's record (its `port`: [k, word, valid, flag, locked] once a
    word, k the call then made; `first_call`: the call that drove the first transfer) and the transfers."""
    from model import modes

    per = 16 // modes.bits_per_word(mode)
    first, last = record["first_call"], record["first_call"] + len(transfers)
    # the port read at call k (before its B edge) holds what the A edge before loaded: the transfers driven for
    # calls k - 1 - 2 per .. k - 2 (the 1:2 stage's word on a B edge, the port on the A edge after; per words a
    # valid word); kept where all of them, and a word more before, came from the lane (compare_port then finds
    # them among its samples, and a word that held other bits would show as mismatches)
    valid = [(k, w, f) for k, w, v, f, _lk in record["port"]
             if v == 1 and first + 3 + 2 * per <= k <= last + 1]
    if len(valid) < 2:
        raise ReplayError(f"{len(valid)} valid words at the port while the lane's transfers ran")
    words = [w for _, w, _ in valid]
    flagged = sum(1 for _, _, f in valid if f)
    port_bits = dataport.bits_of_words(words)
    m = dataport.measure(port_bits)
    _, mism = compare_port(port_bits, data_samples(transfers, mode))
    return dict(replay_transfers=len(transfers), replay_words=len(words), replay_bits=m["bits"],
                replay_bit_errors=m["errors"], replay_port_mismatches=mism, replay_flagged=flagged)


def simulate(out, transfers, code, offset, mode):
    from cocotb_tools.runner import get_results, get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ReplayError("no rtl/*.sv")
    inp, rec = out / "replay_in.json", out / "replay_raw.json"
    rec.unlink(missing_ok=True)
    inp.write_text(json.dumps(dict(transfers=transfers, code=code, offset=offset, mode=mode)))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="giquart_logic", build_dir=out / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    xml = runner.test(hdl_toplevel="giquart_logic", test_module="replay_run", build_dir=out / "sim_build",
                      test_dir=out, seed=1, extra_env={"REPLAY_IN": str(inp), "REPLAY_RAW": str(rec)},
                      results_xml=str(out / "replay_results.xml"), log_file=out / "sim.log")
    tests, raised = get_results(xml)
    if not rec.exists():
        raise ReplayError("the simulation wrote no record")
    raw = json.loads(rec.read_text())
    if raw.get("error"):
        raise ReplayError(raw["error"])
    if raw.get("prediction_misses"):
        raise ReplayError(f"the controls were not those the harness expected at {raw['prediction_misses']} edges")
    if tests != 1 or raised:
        raise ReplayError(f"the simulation raised: {raw.get('error') or 'see ' + str(out / 'sim.log')}")
    return raw


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("rawfile")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--window", type=float, nargs=2, metavar=("T1", "T2"), required=True)
    ap.add_argument("--code", type=int, required=True)
    ap.add_argument("--offset", type=int, required=True)
    ap.add_argument("--mode", choices=("qr", "hr", "fr"), default="qr")
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    out = Path(a.out).absolute()
    try:
        if not 0 <= a.code < 64 or not -32 <= a.offset < 32:
            raise ReplayError(f"code {a.code} / offset {a.offset} out of range")
        out.mkdir(parents=True, exist_ok=True)
        transfers = transfers_from_raw(a.rawfile, a.vdd, a.window)
        if len(transfers) < 8:
            raise ReplayError(f"{len(transfers)} CLK250 cycles in the window")
        raw = simulate(out, transfers, a.code, a.offset, a.mode)
        fig = figures(raw, transfers, a.mode)
    except (OSError, ValueError, KeyError, ReplayError) as e:
        print(f"lane_replay: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    except SystemExit as e:          # cocotb's runner exits on a failed build or run
        print(f"lane_replay: the build or simulation failed (exit {e.code}; logs in {out})", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
