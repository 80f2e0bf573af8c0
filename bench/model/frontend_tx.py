"""Write the model front-end deck's transmitter: a step, then PRBS7, with a DC sweep input (bench part).

`.subckt tx_frontend TXP TXN VSW`: each side an ideal PWL source referred to node 0 behind 50 ohm, as
bench/tx.py's transmitter (its pwl_points: 30 ps linear edges from each bit boundary, open-circuit sides at
1.2 V +- 0.725 V, 1.45 Vppd into a matched load), with the first bit's level as each source's DC value (for the DC sweep and the
noise analysis) and a DC source in series on each side set by the voltage
of VSW (+VSW/2 on TXP, -VSW/2 on TXN), 0 in the transient; the model deck sweeps it for rx_inbuf's static
transfer curve and sets it for the noise analysis's balanced point.

The bits, from t0 = 2 ns, 500 ps each: HOLD zeros (bit 0 is held from 0 to t0 as well), STEP ones (the step
response: the transmitter goes from -1 to +1 once at the start of bit HOLD), then PRBS7 from seed 0x7F
(PRBS bits, the pattern against which the front-end model is compared).

Command line: python bench/model/frontend_tx.py OUT.sp [--vppd V]  (prints the timing and the swing as
'name = number' lines). --vppd (Vppd into a matched load, 0.01 to 2) is for the sensitivity runs of
bench/interfaces/clk_table.py; the model bench runs the default, VPPD (1.45).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure.prbs import prbs7  # noqa: E402
from tx import RS, pwl_points  # noqa: E402

UI = 500e-12
T0 = 2e-9
EDGE = 30e-12
CM = 1.2
VPPD = 1.45
HOLD = 8
STEP = 50
PRBS = 50


def bits():
    return [0] * HOLD + [1] * STEP + prbs7(PRBS, 0x7F)


def text(vppd=VPPD):
    if not 0.01 <= vppd <= 2.0:
        raise ValueError(f"the swing is 0.01 to 2 Vppd, not {vppd}")
    b = bits()
    half = vppd / 2
    p = pwl_points(b, UI, EDGE, T0, CM + half, CM - half)
    n = pwl_points(b, UI, EDGE, T0, CM - half, CM + half)
    body = lambda pts: "\n".join(f"+ {t:.9e} {v:.6f}" for t, v in pts)
    return (
        f"* tx_frontend: written by bench/model/frontend_tx.py (generated; a bench part, not IP), {vppd:g} Vppd\n"
        f"* bits from t0 = {T0:g} s, {UI:g} s each: {HOLD} zeros, {STEP} ones (the step at "
        f"{T0 + HOLD * UI:.4g} s), PRBS7 from seed 0x7F ({PRBS} bits from {T0 + (HOLD + STEP) * UI:.4g} s)\n"
        ".subckt tx_frontend TXP TXN VSW\n"
        f"Vtxp sp 0 DC {p[0][1]:.6f} PWL(\n" + body(p) + " )\n"
        f"Vtxn sn 0 DC {n[0][1]:.6f} PWL(\n" + body(n) + " )\n"
        "Edcp sp2 sp VSW 0 0.5\n"
        "Edcn sn2 sn VSW 0 -0.5\n"
        f"Rtxp sp2 TXP {RS:g}\n"
        f"Rtxn sn2 TXN {RS:g}\n"
        ".ends tx_frontend\n"
    )


def main(argv):
    vppd = VPPD
    if len(argv) == 3 and argv[1] == "--vppd":
        try:
            vppd = float(argv[2])
            body = text(vppd)
        except ValueError as e:
            print(f"frontend_tx: --vppd: {e}", file=sys.stderr)
            return 2
        argv = argv[:1]
    elif len(argv) == 1:
        body = text()
    else:
        print("usage: python bench/model/frontend_tx.py OUT.sp [--vppd V]", file=sys.stderr)
        return 2
    with open(argv[0], "w") as f:
        f.write(body)
    print(f"vppd = {vppd}\nui = {UI}\nt0 = {T0}\nhold_bits = {HOLD}\nstep_bits = {STEP}\nprbs_bits = {PRBS}\n"
          f"t_step = {T0 + HOLD * UI}\nt_prbs = {T0 + (HOLD + STEP) * UI}\nt_end = {T0 + len(bits()) * UI}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
