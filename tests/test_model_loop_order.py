"""model.loop.Loop's controls in the logic's order of change (rtl/rot_ctrl.sv): at a boundary, the between word
after the A edge (up: the cells moved; down: the selector) and the settled word after the B edge."""
from model import codemap
from model.loop import Loop, word_of

EARLY = (word_of([0, 1] * 8), word_of([0] + [1 - b for b in ([0, 1] * 8)[1:]]))   # 15 early votes: + 1
LATE = (word_of([0, 1] * 8), word_of([0, 1] * 8))                                   # 15 late votes: - 1


def run(code, words, latency=0):
    """Drive Loop by cycle() with the given words; the controls asked before each transfer, as
    model/track.py asks them (call 0 first)."""
    lp = Loop(latency, code=code)
    out = []
    for d, e in words:
        for half in (0, 1):
            out.append(("A" if half == 0 else "B", lp.controls()))
            lp.cycle((d >> (8 * half)) & 0xFF, (e >> (8 * half)) & 0xFF)
    out.append(("A", lp.controls()))
    return lp, out


def test_up_across_a_boundary_cells_first():
    lp, out = run(7, [EARLY, EARLY])
    r0 = [codemap.words_of(*p)[0] for _, p in out]
    assert r0[0] == r0[1] == tuple(codemap.decode(7))         # before the first word's step
    assert r0[2] == codemap.between(8)                        # A: 7 -> 8, W first (the selectors of 7)
    assert r0[3] == tuple(codemap.decode(8))                  # B: the selector of 8 (no cell on it)
    assert r0[4] == tuple(codemap.decode(9))                  # A: 8 -> 9, inside the octant
    assert lp.code == 9 and codemap.unpack(*out[-1][1])[0] == 9


def test_down_across_a_boundary_selector_first_and_over_the_wrap():
    lp, out = run(0, [LATE, LATE])
    r0 = [codemap.words_of(*p)[0] for _, p in out]
    assert r0[2] == codemap.between(0)                        # A: 0 -> 63, the selector first (SO3)
    assert r0[3] == tuple(codemap.decode(63))                 # B: the cell
    assert codemap.unpack_phase(*out[2][1]) == [0, 8, 16, 24]
    assert codemap.unpack(*out[3][1]) == [63, 7, 15, 23]
    assert r0[4] == tuple(codemap.decode(62))                 # A: 63 -> 62, inside the octant


def test_word_alone_gives_settled_controls():
    lp = Loop(0, code=7)
    lp.word(*EARLY)
    assert codemap.unpack(*lp.controls()) == [8, 16, 24, 32]
