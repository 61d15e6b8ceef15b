"""PRBS generators

PRBS7: x^7 + x^6 + 1; PRBS31: x^31 + x^28 + 1 (Fibonacci, new bit shifted in at the low end)
"""


def prbs(n, order=7, seed=0x7F):
    """n bits of PRBS7 or PRBS31 from the start state seed"""
    taps = {7: (7, 6), 31: (31, 28)}[order]
    mask = (1 << order) - 1
    state = seed & mask
    if state == 0:
        raise ValueError("a PRBS seed must be non-zero")
    out = []
    for _ in range(n):
        bit = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | bit) & mask
        out.append(bit)
    return out
