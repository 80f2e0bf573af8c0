"""The edge code that puts the edge samplers on the eye's crossings, from a lane run's raw file.

The bench's transmitter and phases share one frequency, so the lane's codes can be fixed: the crossings of
the sampler inputs (sp - sn) fold to a boundary phase modulo the UI, and the edge sampler E0's clock
(xafe.cke0, rising through vdd/2) folds to its own phase. The code moves the clock by 31.25 ps a step, so

    new code = (code - round(((clock phase - boundary phase) wrapped to +-UI/2) / 31.25 ps)) mod 64

with the data rotators at the new code + 8 + offset, half a UI later. It prints the figures and the code;
it uses the run's own code file to know the code the run had.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from codes import read_codes  # noqa: E402
from measure import digital, eye, rawfile  # noqa: E402

STEP = 31.25e-12


def code_shift(clock_edges, crossings, ui, step=STEP):
    """Codes to move the edge clock by, and the mean clock-to-boundary error (s) it corrects."""
    if len(clock_edges) < 2 or len(crossings) < 2:
        raise ValueError("too few clock edges or crossings to place the clock")
    edge_phase = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(clock_edges) / ui))) / (2 * np.pi) * ui
    error = (edge_phase - eye.boundary(crossings, ui) + ui / 2) % ui - ui / 2
    return -int(round(error / step)), float(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("raw")
    parser.add_argument("codes", help="the code file the run used")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--window", type=float, nargs=2, required=True)
    parser.add_argument("--ui", type=float, default=500e-12)
    parser.add_argument("--corner", help="the run's corner, for a code.CORNER line in the code file")
    args = parser.parse_args(argv)
    code, offset = read_codes(args.codes, args.corner)
    names = ["v(xafe.sp)", "v(xafe.sn)", "v(xafe.cke0)"]
    t, vec = rawfile.read_raw(args.raw, names)
    crossings = eye.zero_crossings(t, vec[names[0]] - vec[names[1]], window=args.window)
    edges = [e for e in digital.rising_edges(t, vec[names[2]], args.vdd) if args.window[0] <= e <= args.window[1]]
    shift, error = code_shift(edges, crossings, args.ui)
    print(f"clock_to_boundary_ps = {error * 1e12:.1f}")
    print(f"code_shift = {shift}")
    print(f"code = {(code + shift) % 64}")
    print(f"offset = {offset}")


if __name__ == "__main__":
    sys.exit(main())
