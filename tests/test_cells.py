"""Every listed cell holds only kit devices with junction areas, and no ideal element.

Reads signoff/giquart.toml's [library] cells and their schematics, the leaves of the drawn rotator (its
schematic's subcircuits) and the hierarchy levels. A leaf may hold kit transistors (with ad, as, pd, ps), kit
resistors and capacitors, and plain capacitors named Cw... (estimated wire loads, each with a length in a
comment). A level may hold instances of leaves and levels, and Cw... capacitors. The drawn rotator and its
leaves hold no Cw... at all: its wires come from its extraction, and its LVS admits no ideal element.
Anything else (a source, a B or XSPICE element, a plain resistor, an inductor, a switch, a controlled
source) fails.
"""
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = re.compile(r"sky130_fd_pr__(nfet_01v8|nfet_01v8_lvt|pfet_01v8|pfet_01v8_lvt|pfet_01v8_hvt|"
                 r"res_generic_po|res_high_po|res_xhigh_po|res_high_po_(0p35|0p69|1p41|2p85|5p73)|cap_mim_m3_1|cap_mim_m3_2)$")
FET = re.compile(r"sky130_fd_pr__[np]fet_")
LEVELS = ["rotator", "giquart_afe"]
# The drawn rotator: a listed cell whose schematic is a level; its leaves are not listed apart.
DRAWN = {"rotator": ["cml_sel4", "cml_pi8", "cml2cmos"]}
# Drawn leaves: listed cells with a layout of their own, whose schematic is their own file.
DRAWN_LEAVES = ["sa_sampler"]


def cards(text):
    """Logical lines, continuations joined, comments dropped, with the line number of each."""
    out = []
    for number, line in enumerate(text.split("\n"), 1):
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((number, line.strip()))
    return out


def subckts(text):
    """name -> list of (line number, card) inside each .subckt."""
    found, current = {}, None
    for number, card in cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            current = card.split()[1]
            found[current] = []
        elif word == ".ends":
            current = None
        elif current is not None:
            found[current].append((number, card))
        elif not word.startswith("."):
            raise AssertionError(f"line {number}: an element outside any .subckt: {card}")
    return found


def element_problems(name, body, allowed_instances, leaf):
    problems = []
    for number, card in body:
        words = card.split()
        kind = words[0][0].lower()
        if kind == "x":
            master = next((w for w in reversed(words[1:]) if "=" not in w), "")
            if leaf:
                if not KIT.match(master):
                    problems.append(f"{name} line {number}: {master} is not a kit device")
                elif FET.match(master):
                    params = {w.split("=")[0].lower() for w in words if "=" in w}
                    missing = {"ad", "as", "pd", "ps"} - params
                    if missing:
                        problems.append(f"{name} line {number}: transistor without {sorted(missing)}")
            elif master not in allowed_instances:
                problems.append(f"{name} line {number}: {master} is neither a listed cell nor a level")
        elif kind == "c" and words[0].lower().startswith("cw"):
            continue
        elif kind.isalpha():
            problems.append(f"{name} line {number}: element {words[0]} is not allowed here")
    return problems


def listed_cells():
    config = tomllib.loads((ROOT / "signoff/giquart.toml").read_text())
    library = config["library"]
    return library["cells"], library["schematic"]


def leaves():
    cells, pattern = listed_cells()
    out = [c for c in cells if c not in DRAWN]
    for level in DRAWN:
        assert level in cells, f"{level}: the drawn block is not a listed cell"
        out += DRAWN[level]
    return out


@pytest.mark.parametrize("cell", leaves())
def test_leaf_holds_only_kit_devices(cell):
    pattern = listed_cells()[1]
    text = (ROOT / pattern.format(cell=cell)).read_text()
    found = subckts(text)
    assert list(found) == [cell], f"{cell}: the file must hold exactly its own .subckt, has {list(found)}"
    assert found[cell], f"{cell}: the subcircuit is empty"
    assert not element_problems(cell, found[cell], set(), leaf=True)
    fets = [c for _, c in found[cell] if FET.search(c)]
    resistors_and_caps = [c for _, c in found[cell] if re.search(r"sky130_fd_pr__(res|cap)_", c)]
    assert fets or resistors_and_caps, f"{cell}: no kit device at all"


@pytest.mark.parametrize("level", LEVELS)
def test_level_holds_only_cells_levels_and_wire_loads(level):
    cells = set(leaves()) | set(LEVELS)
    found = subckts((ROOT / f"rx/{level}.sp").read_text())
    assert level in found
    assert not element_problems(level, found[level], cells, leaf=False)


