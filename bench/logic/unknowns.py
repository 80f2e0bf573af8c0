"""Count giquart_logic's output bits that are unknown (X) or floating (Z) after reset, from tb_reset's log.

The log (bench/logic/tb_reset.sv) has one line a checkpoint, `OUT TAG name=BITS ...`, with every output of
giquart_logic, and ends with `END`. A bit counts once if it is x or z at any checkpoint (the union over
checkpoints, bit by bit). Prints `unknown_outputs` (the figure of row reset_unknowns), `unknown_in_reset`,
`output_bits` and `checkpoints`. A log with a missing or garbled line, a missing or extra output, a wrong
width, no in_reset checkpoint, no run checkpoint or no END raises ValueError (the bench then fails).
"""
import sys

OUTPUTS = {"clk125": 1, "irq": 1, "rot_se": 16, "rot_so": 16, "rot_w": 32, "reg_rdata": 32, "data_word": 16,
           "data_valid": 1, "data_flag": 1, "data_locked": 1}


def parse(text):
    """[(tag, {name: bits})] of the log's checkpoints; bits as printed, MSB first."""
    points, ended = [], False
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("OUT "):
            if ended:
                raise ValueError(f"line {n}: a checkpoint after END")
            parts = line.split()
            if len(parts) != 2 + len(OUTPUTS):
                raise ValueError(f"line {n}: expected a tag and {len(OUTPUTS)} outputs: {line!r}")
            values = {}
            for item in parts[2:]:
                name, sep, bits = item.partition("=")
                if not sep or name not in OUTPUTS or name in values:
                    raise ValueError(f"line {n}: unexpected or repeated output {item!r}")
                if len(bits) != OUTPUTS[name] or set(bits.lower()) - set("01xz"):
                    raise ValueError(f"line {n}: {name} needs {OUTPUTS[name]} bits of 0/1/x/z, not {bits!r}")
                values[name] = bits.lower()
            points.append((parts[1], values))
        elif line.strip() == "END":
            ended = True
    if not ended:
        raise ValueError("the log has no END: the test did not finish")
    tags = [t for t, _ in points]
    if "in_reset" not in tags:
        raise ValueError("no in_reset checkpoint")
    if not any(t.startswith("run_") for t in tags):
        raise ValueError("no checkpoint after reset release")
    return points


def unknown_bits(values):
    """The set of (output, bit index from the MSB) that are x or z in one checkpoint."""
    return {(name, i) for name, bits in values.items() for i, b in enumerate(bits) if b in "xz"}


def count(points):
    """(unknown_outputs, unknown_in_reset): bits unknown at any checkpoint, and at the in_reset one."""
    union, in_reset = set(), set()
    for tag, values in points:
        u = unknown_bits(values)
        union |= u
        if tag == "in_reset":
            in_reset |= u
    return len(union), len(in_reset)


def main(argv):
    if len(argv) != 2:
        print("usage: unknowns.py TB_RESET_LOG", file=sys.stderr)
        return 2
    with open(argv[1]) as f:
        points = parse(f.read())
    total, in_reset = count(points)
    print(f"output_bits = {sum(OUTPUTS.values())}")
    print(f"checkpoints = {len(points)}")
    print(f"unknown_in_reset = {in_reset}")
    print(f"unknown_outputs = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
