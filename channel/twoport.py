"""Two-port helpers"""
import numpy as np


def abcd_to_s(abcd, r):
    """S-parameters (n x 2 x 2) of a cascade's ABCD matrices (n x 2 x 2), reference r ohm."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    den = a + b / r + c * r + d
    s = np.empty(abcd.shape, complex)
    s[:, 0, 0] = (a + b / r - c * r - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / r - c * r + d) / den
    return s
