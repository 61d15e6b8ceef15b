#!/usr/bin/env python3
"""Transistor margin map at one corner"""
import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from ngspice import (UI, EDGE, SimError, env, bits_of, includes, kick, simulate, term_vcm,  # noqa: E402
                     source_pwl)
from prbs import prbs  # noqa: E402
import rnm  # noqa: E402
import run as lane  # noqa: E402

SEED = 0x7F
T_IDLE = lane.T_IDLE              # the oscillator's kick settles on an idle input first
PREFIX_BITS = 160                 # at the trimmed codes: pull-in (<= 55 bits, row lane_pullin) and
                                  # the checker's sync (48 correct bits with 16 transitions)
SETTLE_WORDS, DWELL_WORDS = lane.SCAN_S, lane.SCAN_D     # the model's map's, model/run.py
CENTRE_WORDS = 2                  # after each point the centre codes: a settle word, a check word
POINT_WORDS = SETTLE_WORDS + DWELL_WORDS + CENTRE_WORDS
CHECK_MAX = 4                     # the check word's errors beyond which the scan marks a point lost
SHIFTS = list(range(lane.SCAN_SH[0], lane.SCAN_SH[1] + 1))
J_RANGE = tuple(range(lane.SCAN_J[0], lane.SCAN_J[1] + 1))
TAIL_BITS = 40                    # after the last point: the demux and gearbox pipeline


def schedule(os0, step, j):
    """Per point of one deck: (first transmitted bit, os code, shift code). Each point holds its
    codes for S + D words, then the centre codes for 2 (the scan's slip check, without a slip)."""
    os_j = max(-63, min(63, os0 + j * step))
    return [(PREFIX_BITS + k * 16 * POINT_WORDS, os_j, sh) for k, sh in enumerate(SHIFTS)]


def code_pwl(vdd, names, values, times, width):
    """PWL sources for a code bus: names MSB first, values[k] from times[k] (50 ps edges)."""
    lines = []
    for i, name in enumerate(names):
        lvl = [vdd * bits_of(v, width)[i] for v in values]
        pts = [f"0 {lvl[0]:g}"]
        for k in range(1, len(values)):
            if lvl[k] != lvl[k - 1]:
                pts += [f"{times[k] * 1e12:.1f}p {lvl[k - 1]:g}", f"{times[k] * 1e12 + 50:.1f}p {lvl[k]:g}"]
        lines.append(f"V{name} {name} 0 PWL({' '.join(pts)})")
    return lines


def scan_deck(title, vdd, vcm, codes, os_sched, pts, t_stop):
    """The lane deck (model/run.py) with the os and shift codes following the scan's schedule."""
    band, integ, _ = codes
    text = lane.lane_deck(title, vdd, vcm, (band, integ, 0), pts, t_stop)
    times = [t for t, _, _ in os_sched]
    os_v = [o for _, o, _ in os_sched]
    sh_v = [s for _, _, s in os_sched]
    lines = code_pwl(vdd, ["S"], [1 if o < 0 else 0 for o in os_v], times, 1)
    lines += code_pwl(vdd, [f"M{k}" for k in range(5, -1, -1)], [abs(o) for o in os_v], times, 6)
    lines += code_pwl(vdd, [f"SH{k}" for k in range(4, -1, -1)], sh_v, times, 5)
    static = {ln.split()[0] for ln in lines}
    out = [ln for ln in text.splitlines() if ln.split()[:1] == [] or ln.split()[0] not in static]
    at = next(i for i, ln in enumerate(out) if ln.startswith("IREF"))
    return "\n".join(out[:at + 1] + ["* the scan's codes (os, shift) as sources, point by point"]
                     + lines + out[at + 1:]) + "\n"


def arrival(params):
    """Source bit start to its crossing at the la output: the pad step's half-final crossing plus
    the la's delay (the model's la_delay, as model/thurlo_model.sv's lane dump defines it)."""
    step = np.asarray(params["pad_step_v"], dtype=float)
    k = int(np.argmax(step >= step[-1] / 2))
    return k * params["pad_dt_ps"] * 1e-12 + params["la_delay_ps"] * 1e-12


def latency(tx, dq, lo, hi):
    """Received bit m is transmitted bit m - L: the L that fits transmitted bits lo..hi-1 best."""
    best = None
    ns = np.arange(lo, hi)
    for lat in range(0, 80):
        if ns.max() + lat >= len(dq):
            break
        miss = int(np.sum(dq[ns + lat] != tx[ns]))
        if best is None or miss < best[0]:
            best = (miss, lat)
    if best is None:
        raise SimError("too few received bits to fix the latency in the prefix")
    return best[1], best[0]


