"""The rotator code map of giquart: code <-> controls, and the four rotators' codes.

giquart block list, "Transistor blocks" and the rotator code map: code c (0..63) of a rotator is
45 degrees x (c div 8) + 5.625 degrees x (c mod 8) of the 500 MHz clock, 31.25 ps a code. Octant k = c div 8:
k even blends even phase k with odd phase k+1, with c mod 8 cells on the odd pair; k odd blends odd phase k
with even phase k+1, with 8 - (c mod 8) cells on the odd pair. The even selector's inputs are phases
0, 2, 4, 6 on S0..S3, the odd selector's 1, 3, 5, 7. Cells are taken in order from W0.
Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at c+24+offset, mod 64.

The logic's packed controls (giquart_logic ports): rot_se[15:0] bit 4r+i is SE i of rotator r, rot_so[15:0]
likewise, rot_w[31:0] bit 8r+i is W i of rotator r.
"""
import numbers

CODES = 64                 # codes a 500 MHz period
PERIOD_S = 2e-9            # the 500 MHz clock period
CODE_S = PERIOD_S / CODES  # 31.25 ps a code
ROTATORS = 4


def _code(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < CODES:
        raise ValueError(f"a rotator code is an integer 0..63, not {code!r}")
    return int(code)


def decode(code):
    """(se, so, w) for one rotator code: one-hot lists of 4 and 4, and a thermometer list of 8 (0/1).

    k = c div 8, m = c mod 8. k even: even select k/2, odd select k/2, W0..W(m-1) = 1.
    k odd: odd select (k-1)/2, even select ((k+1)/2) mod 4, W0..W(7-m) = 1.
    """
    k, m = divmod(_code(code), 8)
    if k % 2 == 0:
        even, odd, on_odd = k // 2, k // 2, m
    else:
        odd, even, on_odd = (k - 1) // 2, ((k + 1) // 2) % 4, 8 - m
    se = [int(i == even) for i in range(4)]
    so = [int(i == odd) for i in range(4)]
    w = [int(i < on_odd) for i in range(8)]
    return se, so, w


_INVERSE = {}
for _c in range(CODES):
    _key = tuple(tuple(x) for x in decode(_c))
    if _key in _INVERSE:
        raise AssertionError(f"the code map gives codes {_INVERSE[_key]} and {_c} the same controls")
    _INVERSE[_key] = _c


def encode(se, so, w):
    """The code whose controls are exactly (se, so, w); any other control word raises ValueError.

    The inverse of decode: a control word that decode gives for no code (two selects, none, a thermometer
    with a hole, a selector choice that decode would not make) is invalid.
    """
    try:
        key = (tuple(int(x) for x in se), tuple(int(x) for x in so), tuple(int(x) for x in w))
    except (TypeError, ValueError):
        raise ValueError(f"rotator controls are lists of 0/1, not {se!r} {so!r} {w!r}") from None
    if key not in _INVERSE:
        raise ValueError(f"no rotator code has the controls SE={key[0]} SO={key[1]} W={key[2]}")
    return _INVERSE[key]


def rotator_codes(code, offset):
    """The codes of ROT0..ROT3 for an edge code and a data offset: c, c+8+offset, c+16, c+24+offset mod 64."""
    code = _code(code)
    if isinstance(offset, bool) or not isinstance(offset, numbers.Integral):
        raise ValueError(f"a data offset is an integer number of codes, not {offset!r}")
    return [(code + shift) % CODES for shift in (0, 8 + offset, 16, 24 + offset)]


def _field(value, width, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value < (1 << width):
        raise ValueError(f"{name} is a {width}-bit unsigned integer, not {value!r}")
    return int(value)


def pack(codes):
    """(rot_se, rot_so, rot_w) integers for the codes of ROT0..ROT3 (bit 4r+i / 8r+i as the logic's ports)."""
    if len(codes) != ROTATORS:
        raise ValueError(f"four rotator codes, not {len(codes)}")
    rot_se = rot_so = rot_w = 0
    for r, code in enumerate(codes):
        se, so, w = decode(code)
        for i in range(4):
            rot_se |= se[i] << (4 * r + i)
            rot_so |= so[i] << (4 * r + i)
        for i in range(8):
            rot_w |= w[i] << (8 * r + i)
    return rot_se, rot_so, rot_w


def unpack(rot_se, rot_so, rot_w):
    """The codes of ROT0..ROT3 from the logic's packed controls; an invalid control word raises ValueError."""
    rot_se = _field(rot_se, 16, "rot_se")
    rot_so = _field(rot_so, 16, "rot_so")
    rot_w = _field(rot_w, 32, "rot_w")
    codes = []
    for r in range(ROTATORS):
        se = [(rot_se >> (4 * r + i)) & 1 for i in range(4)]
        so = [(rot_so >> (4 * r + i)) & 1 for i in range(4)]
        w = [(rot_w >> (8 * r + i)) & 1 for i in range(8)]
        try:
            codes.append(encode(se, so, w))
        except ValueError as e:
            raise ValueError(f"rotator {r}: {e}") from None
    return codes