@pytest.mark.parametrize("level", sorted(DRAWN))
def test_drawn_block_holds_no_estimated_wire_load(level):
    for name in [level] + DRAWN[level]:
        found = subckts((ROOT / f"rx/{name}.sp").read_text())
        loads = [card for _, card in found[name] if card.lower().startswith("c")]
        assert not loads, f"{name}: drawn, so its wires come from the extraction, not {loads}"
    schematic = (ROOT / "signoff/rotator_schematic.sp").read_text()
    for name in [level] + DRAWN[level]:
        assert f"rx/{name}.sp" in schematic, f"signoff/rotator_schematic.sp does not include rx/{name}.sp"


@pytest.mark.parametrize("cell", DRAWN_LEAVES)
def test_drawn_leaf_holds_no_estimated_wire_load(cell):
    assert cell in leaves(), f"{cell}: the drawn leaf is not a listed cell"
    found = subckts((ROOT / f"rx/{cell}.sp").read_text())
    loads = [card for _, card in found[cell] if card.lower().startswith("c")]
    assert not loads, f"{cell}: drawn, so its wires come from the extraction, not {loads}"
    drawn = [c for c in tomllib.loads((ROOT / "signoff/giquart.toml").read_text()).get("cell", [])
             if c.get("name") == cell]
    assert drawn and drawn[0].get("layout"), f"signoff/giquart.toml gives {cell} no layout"


FARADS = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


def wire_load_problems(name, text):
    """Each estimated wire load Cw... of a file must be a length that the file's comments state ("N um"),
    at the wire capacitance a micrometre that they state ("X fF/um"), within 2 %."""
    comments = "\n".join(line for line in text.split("\n") if line.lstrip().startswith("*"))
    loads = [(number, card) for number, card in cards(text) if card.lower().startswith("cw")]
    if not loads:
        return []
    density = re.findall(r"(\d+(?:\.\d+)?)\s*fF/um", comments)
    if len(set(density)) != 1:
        return [f"{name}: wire loads, but {'no' if not density else 'more than one'} stated fF/um ({density})"]
    per_um = float(density[0]) * 1e-15
    lengths = [float(x) for x in re.findall(r"(?<![\w.])(\d+(?:\.\d+)?)\s*um\b", comments)]
    problems = []
    for number, card in loads:
        words = card.split()
        value = re.fullmatch(r"(\d+(?:\.\d+)?(?:e-?\d+)?)([fap]?)", words[3].lower()) if len(words) > 3 else None
        if value is None:
            problems.append(f"{name} line {number}: {card}: no capacitance read")
            continue
        farads = float(value.group(1)) * FARADS.get(value.group(2), 1.0)
        um = farads / per_um
        if not any(abs(um - length) <= 0.02 * length for length in lengths):
            problems.append(f"{name} line {number}: {words[0]} is {um:.1f} um at {density[0]} fF/um, "
                            "a length that no comment states")
    return problems


def test_wire_loads_state_their_length():
    problems = []
    for path in sorted((ROOT / "rx").glob("*.sp")):
        problems += wire_load_problems(path.name, path.read_text())
    assert not problems, problems


def test_an_unstated_wire_length_is_caught():
    stated = "* wires 0.15 fF/um: 30 um for each output\n.subckt a Y VSS\nCwy Y VSS 4.5f\n.ends a\n"
    assert wire_load_problems("good", stated) == []
    # a load of 60 um where only 30 um is stated, a factor of 2
    assert len(wire_load_problems("long", stated.replace("4.5f", "9f"))) == 1
    # no density stated: the length can't be read, which fails
    assert len(wire_load_problems("nodensity", stated.replace("0.15 fF/um", "met1"))) == 1
    # a garbled value fails
    assert len(wire_load_problems("garbled", stated.replace("4.5f", "four"))) == 1
    # a length in a part number ("130um") is not a stated length
    assert len(wire_load_problems("partnumber", stated.replace("30 um", "a130um"))) == 1


def test_a_planted_ideal_element_is_caught():
    body = [(1, "Xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58"),
            (2, "B1 n 0 V=v(a)"), (3, "R1 a b 50"), (4, "Cload a 0 1f"),
            (5, "Xm2 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15"), (6, "Xs a b c vswitch_model")]
    problems = element_problems("bad", body, set(), leaf=True)
    assert len(problems) == 5, problems
