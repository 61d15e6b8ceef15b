"""RLGC ladder fit of the channel, written to channel/channel.lib"""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from twoport import abcd_to_s  # noqa: E402

HERE = Path(__file__).resolve().parent
SRC = HERE / "trace.s2p"
LIB = HERE / "channel.lib"

Z_REF = 100.0           # ohm, differential reference of the Touchstone and of the bench
N_SECT = 6              # ladder sections: few, so the lane's transient stays fast
N_SKIN = 2              # skin-effect R-L branches per section
N_DIEL = 2              # dielectric R-C branches per section
LADDER_DELAY = 80e-12   # s, delay left in the ladder: 13 ps a section puts its cut-off near 25 GHz
F_FIT = 8e9             # Hz, fitted band; weight 1 up to F_TIGHT, less above
F_TIGHT = 2e9           # Hz, band of the 0.2 dB target
F_MARK = 531.25e6       # Hz


def fail(message):
    print(f"fit.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_touchstone(path=SRC, who="fit.py"):
    """The channel's Touchstone as a skrf Network, or exit 1 with a message naming the file."""
    def bad(message):
        print(f"{who}: {path}: {message}", file=sys.stderr)
        sys.exit(1)
    path = Path(path)
    if not path.is_file():
        bad("missing (channel/trace.py writes it)")
    try:
        import skrf
        with np.errstate(all="ignore"):
            ntwk = skrf.Network(str(path))
    except Exception as error:  # skrf raises many kinds on a malformed file
        bad(f"not a readable Touchstone file ({type(error).__name__}: {error})")
    f = ntwk.f
    if ntwk.nports != 2:
        bad(f"has {ntwk.nports} ports, expected the 2-port of the differential mode")
    if len(f) < 100 or not np.all(np.diff(f) > 0):
        bad(f"has {len(f)} frequency points, expected >= 100 rising")
    if f[0] > 20e6 or f[-1] < 10e9:
        bad(f"covers {f[0]/1e6:g} MHz .. {f[-1]/1e9:g} GHz, expected <= 20 MHz .. >= 10 GHz")
    if not np.all(np.isfinite(ntwk.s)):
        bad("holds non-finite S-parameters")
    if not np.allclose(ntwk.z0, Z_REF):
        bad(f"is referenced to {ntwk.z0[0, 0]} ohm, expected {Z_REF:g} ohm")
    if np.any(np.abs(ntwk.s[:, 1, 0]) > 1 + 1e-9) or np.any(np.abs(ntwk.s[:, 1, 0]) < 1e-6):
        bad("|S21| outside (1e-6, 1]: not a passive channel")
    return ntwk


def phase_delay_top(ntwk):
    """Phase delay of S21 at the top frequency (phase unwrapped from the lowest point)."""
    phase = np.unwrap(np.angle(ntwk.s[:, 1, 0]))
    return -phase[-1] / (2 * math.pi * ntwk.f[-1])


# ----------------------------------------------------------------------------- the ladder model

NAMES = ["R0", "L0", "C0"] + [f"Rs{k}" for k in range(N_SKIN)] + [f"Ls{k}" for k in range(N_SKIN)] \
    + [f"Rd{k}" for k in range(N_DIEL)] + [f"Cd{k}" for k in range(N_DIEL)]


def unpack(x):
    v = dict(zip(NAMES, np.exp(x)))
    return v


def section_zy(w, v):
    s = 1j * w
    z = v["R0"] + s * v["L0"]
    for k in range(N_SKIN):
        z = z + v[f"Rs{k}"] * s * v[f"Ls{k}"] / (v[f"Rs{k}"] + s * v[f"Ls{k}"])
    y = s * v["C0"]
    for k in range(N_DIEL):
        y = y + 1.0 / (v[f"Rd{k}"] + 1.0 / (s * v[f"Cd{k}"]))
    return z, y


def ladder_s(w, v):
    """S-parameters (n, 2, 2) of N_SECT T-sections (Z/2, Y, Z/2) referenced to Z_REF."""
    z, y = section_zy(w, v)
    one = np.ones_like(w, complex)
    zero = np.zeros_like(w, complex)
    half = np.moveaxis(np.array([[one, z / 2], [zero, one]]), -1, 0)
    shunt = np.moveaxis(np.array([[one, zero], [y, one]]), -1, 0)
    sect = half @ shunt @ half
    abcd = np.broadcast_to(np.eye(2, dtype=complex), sect.shape).copy()
    for _ in range(N_SECT):
        abcd = abcd @ sect
    return abcd_to_s(abcd, Z_REF)


def initial_guess(ntwk):
    """Start values from the data: DC resistance from the lowest point, L0/C0 from LADDER_DELAY."""
    s21_lo = abs(ntwk.s[0, 1, 0])
    r_dc = max(2 * Z_REF * (1 / s21_lo - 1), 0.5)
    tau = LADDER_DELAY / N_SECT
    v = {"R0": r_dc / N_SECT, "L0": Z_REF * tau, "C0": tau / Z_REF}
    for k, (scale, corner) in enumerate([(1.0, 50e6), (3.0, 500e6), (10.0, 3e9)][:N_SKIN]):
        v[f"Rs{k}"] = scale * r_dc / N_SECT
        v[f"Ls{k}"] = v[f"Rs{k}"] / (2 * math.pi * corner)
    for k, corner in enumerate([300e6, 3e9, 10e9][:N_DIEL]):
        v[f"Cd{k}"] = 0.1 * v["C0"]
        v[f"Rd{k}"] = 1 / (2 * math.pi * corner * v[f"Cd{k}"])
    return np.log([v[name] for name in NAMES])


def fit(ntwk_nodelay):
    from scipy.optimize import least_squares
    f = ntwk_nodelay.f
    pick = np.unique(np.round(np.geomspace(f[0], F_FIT, 300) / (f[1] - f[0])).astype(int))
    idx = np.searchsorted(f, pick * (f[1] - f[0]) - 1)
    idx = np.unique(np.clip(idx, 0, np.searchsorted(f, F_FIT)))
    fs, target = f[idx], ntwk_nodelay.s[idx]
    w = 2 * math.pi * fs
    weight = np.where(fs <= F_TIGHT, 1.0, 0.3)
    mag = np.abs(target[:, 1, 0])

    def residual(x):
        s = ladder_s(w, unpack(x))
        e21 = (s[:, 1, 0] - target[:, 1, 0]) / mag * weight
        e11 = (s[:, 0, 0] - target[:, 0, 0]) * 0.3 * weight
        return np.concatenate([e21.real, e21.imag, e11.real, e11.imag])

    best = None
    for jitter in (0.0, 0.5, -0.5):
        x0 = initial_guess(ntwk_nodelay) + jitter * np.linspace(-1, 1, len(NAMES))
        result = least_squares(residual, x0, method="trf", x_scale=1.0, max_nfev=4000,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or result.cost < best.cost:
            best = result
    return unpack(best.x)


# ----------------------------------------------------------------------------- the netlist

def fmt(value):
    return f"{value:.6e}"


def write_lib(v, td, stats, path):
    lines = [
        "* Generated by channel/fit.py from channel/trace.s2p -- do not edit; rerun the script to change it.",
        "* Thurlo channel (board + flex) between a 100 ohm differential source and the receiver pads.",
        f"* RLGC ladder of {N_SECT} T-sections fitted to the Touchstone with its delay taken out, then",
        f"* two 50 ohm lossless lines (100 ohm differential) carrying the removed delay {td*1e12:.2f} ps.",
        "* Each differential series impedance is split equally between the two legs; the shunt",
        "* (capacitance and dielectric-loss R-C branches) sits across the pair. All values positive: passive.",
        f"* Fit: |S21| error max {stats['err_2g']:.3f} dB up to 2 GHz, {stats['err_5g']:.3f} dB up to 5 GHz;"
        f" |S21| at 531.25 MHz: Touchstone -{stats['loss_ts']:.3f} dB, ladder -{stats['loss_fit']:.3f} dB.",
        "* Per section (differential): " + ", ".join(f"{k} {fmt(val)}" for k, val in v.items()),
        ".subckt channel INP INN OUTP OUTN",
    ]
    count = {"R": 0, "L": 0, "C": 0}

    def element(kind, a, b, value):
        count[kind] += 1
        lines.append(f"{kind}{count[kind]} {a} {b} {fmt(value)}")

    def series(leg, a, b, scale, tag):
        """Differential series impedance times scale, as a chain in one leg from a to b."""
        nodes = [a] + [f"{leg}{tag}_{k}" for k in range(1 + N_SKIN)] + [b]
        element("R", nodes[0], nodes[1], scale * v["R0"])
        element("L", nodes[1], nodes[2], scale * v["L0"])
        for k in range(N_SKIN):
            element("R", nodes[2 + k], nodes[3 + k], scale * v[f"Rs{k}"])
            element("L", nodes[2 + k], nodes[3 + k], scale * v[f"Ls{k}"])

    def shunt(p, n, tag):
        element("C", p, n, v["C0"])
        for k in range(N_DIEL):
            element("R", p, f"d{tag}_{k}", v[f"Rd{k}"])
            element("C", f"d{tag}_{k}", n, v[f"Cd{k}"])

    # T-section chain: Z/2, Y, Z, Y, ..., Y, Z/2 ; each leg carries half of each series impedance
    p_prev, n_prev = "INP", "INN"
    for j in range(N_SECT):
        scale = 0.25 if j == 0 else 0.5
        lines.append(f"* section {j + 1}: series ({'Z/2' if j == 0 else 'Z'} split over the legs), then shunt")
        p_next, n_next = f"p{j + 1}", f"n{j + 1}"
        series("p", p_prev, p_next, scale, f"s{j + 1}")
        series("n", n_prev, n_next, scale, f"s{j + 1}")
        shunt(p_next, n_next, f"{j + 1}")
        p_prev, n_prev = p_next, n_next
    lines.append("* last half series impedance")
    series("p", p_prev, "pe", 0.25, "e")
    series("n", n_prev, "ne", 0.25, "e")
    lines.append("* lossless delay: 2 x 50 ohm = 100 ohm differential, matched to the ladder's reference")
    lines.append(f"T1 pe 0 OUTP 0 z0=50 td={fmt(td)} rel=10")
    lines.append(f"T2 ne 0 OUTN 0 z0=50 td={fmt(td)} rel=10")
    lines.append(".ends channel")
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------- reading the netlist back

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def read_lib(path=LIB, who="fit.py"):
    """Elements of `.subckt channel` as (kind, nodes, values)."""
    path = Path(path)
    if not path.is_file():
        print(f"{who}: {path}: missing (channel/fit.py writes it)", file=sys.stderr)
        sys.exit(1)
    body, inside, ports = [], False, None
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == "channel":
            inside, ports = True, [w.upper() for w in words[2:]]
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            body.append(words)
    if ports != ["INP", "INN", "OUTP", "OUTN"]:
        print(f"{who}: {path}: no `.subckt channel INP INN OUTP OUTN`", file=sys.stderr)
        sys.exit(1)
    elements = []
    try:
        for words in body:
            kind = words[0][0].upper()
            if kind in "RLC":
                elements.append((kind, words[1:3], number(words[3])))
            elif kind == "T":
                par = dict(w.lower().split("=") for w in words[5:])
                elements.append(("T", words[1:5], (number(par["z0"]), number(par["td"]))))
            else:
                raise ValueError(f"unexpected element {words[0]}")
    except (ValueError, KeyError, IndexError) as error:
        print(f"{who}: {path}: cannot read ({error})", file=sys.stderr)
        sys.exit(1)
    return elements


def netlist_s(elements, f):
    """S11 and S21 of the differential mode (100 ohm source 2 x 50 ohm, load 2 x 50 ohm to ground),
    by nodal analysis of the subcircuit's elements; the two lines as incident-wave equations."""
    nodes = {"0": -1}
    for kind, ns, _ in elements:
        for n in ns:
            nodes.setdefault(n.upper(), len(nodes) - 1)
    lines = [e for e in elements if e[0] == "T"]
    size = len(nodes) - 1 + 2 * len(lines)
    w = 2 * math.pi * np.asarray(f, float)
    m = np.zeros((len(w), size, size), complex)
    rhs = np.zeros((len(w), size), complex)

    def stamp(a, b, y):
        i, j = nodes[a.upper()], nodes[b.upper()]
        if i >= 0:
            m[:, i, i] += y
        if j >= 0:
            m[:, j, j] += y
        if i >= 0 and j >= 0:
            m[:, i, j] -= y
            m[:, j, i] -= y

    for kind, ns, value in elements:
        if kind == "R":
            stamp(*ns, 1.0 / value)
        elif kind == "C":
            stamp(*ns, 1j * w * value)
        elif kind == "L":
            stamp(*ns, 1.0 / (1j * w * value))
    base = len(nodes) - 1
    for t, (_, ns, (z0, td)) in enumerate(lines):
        a, ra, b, rb = (nodes[n.upper()] for n in ns)
        k1, k2 = base + 2 * t, base + 2 * t + 1       # currents into a and into b
        delay = np.exp(-1j * w * td)
        for node, ref, k in ((a, ra, k1), (b, rb, k2)):
            if node >= 0:
                m[:, node, k] += 1
            if ref >= 0:
                m[:, ref, k] -= 1
        # V1 - z0 I1 = e^{-j w td} (V2 + z0 I2) ;  V2 - z0 I2 = e^{-j w td} (V1 + z0 I1)
        for row, (p, q, kp, kq) in ((k1, (a, ra, k1, k2)), (k2, (b, rb, k2, k1))):
            near, near_ref = (a, ra) if row == k1 else (b, rb)
            far, far_ref = (b, rb) if row == k1 else (a, ra)
            if near >= 0:
                m[:, row, near] += 1
            if near_ref >= 0:
                m[:, row, near_ref] -= 1
            m[:, row, kp] -= z0
            if far >= 0:
                m[:, row, far] -= delay
            if far_ref >= 0:
                m[:, row, far_ref] += delay
            m[:, row, kq] -= delay * z0
    inp, inn, outp, outn = (nodes[n] for n in ("INP", "INN", "OUTP", "OUTN"))
    for n in (inp, inn, outp, outn):
        m[:, n, n] += 1 / 50.0
    rhs[:, inp] = 0.5 / 50.0        # differential EMF of 1 V: +0.5 V and -0.5 V behind 50 ohm
    rhs[:, inn] = -0.5 / 50.0
    v = np.linalg.solve(m, rhs[..., None])[..., 0]
    s21 = 2 * (v[:, outp] - v[:, outn])
    s11 = 2 * (v[:, inp] - v[:, inn]) - 1
    return s11, s21


# ----------------------------------------------------------------------------- main

def main():
    # take out the bulk of the delay, leaving LADDER_DELAY in the ladder's own L and C
    ntwk = read_touchstone()
    td = phase_delay_top(ntwk) - LADDER_DELAY
    if not 0 < td < 1e-7:
        fail(f"{SRC}: delay {td} s out of range")
    # scikit-rf's delay() joins a matched line of d/2 to the port: d = -2 td takes td out of S21
    nodelay = ntwk.delay(-2 * td, "s", port=1)
    check = nodelay.s[:, 1, 0] / ntwk.s[:, 1, 0] / np.exp(2j * math.pi * ntwk.f * td)
    if not np.allclose(check, 1, atol=1e-9):
        fail("the delay removal did not give S21 * exp(+j w td)")

    # fit the ladder and check its error up to 2 GHz
    v = fit(nodelay)
    f = ntwk.f
    fitted = ladder_s(2 * math.pi * f, v)
    err = 20 * np.log10(np.abs(fitted[:, 1, 0]) / np.abs(ntwk.s[:, 1, 0]))
    ts = ntwk.interpolate(np.array([F_MARK]), kind="cubic").s[0, 1, 0]
    lad = ladder_s(np.array([2 * math.pi * F_MARK]), v)[0, 1, 0]
    stats = {"err_2g": np.max(np.abs(err[f <= 2e9])), "err_5g": np.max(np.abs(err[f <= 5e9])),
             "loss_ts": -20 * math.log10(abs(ts)), "loss_fit": -20 * math.log10(abs(lad))}
    if stats["err_2g"] > 0.2:
        fail(f"fit error {stats['err_2g']:.3f} dB exceeds 0.2 dB up to 2 GHz; {LIB} left as it was")
    # write beside the target, read the netlist back, check it against the fitted model with the
    # delay put back (the netlist holds 7 significant digits, so agreement to 1e-4 is asked)
    fresh = LIB.with_name(LIB.name + ".new")
    write_lib(v, td, stats, fresh)
    s11, s21 = netlist_s(read_lib(fresh), f)
    want = fitted[:, 1, 0] * np.exp(-2j * math.pi * f * td)
    if not (np.allclose(s21, want, rtol=1e-4, atol=1e-7) and np.allclose(s11, fitted[:, 0, 0], atol=1e-4)):
        fresh.unlink()
        fail(f"{fresh}: the written netlist does not reproduce the fitted ladder; {LIB} left as it was")
    fresh.replace(LIB)
    print(f"wrote {LIB.relative_to(HERE.parent)}: {N_SECT} sections, td {td*1e12:.2f} ps, "
          f"|S21| error {stats['err_2g']:.3f} dB (<= 2 GHz), {stats['err_5g']:.3f} dB (<= 5 GHz); "
          f"loss at 531.25 MHz {stats['loss_ts']:.3f} dB Touchstone, {stats['loss_fit']:.3f} dB ladder")
    print("per section: " + ", ".join(f"{k} {val:.4g}" for k, val in v.items()))


if __name__ == "__main__":
    main()