def count_point(tx, dq, lat, b0):
    """A point's counted bits (after its settle word) against the transmitted ones, as the logic's
    scan counts them: (stored count, flagged, lost). Flagged: fewer received transitions than half
    the reference's (too few transitions for the pattern); lost: more than CHECK_MAX errors in the
    check word at the centre codes after the point (the clock slipped). Either stores full scale."""
    a = b0 + 16 * SETTLE_WORDS
    ns = np.arange(a, a + 16 * DWELL_WORDS)
    rx = dq[ns + lat]
    ref = tx[ns]
    chk = np.arange(b0 + 16 * (POINT_WORDS - 1), b0 + 16 * POINT_WORDS)
    lost = int(np.sum(dq[chk + lat] != tx[chk])) > CHECK_MAX
    flagged = int(np.sum(rx[1:] != rx[:-1])) < int(np.sum(ref[1:] != ref[:-1])) / 2
    full = 16 * DWELL_WORDS
    return (full if (flagged or lost) else int(np.sum(rx != ref))), flagged, lost


def one_deck(corner, vdd, vcm, codes, params, amp, j):
    """One threshold's deck: its 17 points after the prefix; returns the per-point counts, the
    received words and the alignment."""
    os0 = codes[2]
    sched = schedule(os0, lane.SCAN_STEP, j)
    pw = 16 * POINT_WORDS
    n_bits = PREFIX_BITS + len(SHIFTS) * pw + TAIL_BITS
    tx = np.array(prbs(n_bits, 7, SEED))
    t_data = T_IDLE + 5e-9
    t_stop = t_data + n_bits * UI
    d = arrival(params)
    # each point's codes from the middle of the gap between the sampling instants of its first bit
    # and the bit before it (the bit's arrival at the la output plus half a UI is mid-bit)
    t_of = lambda b: t_data + b * UI + d                                    # noqa: E731
    os_sched = [(0.0, os0, 8)]
    for b, o, s in sched:
        os_sched += [(t_of(b), o, s), (t_of(b + 16 * (SETTLE_WORDS + DWELL_WORDS)), os0, 8)]
    pts = source_pwl(tx, t_data, t_stop, amp, lane.SCAN_SJ_HZ, lane.SCAN_SJ_UIPP)
    name = f"scan_j{j:+d}".replace("+", "p").replace("-", "m")
    cols, = simulate(name, scan_deck(f"margin scan at {corner}, threshold step {j:+d}", vdd, vcm,
                                     codes, os_sched, pts, t_stop),
                     [(".dat", t_stop, lane.PROBES)])
    dq, eq, _ = lane.sample_words(cols, vdd, t_data)
    lat, miss = latency(tx, dq, PREFIX_BITS - 64, PREFIX_BITS)
    counts = [count_point(tx, dq, lat, b) for b, _, _ in sched]
    lane.log(f"deck {name}: latency {lat} bits, {miss} errors in prefix bits "
             f"{PREFIX_BITS - 64}..{PREFIX_BITS - 1}; errors by shift "
             + " ".join(str(c[0]) for c in counts))
    return {"j": j, "sched": sched, "dq": dq, "eq": eq, "lat": lat, "counts": counts, "name": name}


def replay_scan(work, deck, os0):
    """The deck's words through the compiled logic's margin scan (tb/replay.sv, forced codes at the
    trimmed os): the logic's count for each point, and its code for each word."""
    dq, eq, lat, j = deck["dq"], deck["eq"], deck["lat"], deck["j"]
    m0 = deck["sched"][0][0] + lat              # the first point's first received bit
    slip = (-m0) % 16
    first_word = (m0 + slip) // 16
    words = work / f"{deck['name']}_words.txt"
    with open(words, "w") as fh:
        fh.write(f"# {deck['name']}: DQ EQ a CK133 rising edge (model/scan.py)\n")
        for k in range(len(dq) // 8):
            d = sum(int(b) << i for i, b in enumerate(dq[8 * k:8 * k + 8]))
            e = sum(int(b) << i for i, b in enumerate(eq[8 * k:8 * k + 8]))
            fh.write(f"{d:02x} {e:02x}\n")
    exe = work / "obj_replay" / "Vreplay"
    plus = {"words": words, "slip": slip, "scan_first_word": first_word, "os0": os0,
            "scan_s": SETTLE_WORDS, "scan_d": DWELL_WORDS, "scan_j": f"{j},{j}",
            "scan_step": lane.SCAN_STEP, "scan_sh": f"{SHIFTS[0]},{SHIFTS[-1]}"}
    out = work / f"replay_{deck['name']}.out"
    proc = subprocess.run([str(exe)] + [f"+{k}={v}" for k, v in plus.items()], capture_output=True,
                          text=True, cwd=work)
    out.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise rnm.ModelError(f"the replay of {deck['name']} exited {proc.returncode} (output {out})")
    lines = proc.stdout.splitlines()
    if "scan_aborted = 0" not in lines:
        raise rnm.ModelError(f"the replay of {deck['name']}: the logic's scan aborted or printed no end (output {out})")
    points, codes = lane.scan_points(lines, f"replay_{deck['name']}"), {}
    for ln in lines:
        if ln.startswith("scan_codes "):
            kv = dict(w.split("=") for w in ln.split()[1:])
            codes[int(kv["word"])] = (int(kv["os"]), int(kv["shift"]))
    # the logic asks for point p's codes from the word before its settle word on (its count lags
    # its codes by the gearbox's staged word, rtl/margin_scan.sv), for S + D words, then for the
    # centre codes for 2
    ok = True
    for p, (_, o, s) in enumerate(deck["sched"]):
        w0 = first_word + p * POINT_WORDS - 1
        for w in range(w0, w0 + POINT_WORDS):
            want = (o, s) if w < w0 + SETTLE_WORDS + DWELL_WORDS else (os0, 8)
            if codes.get(w) != want:
                ok = False
    return points, ok


def map_plot(path, corner, t_map, m_map, os_axis, m_os_axis, full):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    lane.map_axes(axs[0], t_map, os_axis, SHIFTS, full, f"transistors, {corner}")
    im = lane.map_axes(axs[1], m_map, m_os_axis, SHIFTS, full, f"model, {corner}")
    fig.colorbar(im, ax=axs, label=f"errors / {full} bits (1: full scale)")
    fig.suptitle(f"Thurlo margin map, the logic's scan: {lane.SCAN_PAD_MVPPD:g} mVppd at the pads, "
                 f"{lane.SCAN_SJ_UIPP:g} UIpp SJ at {lane.SCAN_SJ_HZ / 1e6:g} MHz (model/scan.py)",
                 fontsize=8)
    fig.savefig(path)
    plt.close(fig)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=1, help="decks run at once (one thread each)")
    args = ap.parse_args()
    try:
        corner = env("SIGNOFF_CORNER")
        opts = argparse.Namespace(pattern="prbs7", ppm=0.0, amp=1.0)
        work, vdd, params, exe, base = lane.prepare(opts)
        stress = lane.scan_options(params)
        # the model's scan under the stress: the codes that the logic found and the model's map
        figs, lines, fails = rnm.run(exe, work, "scan", **{**base, "mode": "scan", **stress})
        locked, band, integ, os0 = rnm.need(figs, ["locked", "band", "integ", "os"], "scan")
        if locked != 1 or fails:
            raise rnm.ModelError(f"the model's scan run did not lock or failed an assertion: {fails}")
        codes = (int(band), int(integ), int(os0))
        m_map, m_js, _ = lane.scan_map(lane.scan_points(lines, "scan"))
        if list(m_js) != list(J_RANGE):
            raise rnm.ModelError("the model's map holds other thresholds than the scan's")

        # the transistor decks, one a threshold, run at once. They hold the same lane, source and
        # seeds, so together they are one map, as the logic's scan takes one threshold at a time.
        rnm.build(work, [ROOT / "tb" / "replay.sv", *sorted((ROOT / "rtl").glob("*.sv"))], "replay",
                  ["--sched-zero-delay"])
        vcm = term_vcm(vdd)
        amp = float(stress["amp"])
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            decks = list(pool.map(lambda j: one_deck(corner, vdd, vcm, codes, params, amp, j),
                                  J_RANGE))

        # the logic's counts over each deck's words, against the count made here
        full = 16 * DWELL_WORDS
        t_map = np.zeros((len(J_RANGE), len(SHIFTS)), dtype=int)
        agree, codes_ok = 0, 1
        for r, deck in enumerate(decks):
            pts, ok = replay_scan(work, deck, codes[2])
            codes_ok &= int(ok)
            if len(pts) != len(SHIFTS):
                raise rnm.ModelError(f"the replay of {deck['name']} gave {len(pts)} points, not {len(SHIFTS)}")
            for c, (p, py) in enumerate(zip(pts, deck["counts"])):
                t_map[r, c] = p["errors"]
                agree += int(p["errors"] == py[0])
                print(f"# point shift {p['shift']} j {deck['j']:+d} os {p['os']} errors {p['errors']}"
                      f" flagged {p['flagged']} lost {p.get('lost', 0)} (counted here: {py[0]}"
                      f"{', flagged' if py[1] else ''}{', lost' if py[2] else ''}; latency {deck['lat']})")

        # the map's plot and the figures
        os_axis = [max(-63, min(63, codes[2] + j * lane.SCAN_STEP)) for j in J_RANGE]
        map_plot(work / f"scan_{corner}.png", corner, t_map, m_map, os_axis, os_axis, full)
        out = {"band": codes[0], "integ": codes[1], "os": codes[2], "amp": amp,
               "points": t_map.size, "error_free_points": int(np.sum(t_map == 0)),
               "full_points": int(np.sum(t_map == full)),
               "model_error_free_points": int(np.sum(m_map == 0)),
               "model_full_points": int(np.sum(m_map == full)),
               "agree_points": agree, "codes_ok": codes_ok}
        out["map_ok"] = int(out["error_free_points"] > 0 and out["full_points"] > 0)
        lane.print_figures(out)
        if not out["map_ok"]:
            print("model/scan.py: the transistor map has no error-free or no full-scale point",
                  file=sys.stderr)
            return 1
        if agree != t_map.size or not codes_ok:
            print("model/scan.py: the logic's scan and the deck disagree (counts or codes)", file=sys.stderr)
            return 1
    except (SimError, rnm.ModelError, ValueError, KeyError, OSError) as exc:
        print(f"model/scan.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
