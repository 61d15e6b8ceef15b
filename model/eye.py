"""Eye width and height

width = 1 UI - peak-to-peak spread of the 0 V crossings, folded at the transmit UI
height = smallest |v| within +-0.1 UI of the eye centre, half a UI from the mean crossing
"""
import numpy as np


def crossings(t, v):
    """Zero crossings, interpolated"""
    s = np.signbit(v)
    k = np.nonzero(s[1:] != s[:-1])[0]
    return t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def eye(t, v, t0, ui, t_start, t_stop, window=0.1):
    """Eye of v over [t_start, t_stop]: width (UI), height, centre and crossing phases (UI)

    t0 is a transmit bit boundary."""
    sel = (t >= t_start) & (t <= t_stop)
    tt, vv = t[sel], v[sel]
    tc = crossings(tt, vv)
    if len(tc) < 2:
        raise ValueError("the eye window holds fewer than two crossings")
    ph = ((tc - t0) / ui) % 1.0
    # spread about the circular mean
    mean = (np.angle(np.mean(np.exp(2j * np.pi * ph))) / (2 * np.pi)) % 1.0
    rel = (ph - mean + 0.5) % 1.0 - 0.5
    width = 1.0 - (rel.max() - rel.min())
    centre = (mean + 0.5) % 1.0
    dist = ((tt - t0) / ui - centre + 0.5) % 1.0 - 0.5
    near = np.abs(dist) <= window
    if not near.any():
        raise ValueError("no sample within the eye-centre window")
    height = float(np.min(np.abs(vv[near])))
    return float(width), height, float(centre), mean + rel
