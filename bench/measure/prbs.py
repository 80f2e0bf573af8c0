"""PRBS7 (x^7 + x^6 + 1), the pattern the bench transmitter sends and the lane compares against."""

PERIOD = 127


def prbs7(count, seed=0x7F):
    """The first `count` bits of PRBS7 from a 7-bit seed (not zero), as a list of 0/1.

    The register shifts left; the new bit is bit6 XOR bit5 of the register, and is also the bit sent.
    """
    if not 0 < seed < 128:
        raise ValueError(f"a PRBS7 seed is 1..127, not {seed}")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits
