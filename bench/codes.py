"""Rotator codes of giquart: the four rotators' codes from a code file, and the bench's control sources.

The code map itself (code <-> SE/SO/W) is the model's, model/codemap.py, so that the benches, the model and
the logic's bench share one map; this file re-exports decode and rotator_codes from it.
Code c (0..63) of a rotator is 45 degrees x (c div 8) + 5.625 degrees x (c mod 8).
Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at c+24+offset, mod 64, in
the quarter rate; in a lower data-rate mode (--mode hr or fr, model/modes.py) the offset moves ROT3 alone (HR)
or no rotator (FR), so the rotators' codes are model.modes.rotator_codes(code, offset, mode).

The lane drives the rotators from the logic's own decode: `--lock LOCK.json` (bench/logic/lock_codes.py's
lock_codes.json, format "giquart-lock-codes 1") takes the packed controls rot_se/rot_so/rot_w that the RTL
drove at the code it held, and writes the sources bit for bit from them (read_lock). The map here is used only
to check them: the controls must decode (model/codemap.py) to the four rotators' codes of the file's code and
offset, and agree with the file's per-rotator lists, or the file is refused.

Command lines (each prints the SPICE control sources, a comment line first):
    python bench/codes.py --lock LOCK.json [--corner C] [--mode M]   the logic's controls (C must be the
                                                                     file's corner, M its mode)
    python bench/codes.py FILE [--corner C] [--mode M]               the codes of a code file (hand runs)
--mode is the data-rate mode, qr (the default), hr or fr. A lock file that names no mode is the quarter rate's.
"""
import argparse
import json
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import modes  # noqa: E402
from model.codemap import decode, rotator_codes, unpack  # noqa: E402,F401

LOCK_FORMAT = "giquart-lock-codes 1"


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


def mode_codes(code, offset, mode="qr"):
    """The codes of ROT0..ROT3 for an edge code and a data offset in a data-rate mode (model.modes)."""
    return modes.rotator_codes(code, offset, mode)


def read_lock(path, corner=None, mode="qr"):
    """The logic's result from a lock_codes.json: dict(code, offset, corner, mode, rotator_codes, controls) with
    controls = [(se, so, w)] of ROT0..ROT3 unpacked from the RTL's packed port values rot_se/rot_so/rot_w.

    Raises ValueError when the file is missing, not the format, of another corner or mode (a file without a
    "mode" is the quarter rate's), or when its controls are not those of its codes (they must decode to the
    mode's rotator codes of its code and offset, mode_codes, and agree with its per-rotator lists).
    """
    modes.check(mode)
    try:
        with open(path) as handle:
            doc = json.load(handle)
    except OSError as e:
        raise ValueError(f"{path}: {e.strerror or e}") from None
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not JSON ({e})") from None
    if not isinstance(doc, dict) or doc.get("format") != LOCK_FORMAT:
        raise ValueError(f"{path}: not a lock file of format {LOCK_FORMAT!r}")
    missing = [k for k in ("corner", "code", "offset", "rot_se", "rot_so", "rot_w", "controls") if k not in doc]
    if missing:
        raise ValueError(f"{path}: lacks {', '.join(missing)}")
    if corner is not None and doc["corner"] != corner:
        raise ValueError(f"{path}: the logic ran on corner {doc['corner']!r}, the lane is at {corner!r}")
    held = doc.get("mode", "qr")
    if held != mode:
        raise ValueError(f"{path}: the logic locked in mode {held!r}, the lane runs in {mode!r}")
    code, offset = doc["code"], doc["offset"]
    for name, value, lo, hi in (("code", code, 0, 63), ("offset", offset, -8, 8)):
        if isinstance(value, bool) or not isinstance(value, int) or not lo <= value <= hi:
            raise ValueError(f"{path}: {name} is an integer {lo}..{hi}, not {value!r}")
    expect = mode_codes(code, offset, mode)
    try:
        decoded = unpack(doc["rot_se"], doc["rot_so"], doc["rot_w"])
    except ValueError as e:
        raise ValueError(f"{path}: the logic's controls: {e}") from None
    if decoded != expect:
        raise ValueError(f"{path}: the logic's controls are those of codes {decoded}, not {expect} "
                         f"(code {code}, offset {offset})")
    controls = []
    for r in range(4):
        se = [(doc["rot_se"] >> (4 * r + i)) & 1 for i in range(4)]
        so = [(doc["rot_so"] >> (4 * r + i)) & 1 for i in range(4)]
        w = [(doc["rot_w"] >> (8 * r + i)) & 1 for i in range(8)]
        controls.append((se, so, w))
    listed = doc["controls"]
    if not isinstance(listed, list) or len(listed) != 4 or any(
            not isinstance(item, dict) or [item.get("se"), item.get("so"), item.get("w")] != list(ctl)
            for item, ctl in zip(listed, controls)):
        raise ValueError(f"{path}: the per-rotator controls do not match rot_se/rot_so/rot_w")
    return dict(code=code, offset=offset, corner=doc["corner"], mode=mode, rotator_codes=expect,
                controls=controls)


def bit_sources(controls, resistance="1k"):
    """SPICE lines that drive the rotators' controls [(se, so, w)] at CMOS levels through a source resistance."""
    lines = []
    for r, (se, so, w) in enumerate(controls):
        for name, bits in (("SE", se), ("SO", so), ("W", w)):
            for i, bit in enumerate(bits):
                net = f"{name.lower()}{r}{i}"
                level = "{vdd}" if bit else "0"
                lines.append(f"V{net} {net}_s 0 {level}")
                lines.append(f"R{net} {net}_s {net} {resistance}")
    return lines


def control_sources(codes, resistance="1k"):
    """SPICE lines that drive the rotators' controls at the codes of ROT0..ROT3 (decoded by the map)."""
    return bit_sources([decode(code) for code in codes], resistance)


def control_nets(count=4):
    """The control nets in giquart_afe's port order."""
    return [f"{name}{r}{i}" for r in range(count) for name, n in (("se", 4), ("so", 4), ("w", 8)) for i in range(n)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("codes", nargs="?", help="file with code = N and offset = N (hand runs and tests)")
    parser.add_argument("--lock", help="the logic's lock_codes.json: drive its own controls")
    parser.add_argument("--corner", help="the lane's corner: a code file's code.CORNER and offset.CORNER win; "
                                         "a lock file must be of this corner")
    parser.add_argument("--mode", default="qr", choices=modes.MODES,
                        help="the data-rate mode (model/modes.py): which rotators take the offset (default qr)")
    args = parser.parse_args(argv)
    where = "" if args.mode == "qr" else f", mode {args.mode}"   # the quarter rate's line as it always was
    if (args.codes is None) == (args.lock is None):
        parser.error("give either a code file or --lock, not both or neither")
    try:
        if args.lock:
            lock = read_lock(args.lock, args.corner, args.mode)
            print(f"* rotator controls from the logic ({args.lock}): codes ROT0..ROT3 = "
                  f"{' '.join(map(str, lock['rotator_codes']))} (edge code {lock['code']}, data offset "
                  f"{lock['offset']}, corner {lock['corner']}{where})")
            print("\n".join(bit_sources(lock["controls"])))
        else:
            code, offset = read_codes(args.codes, args.corner)
            codes = mode_codes(code, offset, args.mode)
            print(f"* rotator codes ROT0..ROT3 = {' '.join(map(str, codes))} (edge code {code}, data offset "
                  f"{offset}{', corner ' + args.corner if args.corner else ''}{where})")
            print("\n".join(control_sources(codes)))
    except (OSError, ValueError) as e:
        print(f"codes: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
