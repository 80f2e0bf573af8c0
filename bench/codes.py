"""Rotator codes of giquart: the four rotators' codes from a code file, and the bench's control sources.

The code map itself (code <-> SE/SO/W) is the model's, model/codemap.py, so that the benches, the model and
the logic's bench share one map; this file re-exports decode and rotator_codes from it.
Code c (0..63) of a rotator is 45 degrees x (c div 8) + 5.625 degrees x (c mod 8).
Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at c+24+offset, mod 64.

Command line: python bench/codes.py FILE [--corner C] prints the SPICE control sources of the file's codes.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.codemap import decode, rotator_codes  # noqa: E402,F401


def read_codes(path, corner=None):
    """code and offset from a file of 'name = value' lines ('#' starts a comment).

    'code = N' and 'offset = N' hold for every corner; 'code.CORNER = N' and 'offset.CORNER = N' hold for that
    corner alone and win over them there (a tracking loop finds its own code at each corner).
    """
    found = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.split("#", 1)[0].strip()
            if not line:
                continue
            name, sep, value = (part.strip() for part in line.partition("="))
            base, _, where = name.partition(".")
            if not sep or base not in ("code", "offset") or name in found or (_ and not where.isidentifier()):
                raise ValueError(f"{path}:{number}: expected 'code[.CORNER] = N' or 'offset[.CORNER] = N' once each, got {line!r}")
            found[name] = int(value)
    if not {"code", "offset"} <= set(found):
        raise ValueError(f"{path}: needs both code and offset")
    code = found.get(f"code.{corner}", found["code"])
    offset = found.get(f"offset.{corner}", found["offset"])
    if not 0 <= code < 64:
        raise ValueError(f"{path}: a rotator code is 0..63, not {code}")
    if not -8 <= offset <= 8:
        raise ValueError(f"{path}: a data offset beyond half a UI (8 codes) is not an offset")
    return code, offset


def control_sources(codes, resistance="1k"):
    """SPICE lines that drive the rotators' controls at CMOS levels through a source resistance."""
    lines = []
    for r, code in enumerate(codes):
        se, so, w = decode(code)
        for name, bits in (("SE", se), ("SO", so), ("W", w)):
            for i, bit in enumerate(bits):
                net = f"{name.lower()}{r}{i}"
                level = "{vdd}" if bit else "0"
                lines.append(f"V{net} {net}_s 0 {level}")
                lines.append(f"R{net} {net}_s {net} {resistance}")
    return lines


def control_nets(count=4):
    """The control nets in giquart_afe's port order."""
    return [f"{name}{r}{i}" for r in range(count) for name, n in (("se", 4), ("so", 4), ("w", 8)) for i in range(n)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("codes", help="file with code = N and offset = N")
    parser.add_argument("--corner", help="take this corner's code.CORNER and offset.CORNER where given")
    args = parser.parse_args(argv)
    code, offset = read_codes(args.codes, args.corner)
    codes = rotator_codes(code, offset)
    print(f"* rotator codes ROT0..ROT3 = {' '.join(map(str, codes))} (edge code {code}, data offset {offset}"
          f"{', corner ' + args.corner if args.corner else ''})")
    print("\n".join(control_sources(codes)))


if __name__ == "__main__":
    sys.exit(main())
