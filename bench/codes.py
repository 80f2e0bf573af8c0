"""Rotator codes of giquart: the code map, the four rotators' codes and the bench's control sources.

Code c (0..63) of a rotator is 45 degrees x (c div 8) + 5.625 degrees x (c mod 8). Octant k = c div 8:
k even blends even phase k with odd phase k+1, with c mod 8 cells on the odd pair; k odd blends odd phase k
with even phase k+1, with 8 - (c mod 8) cells on the odd pair. The even selector's inputs are phases
0, 2, 4, 6 on S0..S3, the odd selector's 1, 3, 5, 7. Cells are taken in order from W0.
Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at c+24+offset, mod 64.
"""
import argparse
import sys


def decode(code):
    """(se, so, w) for one rotator code: one-hot lists of 4, 4 and a thermometer list of 8 (0/1)."""
    if not 0 <= code < 64 or int(code) != code:
        raise ValueError(f"a rotator code is 0..63, not {code}")
    k, m = divmod(code, 8)
    if k % 2 == 0:
        even, odd, on_odd = k // 2, k // 2, m
    else:
        odd, even, on_odd = (k - 1) // 2, ((k + 1) // 2) % 4, 8 - m
    se = [int(i == even) for i in range(4)]
    so = [int(i == odd) for i in range(4)]
    w = [int(i < on_odd) for i in range(8)]
    return se, so, w


def rotator_codes(code, offset):
    """The codes of ROT0..ROT3 for an edge code and a data offset."""
    return [(code + shift) % 64 for shift in (0, 8 + offset, 16, 24 + offset)]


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
