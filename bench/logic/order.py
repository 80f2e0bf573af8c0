"""The order of the rotator controls, checked on the record of giquart's logic bench (pure Python).

The rules (rtl/rot_ctrl.sv, model/codemap.py; giquart block list: a selector changes its choice only while its
pair has no cell), each judged on the controls the logic presented after every clk250 edge:
- every rotator's word is a code's own (settled) word or a boundary's between word (the selectors of b - 1 with
  the cells of b), so that SE/SO/W are never out of a valid combination;
- no edge changes both a rotator's selectors and its cells; nothing changes on an edge of the divider in
  reset ("-");
- a selector changes only while its pair has no cell, before and after the edge (the even pair holds the cells
  with Wi = 0, the odd pair those with Wi = 1);
- a B edge (clk125 falls) changes a rotator only from a between word, and leaves every rotator settled;
- a rotator's phase (the code its word gives) moves by at most one code an edge (so by at most 31.25 ps in any
  CLK250 cycle) and one code a word (from one B edge, where every word's step is complete, to the next);
- at an octant boundary b (codes b - 1 | b, b mod 8 = 0; b = 0 is the wrap 63 | 0): a step up moves W first,
  on the A edge (settled b - 1 -> between word of b), and the selector on the B edge after (-> settled b); a
  step down changes the selector first, on the A edge (settled b -> between word of b), and W on the B edge
  after (-> settled b - 1).
This file does not use model/codemap.py's sequence(), only its decode(), so that the logic's sequence and the
model's are each judged against the rules, not against each other. tests/test_logic_order.py tests it.
"""
from model import codemap

ROTATORS = 4
CODES = 64


# _word's answers, kept for tuples of plain ints (a record holds the same few thousand control words at
# every edge; at most _WORDS_MAX kept)
_WORDS = {}
_WORDS_MAX = 1 << 17


def _word(packed, r):
    if type(packed) is tuple and len(packed) == 3 and all(type(v) is int for v in packed):
        key = (packed, r)
        word = _WORDS.get(key)
        if word is None:
            word = _word_of(packed, r)
            if len(_WORDS) < _WORDS_MAX:
                _WORDS[key] = word
        return word
    return _word_of(packed, r)


def _word_of(packed, r):
    se, so, w = packed
    return (tuple((se >> (4 * r + i)) & 1 for i in range(4)), tuple((so >> (4 * r + i)) & 1 for i in range(4)),
            tuple((w >> (8 * r + i)) & 1 for i in range(8)))


def _valid_packed(packed):
    if len(packed) != 3:
        raise ValueError(f"packed controls are (rot_se, rot_so, rot_w), not {packed!r}")
    for v, bits, name in zip(packed, (16, 16, 32), ("rot_se", "rot_so", "rot_w")):
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < (1 << bits):
            raise ValueError(f"{name} is a {bits}-bit unsigned integer, not {v!r}")


def _settled_words():
    return {tuple(tuple(x) for x in codemap.decode(c)): c for c in range(CODES)}


_SETTLED = _settled_words()
_BETWEEN = {}
for _b in range(0, CODES, 8):
    _se, _so, _ = codemap.decode((_b - 1) % CODES)
    _BETWEEN[(tuple(_se), tuple(_so), tuple(codemap.decode(_b)[2]))] = _b


def phase_of(word):
    """(code, settled) of one rotator's word (se, so, w tuples); (None, False) for an invalid word."""
    if word in _SETTLED:
        return _SETTLED[word], True
    if word in _BETWEEN:
        return _BETWEEN[word], False
    return None, False


def edge_faults(kind, before, after):
    """The rule breaks of one edge: kind 'A', 'B' or '-' (the divider in reset), before and after the packed
    controls (rot_se, rot_so, rot_w) presented before and after it. A list of strings, empty when it holds."""
    if kind not in ("A", "B", "-"):
        raise ValueError(f"an edge is 'A', 'B' or '-', not {kind!r}")
    _valid_packed(before)
    _valid_packed(after)
    faults = []
    for r in range(ROTATORS):
        wb, wa = _word(before, r), _word(after, r)
        cb, _ = phase_of(wb)
        ca, _ = phase_of(wa)
        if cb is None or ca is None:
            faults.append(f"rotator {r}: not a valid word ({'before' if cb is None else 'after'} the edge)")
            continue
        se_changed, so_changed, w_changed = wb[0] != wa[0], wb[1] != wa[1], wb[2] != wa[2]
        sel_changed = se_changed or so_changed
        if kind == "-" and (sel_changed or w_changed):
            faults.append(f"rotator {r}: controls changed while the divider was in reset")
        if sel_changed and w_changed:
            faults.append(f"rotator {r}: selectors and cells changed on one edge")
        _, settled_before = phase_of(wb)
        _, settled_after = phase_of(wa)
        if kind == "B" and (sel_changed or w_changed) and settled_before:
            faults.append(f"rotator {r}: changed on a B edge from a settled word")
        if kind == "B" and not settled_after:
            faults.append(f"rotator {r}: not settled after a B edge")
        odd_before, odd_after = sum(wb[2]), sum(wa[2])
        if se_changed and (8 - odd_before or 8 - odd_after):
            faults.append(f"rotator {r}: SE changed with {8 - odd_before} / {8 - odd_after} cells on the even pair")
        if so_changed and (odd_before or odd_after):
            faults.append(f"rotator {r}: SO changed with {odd_before} / {odd_after} cells on the odd pair")
        if (ca - cb) % CODES not in (0, 1, CODES - 1):
            faults.append(f"rotator {r}: its phase moved from code {cb} to {ca} on one edge")
    return faults


