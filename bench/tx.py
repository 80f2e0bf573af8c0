"""Far-end PRBS7 transmitter for the benches, written as a SPICE subcircuit of two Thevenin PWL sources.

`.subckt tx TXP TXN`: each side is an ideal PWL source referred to node 0 behind a 50 ohm resistor. The
open-circuit voltage of TXP is cm + vppd/2 for a 1 and cm - vppd/2 for a 0 (TXN the opposite), so into a
matched 100 ohm differential load the swing is vppd peak to peak differential (+-vppd/2, +-0.725 V for the
default 1.45 Vppd) around a common mode of cm. Bit n occupies [t0 + n*ui, t0 + (n + 1)*ui); each change of bit is a linear edge of `edge`
(0 to 100 %) starting at the bit boundary. From time 0 to t0 the line holds the first bit's level.

Command line: python bench/tx.py OUT.sp [--bits N] [--seed S] [--ui T] [--edge T] [--t0 T] [--cm V] [--vppd V]
"""

import argparse
import numbers
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure.prbs import prbs7  # noqa: E402

RS = 50.0  # source resistance per side, ohm


def sent_bits(bits, seed=0x7F):
    """The bits the transmitter sends: the first `bits` of PRBS7 from `seed` (1 means TXP high)."""
    if not isinstance(bits, numbers.Integral) or isinstance(bits, bool) or bits < 1:
        raise ValueError(f"the bit count is a positive integer, not {bits!r}")
    if not isinstance(seed, numbers.Integral) or isinstance(seed, bool):
        raise ValueError(f"a PRBS7 seed is an integer 1..127, not {seed!r}")
    return prbs7(int(bits), int(seed))


def pwl_points(bit_list, ui=500e-12, edge=30e-12, t0=2e-9, high=1.0, low=0.0):
    """(time, value) corners of the waveform that is `high` for a 1 and `low` for a 0."""
    if not bit_list:
        raise ValueError("no bits to send")
    if not 0 < edge < ui:
        raise ValueError(f"the edge ({edge}) must be positive and shorter than the UI ({ui})")
    if t0 < 0:
        raise ValueError(f"t0 must not be negative, not {t0}")
    level = [high if b else low for b in bit_list]
    pts = [(0.0, level[0])]
    for n in range(1, len(level)):
        if level[n] != level[n - 1]:
            tb = t0 + n * ui
            pts.append((tb, level[n - 1]))
            pts.append((tb + edge, level[n]))
    t_end = t0 + len(level) * ui
    if pts[-1][0] < t_end:
        pts.append((t_end, level[-1]))
    return pts


def _pwl_text(pts):
    body = "\n".join(f"+ {t:.9e} {v:.6f}" for t, v in pts)
    return body


def tx_subckt(bits=254, seed=0x7F, ui=500e-12, edge=30e-12, t0=2e-9, cm=1.2, vppd=1.45):
    """The text of `.subckt tx TXP TXN` for the given pattern."""
    bit_list = sent_bits(bits, seed)
    if vppd <= 0:
        raise ValueError(f"vppd must be positive, not {vppd}")
    half = vppd / 2.0
    p = pwl_points(bit_list, ui, edge, t0, cm + half, cm - half)
    n = pwl_points(bit_list, ui, edge, t0, cm - half, cm + half)
    head = (
        f"* tx: far-end PRBS7 transmitter (a bench part, not IP), written by bench/tx.py.\n"
        f"* bits={bits} seed=0x{seed:02X} ui={ui:.4g} edge={edge:.4g} (0-100 %) t0={t0:.4g} cm={cm} "
        f"vppd={vppd} into a matched 100 ohm load (open-circuit sides at cm +-{half:.4g} V)\n"
        f"* Bit n occupies [t0 + n*ui, t0 + (n+1)*ui); 1 means TXP high; the first bit is held from 0 to t0.\n"
        f"* Each side: an ideal PWL source referred to node 0 through {RS:g} ohm.\n"
    )
    return (
        head
        + ".subckt tx TXP TXN\n"
        + "Vtxp sp 0 PWL(\n" + _pwl_text(p) + " )\n"
        + "Vtxn sn 0 PWL(\n" + _pwl_text(n) + " )\n"
        + f"Rtxp sp TXP {RS:g}\n"
        + f"Rtxn sn TXN {RS:g}\n"
        + ".ends tx\n"
    )


def write_tx(path, **kw):
    """Write the subcircuit to `path`; returns the bits sent."""
    text = tx_subckt(**kw)
    with open(path, "w") as f:
        f.write(text)
    return sent_bits(kw.get("bits", 254), kw.get("seed", 0x7F))


def _int_any_base(s):
    return int(s, 0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="the .sp file to write")
    ap.add_argument("--bits", type=int, default=254)
    ap.add_argument("--seed", type=_int_any_base, default=0x7F)
    ap.add_argument("--ui", type=float, default=500e-12)
    ap.add_argument("--edge", type=float, default=30e-12)
    ap.add_argument("--t0", type=float, default=2e-9)
    ap.add_argument("--cm", type=float, default=1.2)
    ap.add_argument("--vppd", type=float, default=1.45)
    a = ap.parse_args(argv)
    try:
        write_tx(a.out, bits=a.bits, seed=a.seed, ui=a.ui, edge=a.edge, t0=a.t0, cm=a.cm, vppd=a.vppd)
    except ValueError as e:
        ap.error(str(e))
    return 0


if __name__ == "__main__":
    sys.exit(main())
