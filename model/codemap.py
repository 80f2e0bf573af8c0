"""The rotator code map of giquart: code <-> controls, and the four rotators' codes.

giquart block list, "Transistor blocks" and the rotator code map: code c (0..63) of a rotator is
45 degrees x (c div 8) + 5.625 degrees x (c mod 8) of the 500 MHz clock, 31.25 ps a code. Octant k = c div 8:
k even blends even phase k with odd phase k+1, with c mod 8 cells on the odd pair; k odd blends odd phase k
with even phase k+1, with 8 - (c mod 8) cells on the odd pair. The even selector's inputs are phases
0, 2, 4, 6 on S0..S3, the odd selector's 1, 3, 5, 7. Cells are taken in order from W0.
Rotators: ROT0 edge at c, ROT1 data at c+8+offset, ROT2 edge at c+16, ROT3 data at c+24+offset, mod 64.

The logic's packed controls (giquart_logic ports): rot_se[15:0] bit 4r+i is SE i of rotator r, rot_so[15:0]
likewise, rot_w[31:0] bit 8r+i is W i of rotator r.

The order of change (rtl/rot_ctrl.sv; a selector changes its choice only while its pair has no cell): a
rotator's code moves by at most one code a word (a loop step, or one step of a load's ramp), and no edge
changes both its selectors and its cells. Inside an octant a step is W alone, on clk125's rising edge ("A",
where the code register steps). At an octant boundary b (b mod 8 = 0, codes b - 1 | b), where the selector
that changes has no cell at code b, a step takes the A edge and the falling edge after it ("B", 4 ns later):
    up   (b - 1 -> b): A edge W (the last cell leaves the old choice), B edge the selector;
    down (b -> b - 1): A edge the selector, B edge W (a cell onto the new choice).
Between the two the rotator holds the selectors of b - 1 with the cells of b: the boundary's between word
(between()), whose phase is code b's by the map, since the selector that differs has no cell (the drawn
rotator's feedthrough moves it by about a third of a code, which this map leaves out). After every B edge
the controls are the code's own (settled) word. sequence() gives a step's two words, phase_code() /
unpack_phase() read a between word as its code; encode() / unpack() accept settled words only.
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


def is_boundary(code):
    """Whether code b is an octant boundary's upper code (b mod 8 = 0: a selector changes between b - 1 and b)."""
    return _code(code) % 8 == 0


def between(code):
    """(se, so, w) of boundary b's between word: the selectors of code b - 1 (mod 64) with the cells of b.

    The phase is code b's: the selector in which the two codes differ has no cell at b. ValueError for a code
    that is no boundary (b mod 8 != 0)."""
    b = _code(code)
    if b % 8:
        raise ValueError(f"code {b} is no octant boundary (a multiple of 8)")
    se, so, _ = decode((b - 1) % CODES)
    return se, so, decode(b)[2]


_BETWEEN = {}
for _b in range(0, CODES, 8):
    _key = tuple(tuple(x) for x in between(_b))
    if _key in _INVERSE or _key in _BETWEEN:
        raise AssertionError(f"boundary {_b}'s between word is also another word's")
    _BETWEEN[_key] = _b


def _key_of(se, so, w):
    try:
        key = (tuple(int(x) for x in se), tuple(int(x) for x in so), tuple(int(x) for x in w))
    except (TypeError, ValueError):
        raise ValueError(f"rotator controls are lists of 0/1, not {se!r} {so!r} {w!r}") from None
    return key


def phase_code(se, so, w):
    """The code whose phase the controls give: a settled word's code (as encode), or boundary b for b's between
    word. Any other control word raises ValueError."""
    key = _key_of(se, so, w)
    if key in _INVERSE:
        return _INVERSE[key]
    if key in _BETWEEN:
        return _BETWEEN[key]
    raise ValueError(f"no rotator code has the controls SE={key[0]} SO={key[1]} W={key[2]}, nor a boundary's "
                     "between word")


def is_settled(se, so, w):
    """Whether the controls are a code's own word (not a between word); ValueError for a word of neither kind."""
    phase_code(se, so, w)
    return _key_of(se, so, w) in _INVERSE


def step_of(before, after):
    """The step (-1, 0, +1) from code `before` to code `after`, mod 64; ValueError for a move of more."""
    d = (_code(after) - _code(before)) % CODES
    if d not in (0, 1, CODES - 1):
        raise ValueError(f"code {before} to {after} is a move of more than one code")
    return 1 if d == 1 else (-1 if d == CODES - 1 else 0)


def sequence(code, new_code):
    """One rotator's words for a word's step from `code` to `new_code` (at most one code): (after the A edge,
    after the B edge), each (se, so, w). The B edge's is new_code's own; the A edge's is new_code's too except at
    a boundary, where it is the boundary's between word (up: the cells moved first; down: the selector)."""
    s = step_of(code, new_code)
    if s > 0 and is_boundary(new_code):
        first = between(new_code)
    elif s < 0 and is_boundary(code):
        first = between(code)
    else:
        first = decode(new_code)
    return tuple(first), tuple(decode(new_code))


