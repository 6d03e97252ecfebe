"""PRBS7, x^7 + x^6 + 1."""


def prbs7(count, seed=0x7F):
    """Return count bits of PRBS7 from a non-zero 7-bit seed."""
    if not 0 < seed < 128:
        raise ValueError("PRBS7 seed must be a non-zero 7-bit value")
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(bit)
        state = ((state << 1) | bit) & 0x7F
    return bits