def record_faults(calls):
    """Rule breaks over a record: calls is a list of (kind, packed controls after that edge) in edge order.
    Each edge is judged against the controls before it (the first call's only for validity), and each rotator's
    phase over each word (B edge to B edge). Returns a list of (call index, fault)."""
    faults = []
    prev = None
    last_b = None
    for k, (kind, packed) in enumerate(calls):
        if prev is None:
            _valid_packed(packed)
            for r in range(ROTATORS):
                if phase_of(_word(packed, r))[0] is None:
                    faults.append((k, f"rotator {r}: not a valid word"))
        else:
            faults.extend((k, f) for f in edge_faults(kind, prev, packed))
        if kind == "B":
            codes = [phase_of(_word(packed, r))[0] for r in range(ROTATORS)]
            if last_b is not None and None not in codes and None not in last_b:
                for r in range(ROTATORS):
                    if (codes[r] - last_b[r]) % CODES not in (0, 1, CODES - 1):
                        faults.append((k, f"rotator {r}: its phase moved from code {last_b[r]} to {codes[r]} in "
                                          "one word"))
            last_b = codes
        prev = packed
    return faults


def boundary_events(calls):
    """Every octant boundary crossing in a record (calls as record_faults has them): a list of dicts with the
    call index k of the edge that moved the phase, rotator, boundary b (0..56; 0 is the wrap), direction (+1 up,
    -1 down) and ok: whether the crossing followed the order. Up: the edge is an A edge from settled b - 1 to b's
    between word (W first), and the next edge a B edge to settled b (the selector second); at the record's end,
    the first edge alone. Down: the edge is a B edge from b's between word to settled b - 1 (W second), after an
    A edge that made the between word from settled b (the selector first)."""
    events = []
    for k in range(1, len(calls)):
        kind, packed = calls[k]
        prev = calls[k - 1][1]
        for r in range(ROTATORS):
            cb, sb = phase_of(_word(prev, r))
            ca, sa = phase_of(_word(packed, r))
            if cb is None or ca is None or (ca - cb) % CODES not in (1, CODES - 1):
                continue
            up = (ca - cb) % CODES == 1
            b = ca if up else cb
            if b % 8:
                continue
            if up:
                nxt = calls[k + 1] if k + 1 < len(calls) else None
                ok = kind == "A" and sb and not sa and (nxt is None or (
                    nxt[0] == "B" and phase_of(_word(nxt[1], r)) == (b, True)))
            else:
                ok = (kind == "B" and k >= 2 and calls[k - 1][0] == "A" and not sb and sa
                      and phase_of(_word(calls[k - 2][1], r)) == (b, True))
            events.append(dict(k=k, rotator=r, boundary=b, direction=1 if up else -1, ok=bool(ok)))
    return events


def coverage(events):
    """The (rotator, boundary, direction) crossings that a record's events lack: of the 4 x 8 x 2 there are."""
    seen = {(e["rotator"], e["boundary"], e["direction"]) for e in events}
    return [(r, b, d) for r in range(ROTATORS) for b in range(0, CODES, 8) for d in (1, -1) if (r, b, d) not in seen]


LOAD_HOLD_WORDS = 1     # a load's own edge holds the code; its ramp starts on the next (rtl/code_counter.sv)


def ramp_path(before, target, words, hold=LOAD_HOLD_WORDS):
    """(codes, n): the codes after each of `words` words from a load's edge, for a load that holds the code for
    `hold` words and then ramps one code a word from code `before` to `target` (mod 64, the shorter way round,
    a gap of 32 up: rtl/code_counter.sv), then holds it; n is the words until the code has arrived (the hold
    and the ramp), the words that the load keeps busy."""
    for name, v in (("before", before), ("target", target)):
        if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v < CODES:
            raise ValueError(f"{name} is a code 0..63, not {v!r}")
    gap = (target - before) % CODES
    step = 1 if 0 < gap <= CODES // 2 else -1
    n = gap if step > 0 else (CODES - gap) % CODES
    return [(before + step * min(max(j + 1 - hold, 0), n)) % CODES for j in range(words)], n + hold


def moves_ok(path):
    """Whether every rotator's code moves by at most one code (mod 64) from each entry of path (a list of the
    four rotators' codes, one a word) to the next."""
    return all((b[r] - a[r]) % CODES in (0, 1, CODES - 1) for a, b in zip(path, path[1:]) for r in range(ROTATORS))


def order_check(res, calls, name="controls_in_order"):
    """Record the check `name` on res (harness.Results) for a bench record (harness.Call objects, with kind and
    controls): every edge holds the rules (record_faults) and every boundary crossing the order
    (boundary_events). Its figures: edges, faults and the first three, crossings up / down / over the wrap,
    and those out of order. A record of no edges fails."""
    record = [(c.kind, tuple(c.controls)) for c in calls]
    faults = record_faults(record) if record else [(0, "no edges recorded")]
    events = boundary_events(record) if record else []
    bad = [e for e in events if not e["ok"]]
    return res.check(name, not faults and not bad and len(record) > 1, edges=len(record), faults=len(faults),
                     first_faults=faults[:3], crossings_up=sum(1 for e in events if e["direction"] > 0),
                     crossings_down=sum(1 for e in events if e["direction"] < 0),
                     crossings_wrap=sum(1 for e in events if e["boundary"] == 0),
                     out_of_order=len(bad), first_out_of_order=bad[:3])