def pack_words(words):
    """(rot_se, rot_so, rot_w) integers for the (se, so, w) words of ROT0..ROT3."""
    if len(words) != ROTATORS:
        raise ValueError(f"four rotators' controls, not {len(words)}")
    rot_se = rot_so = rot_w = 0
    for r, (se, so, w) in enumerate(words):
        phase_code(se, so, w)
        for i in range(4):
            rot_se |= int(se[i]) << (4 * r + i)
            rot_so |= int(so[i]) << (4 * r + i)
        for i in range(8):
            rot_w |= int(w[i]) << (8 * r + i)
    return rot_se, rot_so, rot_w


def _fields(se, so, w):
    """One rotator's (se, so, w) lists as the integers of its fields in the packed controls (bit i = element i)."""
    return (sum(int(b) << i for i, b in enumerate(se)), sum(int(b) << i for i, b in enumerate(so)),
            sum(int(b) << i for i, b in enumerate(w)))


# sequence()'s two words for every step of at most one code, as packed fields: {(code, new_code): (after A,
# after B)}, each (se, so, w) integers. A table of the code map, made at import from sequence() itself, so that
# pack_sequenced (the lane model's controls at every clk250 edge) does no list work.
_SEQ_FIELDS = {}
for _c in range(CODES):
    for _n in ((_c - 1) % CODES, _c, (_c + 1) % CODES):
        _SEQ_FIELDS[(_c, _n)] = tuple(_fields(*word) for word in sequence(_c, _n))


def pack_sequenced(codes, new_codes, edge):
    """The packed controls of ROT0..ROT3 after the A edge (edge "A") or the B edge ("B") of a word whose step
    takes the rotators from `codes` to `new_codes` (each at most one code), by sequence() (its words from the
    table _SEQ_FIELDS for plain int codes; anything else goes through sequence() and pack_words, which check
    it)."""
    if edge not in ("A", "B"):
        raise ValueError(f"edge is 'A' or 'B', not {edge!r}")
    if len(codes) != ROTATORS or len(new_codes) != ROTATORS:
        raise ValueError("four rotator codes before and after")
    k = 0 if edge == "A" else 1
    rot_se = rot_so = rot_w = 0
    for r, (c, n) in enumerate(zip(codes, new_codes)):
        f = _SEQ_FIELDS.get((c, n)) if type(c) is int and type(n) is int else None
        if f is None:
            return pack_words([sequence(c, n)[k] for c, n in zip(codes, new_codes)])
        se, so, w = f[k]
        rot_se |= se << (4 * r)
        rot_so |= so << (4 * r)
        rot_w |= w << (8 * r)
    return rot_se, rot_so, rot_w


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


def words_of(rot_se, rot_so, rot_w):
    """The (se, so, w) lists of ROT0..ROT3 from the logic's packed controls (no check of the words)."""
    rot_se = _field(rot_se, 16, "rot_se")
    rot_so = _field(rot_so, 16, "rot_so")
    rot_w = _field(rot_w, 32, "rot_w")
    return [([(rot_se >> (4 * r + i)) & 1 for i in range(4)], [(rot_so >> (4 * r + i)) & 1 for i in range(4)],
             [(rot_w >> (8 * r + i)) & 1 for i in range(8)]) for r in range(ROTATORS)]


def _unpack(rot_se, rot_so, rot_w, read):
    codes = []
    for r, (se, so, w) in enumerate(words_of(rot_se, rot_so, rot_w)):
        try:
            codes.append(read(se, so, w))
        except ValueError as e:
            raise ValueError(f"rotator {r}: {e}") from None
    return codes


def unpack(rot_se, rot_so, rot_w):
    """The codes of ROT0..ROT3 from the logic's packed controls, settled words only (a between word, or an
    invalid one, raises ValueError): the controls of a code held."""
    return _unpack(rot_se, rot_so, rot_w, encode)


# unpack_phase's answers for plain int controls, kept (at most _PHASE_MEMO_MAX of them) because a bench reads
# the same few thousand control words at every clk250 edge; a word that raises is not kept.
_PHASE_MEMO = {}
_PHASE_MEMO_MAX = 1 << 16


def unpack_phase(rot_se, rot_so, rot_w):
    """The codes whose phases ROT0..ROT3 give for the logic's packed controls: settled words and boundaries'
    between words (phase_code); any other word raises ValueError. The lane model reads the controls so."""
    if type(rot_se) is not int or type(rot_so) is not int or type(rot_w) is not int:
        return _unpack(rot_se, rot_so, rot_w, phase_code)
    key = (rot_se, rot_so, rot_w)
    codes = _PHASE_MEMO.get(key)
    if codes is None:
        codes = tuple(_unpack(rot_se, rot_so, rot_w, phase_code))
        if len(_PHASE_MEMO) < _PHASE_MEMO_MAX:
            _PHASE_MEMO[key] = codes
    return list(codes)
