#!/usr/bin/env python3
"""Thurlo runner: model and transistor lane"""
import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from eye import eye  # noqa: E402
from ngspice import (BITRATE, UI, F_TARGET, EDGE, LANE_OPTIONS, SETUP, SimError, Session,  # noqa: E402
                     env, code_sources, kick, includes, control, term_vcm, crossings, rising,
                     clock_edges, frequency, source_pwl, pwl_body, pwl_line)
from prbs import prbs  # noqa: E402
import rnm  # noqa: E402

# lane runs
T_IDLE = 24e-9                    # idle input after the kick, at least 20 ns
T_FREQ = 10e-9                    # free-running frequency over the last 10 ns of idle
T_LEAD = 5e-9                     # data start after the idle part, at least
T_ARM = 1e-12                     # the idle source's one corner after the idle part
DELAY_TOL = 30e-12                # predicted against measured input delay
# The last checked bit comes out of the demux 14 bits later, in the word that CK133 samples ~11 UI
# after it, so the run ends 14 bits after the checked ones.
N_SETTLE, N_CHECK, N_TAIL = 64, 127, 14
SEED = 0x7F                       # PRBS7 start state
SHIFT_CODE = 8                    # data clocks 90 degrees from the edge clocks
PHASE_START_UI = 0.5              # data placed 0.5 UI from lock
PULLIN_AVG, PULLIN_TOL = 8, 0.1   # 8-transition mean within 0.1 UI of the locked phase

# model cases
JTOL_BER = 1e-12                  # the jitter-tolerance row's error-rate estimate
JTOL_ROW_UIPP = 0.3               # the row's limit, for the printed margin
JTOL_CEILING_UIPP = 5000.0        # above what the loop can follow at 10 kHz
JTOL_HZ = (10e3, 50e6)            # the frequencies that --jtol takes
R3_SPAN_PCT, R3_STEP_PCT = 2.0, 0.25   # oscillator centre +-2 % (two band steps)
TRIM_PLANT_MV = 15.0              # untrimmed 3 sigma offset
TRIM_LOW_MVPPD = 40.0             # sensitivity level at the pad
RAMP_T0, RAMP_T1, RAMP_US = -40.0, 105.0, 40.0   # junction ramp and back
STALL_US = (5.0, 1.0)             # oscillator stopped 5 us after lock, for 1 us
JTOL_CURVE_HZ = (100e3, 200e3, 500e3, 1e6, 2e6, 5e6, 10e6, 20e6, 50e6)

# margin map stress
# The pad eye at the sensitivity level puts the threshold scan's outer points outside the eye, and
# jitter far above the loop's tracking (it follows 10 MHz at ~0.6 UIpp) puts the outer decision
# instants on the eye's edges.
SCAN_PAD_MVPPD = 40.0             # the pad's settled peak-to-peak level
SCAN_SJ_HZ, SCAN_SJ_UIPP = 151e6, 0.4
SCAN_STEP = 15                    # os codes between thresholds (~11 mV at the la input at tt)
SCAN_J = (-2, 2)                  # thresholds os0 + j x SCAN_STEP
SCAN_SH = (0, 16)                 # every shift code
SCAN_S, SCAN_D = 1, 2             # 1 settle word, then 2 counted words

# lane probes
# CKI' and CKQ' are probed after FF0's and FF90's local buffers, where the latches see them.
PROBES = (["v(xrx.dp)", "v(xrx.dn)", "v(xrx.ckqp)", "v(xrx.ckqn)",
           "v(xrx.xpd.xf0.cp)", "v(xrx.xpd.xf0.cn)", "v(xrx.xpd.xf90.cp)", "v(xrx.xpd.xf90.cn)",
           "v(ck133)"] + [f"v(dq{k})" for k in range(8)] + [f"v(eq{k})" for k in range(8)]
          + ["i(vdd)"])
CKI_LATCH, CKQ_LATCH = "xrx.xpd.xf0.c", "xrx.xpd.xf90.c"


def log(msg):
    print(f"# {msg}", flush=True)


def cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# transistor lane

def lane_deck(title, vdd, vcm, codes, pts, t_stop=None):
    """Whole lane deck: source, channel, thurlo_rx, logic input loads; with no t_stop, a netlist
    for a Session

    The board's coupling capacitors are left out and the source sits at the termination's common
    mode instead: through the capacitors an idle input would not be a steady level."""
    band, integ, os_code = codes
    outs = " ".join(f"DQ{k}" for k in range(7, -1, -1)) + " " + " ".join(f"EQ{k}" for k in range(7, -1, -1))
    names = " ".join(["S"] + [f"M{k}" for k in range(5, -1, -1)] + [f"BD{k}" for k in range(4, -1, -1)]
                     + [f"B{k}" for k in range(6, -1, -1)] + [f"SH{k}" for k in range(4, -1, -1)])
    lines = [f"* {title}", *includes(),
             f"VDD VDD 0 {vdd}",
             "* 100 uA reference from the same supply",
             "IREF VDD IREF 100u",
             *code_sources(vdd, band, integ, os_code, SHIFT_CODE),
             "* bench source, 100 ohm differential, 120 ps edges",
             pwl_line("VSP", "SP", pts, +1, vcm), pwl_line("VSN", "SN", pts, -1, vcm),
             "RSP SP CHIP 50", "RSN SN CHIN 50",
             "XCH CHIP CHIN PADP PADN channel",
             f"XRX PADP PADN IREF {names} {outs} CK133 VDD 0 thurlo_rx",
             "* logic inputs: 20 fF a data pin, 180 fF on CK133 (16 flip-flops and wire)",
             *[f"CL{n} {n} 0 20f" for n in outs.split()], "CLCK CK133 0 180f",
             kick("xrx.xvco")]
    if t_stop is None:
        lines += [LANE_OPTIONS, ".end"]
    else:
        lines += control([([], t_stop, "@OUT@.dat", PROBES)])
    return "\n".join(lines) + "\n"


def sample_words(cols, vdd, t_from):
    """DQ/EQ bits at each CK133 rising edge after t_from, DQ0 first"""
    t = cols["time"]
    edges = rising(t, cols["v(ck133)"], vdd / 2)
    edges = edges[edges > t_from]
    if len(edges) < 2:
        raise SimError("CK133 has no rising edges in the data: the demultiplexer's divider stalled")
    dq, eq = [], []
    for te in edges:
        dq += [int(np.interp(te, t, cols[f"v(dq{k})"]) > vdd / 2) for k in range(8)]
        eq += [int(np.interp(te, t, cols[f"v(eq{k})"]) > vdd / 2) for k in range(8)]
    return np.array(dq), np.array(eq), edges


def compare(tx, dq, eq):
    """Errors against the transmitted sequence: (data errors, edge errors, bits, latency)

    Received bit m is transmitted bit m - L, with L the one latency that fits settling bits 32..63
    best and the contract's polarity, never a sequence synchronised on the received bits."""
    best = None
    for lat in range(0, 80):
        ns = np.arange(N_SETTLE // 2, N_SETTLE)
        ms = ns + lat
        if ms.max() >= len(dq):
            break
        miss = int(np.sum(dq[ms] != tx[ns]))
        if best is None or miss < best[0]:
            best = (miss, lat)
    if best is None:
        raise SimError("too few received bits to fix the latency in the settling bits")
    lat = best[1]
    checked = np.arange(N_SETTLE, N_SETTLE + N_CHECK)
    ms = checked + lat
    have = ms < len(dq)
    errors = int(np.sum(dq[ms[have]] != tx[checked[have]]))
    # count edge samples between two equal data bits
    m_in = ms[have][:-1]
    same = dq[m_in] == dq[m_in + 1]
    edge_errors = int(np.sum(eq[m_in][same] != dq[m_in][same]))
    return errors, edge_errors, int(have.sum()), lat


def phase_errors(t, vd, tq, t_first, t_to):
    """Data crossings against the nearest edge-clock crossing (UI)"""
    tc = crossings(t, vd)
    tc = tc[(tc >= t_first) & (tc <= t_to)]
    if len(tc) == 0 or len(tq) < 2:
        raise SimError("no data or edge-clock crossings to measure the phase")
    idx = np.clip(np.searchsorted(tq, tc), 1, len(tq) - 1)
    near = np.where(np.abs(tq[idx] - tc) < np.abs(tq[idx - 1] - tc), tq[idx], tq[idx - 1])
    return tc, (tc - near) / UI


def pullin(tc, err, t_data, locked_ref):
    """First bit after which the 8-transition mean phase stays within 0.1 UI of lock"""
    if len(err) < PULLIN_AVG:
        raise SimError("too few transitions to measure pull-in")
    avg = np.convolve(err, np.ones(PULLIN_AVG) / PULLIN_AVG, mode="valid")
    off = np.abs(avg - locked_ref) > PULLIN_TOL
    last_bad = np.nonzero(off)[0]
    k = 0 if len(last_bad) == 0 else last_bad[-1] + 1
    if k >= len(avg):
        return float("inf")
    t_in = tc[k + PULLIN_AVG - 1]
    return int(math.ceil((t_in - t_data) / UI))


def lane_view(t, vd, tq, t_data, delay):
    """Eye and pull-in of a lane run, transistor or model"""
    t_a = t_data + N_SETTLE * UI + delay
    t_b = t_a + N_CHECK * UI
    width, height, _, _ = eye(t, vd, t_data + delay, UI, t_a, t_b)
    tc, perr = phase_errors(t, vd, tq, t_data + delay, t_b)
    locked_ref = float(np.median(perr[tc >= t_a]))
    return width, height, pullin(tc, perr, t_data + delay, locked_ref), perr[0], locked_ref


def quadrature(cols, t_a, t_b):
    """Mean lag of CKQ' behind CKI' at the latches, minus 0.5 UI"""
    ti = clock_edges(cols, t_a, t_b, CKI_LATCH, "rise")
    tq = clock_edges(cols, t_a, t_b + UI, CKQ_LATCH, "rise")
    if len(ti) < 4 or len(tq) < 4:
        raise SimError("too few latch clock edges to measure the quadrature")
    k = np.searchsorted(tq, ti)
    ok = k < len(tq)
    return float(np.mean(tq[k[ok]] - ti[ok]) / UI - 0.5)


def dither(cols, t_a, t_b):
    """Dither of CKI' at the latches (UIpp)"""
    return dither_of(clock_edges(cols, t_a, t_b, CKI_LATCH, "rise"))


def dither_of(times):
    """Peak-to-peak residual against a straight-line fit (UI)"""
    if len(times) < 8:
        raise SimError("too few clock edges to measure the dither")
    n = np.arange(len(times))
    res = times - np.polyval(np.polyfit(n, times, 1), n)
    return float((res.max() - res.min()) / UI)


def eye_plot(t, v, t0, t_a, t_b, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    sel = (t >= t_a) & (t <= t_b)
    ph = ((t[sel] - t0) / UI) % 2.0
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.plot(ph, v[sel] * 1e3, ",", alpha=0.5, color="tab:blue")
    ax.set_xlabel("time (UI, folded over 2 UI)")
    ax.set_ylabel("la output, differential (mV)")
    ax.set_title(title, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def pwl_alter(name, pts, sign, vcm):
    """alter command that gives a PWL source new points"""
    return f"alter @{name}[pwl] = [ {pwl_body(pts, sign, vcm)} ]"


def transistor_lane(corner, vdd, codes, work, delay_est):
    """Transistor lane on codes (band, integ, os): figures and samples

    One run: the idle part ends at T_IDLE, the data is then placed from the clock's phase there and
    the input's predicted delay (delay_est, pad step plus la), and the run goes on."""
    vcm = term_vcm(vdd)
    log(f"lane codes: band {codes[0]} integ {codes[1]} os {codes[2]} shift {SHIFT_CODE}; "
        f"source common mode {vcm:.3f} V")
    tx_bits = prbs(N_SETTLE + N_CHECK + N_TAIL, 7, SEED)
    first = tx_bits.index(1)
    t_max = T_IDLE + T_LEAD + 2 * (first + 4) * UI + delay_est + len(tx_bits) * UI

    # idle part
    # The idle source holds one corner just after T_IDLE: the source then takes its breakpoints
    # from the data's points once they are altered in.
    idle = source_pwl([], 0.0, t_max)
    idle.insert(1, (T_IDLE + T_ARM, idle[0][1]))
    log(f"lane run: {T_IDLE * 1e9:.1f} ns of idle input, then {len(tx_bits)} bits of PRBS7 through "
        "the whole transistor lane (the longest step)")
    c0 = cpu()
    run = Session("lane", lane_deck(f"lane at {corner}", vdd, vcm, codes, idle))
    for line in SETUP:
        run.command(line)
    run.command("save " + " ".join(PROBES))
    run.command(f"stop when time = {T_IDLE * 1e9:.4f}n")
    run.command(f"tran 10p {t_max * 1e9:.4f}n 0 20p")
    cols = run.columns("_idle.dat", T_IDLE, ["v(xrx.ckqp)", "v(xrx.ckqn)"])
    f_free = frequency(cols, T_IDLE - T_FREQ, T_IDLE, "xrx.ckq")
    tq = clock_edges(cols, T_IDLE - T_FREQ, T_IDLE, "xrx.ckq")
    half = 0.5 / f_free

    # data part
    # Place the first transition PHASE_START_UI from an edge-clock crossing, the farthest point
    # from lock.
    k = math.ceil((T_IDLE + T_LEAD + first * UI + delay_est - tq[-1]) / half)
    t_arrive = tq[-1] + k * half + PHASE_START_UI * half
    t_data = t_arrive - delay_est - first * UI - EDGE / 2
    t_stop = t_data + len(tx_bits) * UI
    pts = source_pwl(tx_bits, t_data, t_stop)
    if pts[1][0] <= T_IDLE + T_ARM or t_stop > t_max:
        raise SimError("the lane's data does not fit between its idle part and the run's end")
    run.command(pwl_alter("vsp", pts, +1, vcm))
    run.command(pwl_alter("vsn", pts, -1, vcm))
    run.command(f"stop when time = {t_stop * 1e9:.4f}n")
    run.command("resume")
    cols = run.columns(".dat", t_stop, PROBES)
    run.close()
    log(f"cpu lane: {cpu() - c0:.1f} s")
    t = cols["time"]

    # input delay
    tcd = crossings(t, cols["v(xrx.dp)"] - cols["v(xrx.dn)"])
    tcd = tcd[tcd > t_data + first * UI]
    if len(tcd) == 0:
        raise SimError("the data never crossed at the amplifier output")
    delay = tcd[0] - (t_data + first * UI + EDGE / 2)
    log(f"input delay {delay * 1e12:.1f} ps (placed on {delay_est * 1e12:.1f} ps)")
    if abs(delay - delay_est) > DELAY_TOL:
        raise SimError(f"the input delay {delay * 1e12:.1f} ps is {DELAY_TOL * 1e12:.0f} ps or more "
                       f"from the {delay_est * 1e12:.1f} ps predicted by the pad step and the la")

    dq, eq, _ = sample_words(cols, vdd, t_data)
    errors, edge_errors, nbits, lat = compare(np.array(tx_bits), dq, eq)

    vd = cols["v(xrx.dp)"] - cols["v(xrx.dn)"]
    tq_all = clock_edges(cols, 0.0, t_stop, "xrx.ckq")
    width, height, pull, start_ph, locked_ref = lane_view(t, vd, tq_all, t_data, delay)
    t_a = t_data + N_SETTLE * UI + delay
    t_b = t_a + N_CHECK * UI

    # measure energy over the checked bits
    sel = (t >= t_a) & (t <= t_b)
    p_mw = -np.trapezoid(cols["i(vdd)"][sel], t[sel]) / (t_b - t_a) * vdd * 1e3
    eye_plot(t, vd, t_data + delay, t_a, t_b, work / f"eye_la_{corner}.png",
             f"Thurlo lane, la output, {corner}: 127 checked bits of PRBS7 "
             f"(model/run.py --lane)\nwidth {width:.3f} UI, height {height * 1e3:.0f} mV")
    log(f"latency {lat} bits, data errors {errors}, edge errors {edge_errors}, "
        f"start phase {start_ph:+.3f} UI, locked phase {locked_ref:+.3f} UI, power {p_mw:.2f} mW")
    figures = {
        "freq_error_pct": 100.0 * (f_free / F_TARGET - 1.0),
        "errors": errors + edge_errors, "data_errors": errors, "edge_errors": edge_errors,
        "bits": nbits, "eye_width_ui": width, "eye_height_mv": height * 1e3,
        "energy_pj_per_bit": p_mw * 1e-3 / BITRATE * 1e12, "power_mw": p_mw,
        "pullin_bit": pull, "start_phase_ui": start_ph,
        "quad_err_ui": quadrature(cols, t_a, t_b), "dither_uipp": dither(cols, t_a, t_b),
    }

    # replay words: whole words of received bits that carry the transmitted sequence
    # The run goes on past the sequence's last bit so that the demux flushes it; bits sampled after
    # that are the source's steady end, not PRBS7, and the logic's checker would count them.
    n_replay = (lat + len(tx_bits)) // 16 * 16
    return figures, dq[:n_replay], eq[:n_replay]


# real-number model

def prepare(args):
    """Parameters at the corner and the model build"""
    import measure
    work = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    params = measure.measure_all(vdd)
    path = work / "params.txt"
    measure.write_params(params, path)
    exe = rnm.build(work)
    base = {"params": path, "seed": 1, "pattern": 31 if args.pattern == "prbs31" else 7,
            "ppm": args.ppm, "amp": args.amp}
    return work, vdd, params, exe, base


def bringup(exe, work, base, tag, **extra):
    figs, lines, fails = rnm.run(exe, work, tag, **{**base, "mode": "bringup", **extra})
    locked, lock_us, band, integ, os_code = rnm.need(
        figs, ["locked", "lock_us", "band", "integ", "os"], tag)
    return figs, (int(band), int(integ), int(os_code)), fails


def model_lane(exe, work, base, codes, start_ui):
    """Model twin of the lane: same codes and start phase

    The lane's start phase lies in [-0.5, 0.5] UI of its nearest edge-clock crossing; the model
    counts it in half-periods after the crossing before, in [0, 1)."""
    dump = work / "model_lane.dump"
    figs, _, fails = rnm.run(exe, work, "lane", **{**base, "pattern": 7, "amp": 1.0, "mode": "lane",
                                                   "band": codes[0], "integ": codes[1],
                                                   "os": codes[2], "dump": dump,
                                                   "start_ui": f"{round(start_ui, 4) % 1.0:.4f}"})
    if not dump.is_file():
        raise rnm.ModelError(f"the model's lane run wrote no {dump.name}")
    head, t, vd, tq = read_dump(dump)
    width, height, pull, start_ph, _ = lane_view(t, vd, tq, head["t_data"], head["la_delay"])
    # take edge-clock crossings of one direction
    t_a = head["t_data"] + N_SETTLE * UI + head["la_delay"]
    one_way = tq[::2]
    dith = dither_of(one_way[(one_way >= t_a) & (one_way <= t_a + N_CHECK * UI)])
    log(f"model lane: width {width:.3f} UI, height {height * 1e3:.0f} mV, pull-in bit {pull}, "
        f"start phase {start_ph:+.3f} UI, dither {dith:.3f} UIpp")
    return width, height, pull, dith, fails


def input_delay(params):
    """Source edge to la output crossing: the pad step's 50 % point plus the la's delay"""
    import measure
    return measure.step_time(params["pad_step_v"], 0.5) + params["la_delay_ps"] * 1e-12


def read_dump(path):
    """Model lane dump: '# NAME S' header, 'v T V' la output, 'q T' edge-clock crossings"""
    head, t, v, tq = {}, [], [], []
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "#" and len(w) == 3:
            head[w[1]] = float(w[2])
        elif w[0] == "v" and len(w) == 3:
            t.append(float(w[1]))
            v.append(float(w[2]))
        elif w[0] == "q" and len(w) == 2:
            tq.append(float(w[1]))
        elif w[0] != "#":
            raise rnm.ModelError(f"{path.name}: unparsed line '{line[:60]}'")
    for key in ("t_data", "la_delay"):
        if key not in head:
            raise rnm.ModelError(f"{path.name} gives no {key}")
    if len(t) < 100 or len(tq) < 10:
        raise rnm.ModelError(f"{path.name} holds too few samples")
    return head, np.array(t), np.array(v), np.array(tq)


def jtol_step(freq):
    """First sweep step: 0.05 UIpp at 10 MHz and above, growing as 1 / f below"""
    return 0.05 * max(1.0, round(10e6 / freq))


def jtol(exe, work, base, freq, steps=40, step_uipp=None, periods=None):
    """Largest SJ amplitude at freq below which every amplitude's error-rate estimate is <= 1e-12

    A sweep where every amplitude passes runs again with a step ten times larger, up to
    JTOL_CEILING_UIPP; a tolerance beyond it is an error."""
    step = step_uipp or jtol_step(freq)
    periods = periods or (3 if freq < 1e6 else 10)
    fails = []
    grown = 0
    while True:
        tag = f"jtol_{freq / 1e6:g}mhz" + (f"_grown{grown}" if grown else "")
        # set the run's end after bring-up and every amplitude
        tmax_us = max(400.0, 100.0 + steps * (periods + 2) / freq * 1e6)
        figs, lines, f = rnm.run(exe, work, tag, **{**base, "mode": "jtol", "sj_hz": freq,
                                                    "sj_step_uipp": step, "sj_steps": steps,
                                                    "sj_periods": periods, "tmax_us": f"{tmax_us:.0f}"})
        fails += f
        if figs.get("locked") == 0:
            log(f"{tag}: no lock, so no tolerance is measured")
            return None, None, fails, step
        points = []
        for line in lines:
            if line.startswith("jtol_point"):
                kv = dict(w.split("=") for w in line.split()[1:])
                points.append((float(kv["uipp"]), float(kv["ber"]), float(kv["margin_ui"])))
        if len(points) != steps:
            raise rnm.ModelError(f"model run {tag} printed {len(points)} jtol points, not {steps}")
        best, margin = 0.0, None
        for uipp, ber, m in sorted(points):
            if ber > JTOL_BER:
                break
            best, margin = uipp, m
        top = steps * step
        if best < top - 1e-9:
            log(f"{tag}: {best:g} UIpp at a step of {step:g} UIpp")
            return best, margin, fails, step
        if top >= JTOL_CEILING_UIPP - 1e-9:
            raise rnm.ModelError(f"{tag}: every amplitude up to {top:g} UIpp passed, the sweep's "
                                 f"ceiling ({JTOL_CEILING_UIPP:g} UIpp)")
        log(f"{tag}: every amplitude up to {top:g} UIpp passed; the sweep goes on at ten times the step")
        step = min(10.0 * step, JTOL_CEILING_UIPP / steps)
        grown += 1


def scan_amp(params):
    """Source scale for SCAN_PAD_MVPPD at the pads"""
    return SCAN_PAD_MVPPD * 1e-3 / float(np.ravel(params["pad_step_v"])[-1])


def scan_options(params):
    """Margin scan stress and configuration"""
    return {"amp": f"{scan_amp(params):.5f}", "sj_hz": SCAN_SJ_HZ, "sj_uipp": SCAN_SJ_UIPP,
            "scan_s": SCAN_S, "scan_d": SCAN_D, "scan_j": f"{SCAN_J[0]},{SCAN_J[1]}",
            "scan_step": SCAN_STEP, "scan_sh": f"{SCAN_SH[0]},{SCAN_SH[1]}"}


def scan_points(lines, tag):
    """Scan points in index order"""
    pts = []
    for line in lines:
        if line.startswith("scan_point "):
            pts.append({k: int(v) for k, v in (w.split("=") for w in line.split()[1:])})
    if not pts:
        raise rnm.ModelError(f"model run {tag} printed no scan_point line")
    return sorted(pts, key=lambda p: p["idx"])


def scan_map(pts):
    """Threshold x shift array of error counts"""
    js = sorted({p["j"] for p in pts})
    shs = sorted({p["shift"] for p in pts})
    z = np.full((len(js), len(shs)), -1, dtype=int)
    for p in pts:
        z[js.index(p["j"]), shs.index(p["shift"])] = p["errors"]
    if (z < 0).any():
        raise rnm.ModelError("the margin map misses points")
    return z, js, shs


def map_axes(ax, z, os_codes, shs, full, title):
    im = ax.imshow(np.asarray(z, dtype=float) / full, origin="lower", aspect="auto", cmap="viridis",
                   vmin=0, vmax=1, extent=(shs[0] - 0.5, shs[-1] + 0.5, -0.5, len(os_codes) - 0.5))
    ax.set_yticks(range(len(os_codes)))
    ax.set_yticklabels([str(o) for o in os_codes])
    ax.set_xlabel("shift code (8: the data clocks' centre)")
    ax.set_ylabel("os code (threshold)")
    ax.set_title(title, fontsize=8)
    return im


def margin_map(exe, work, base, params, corner):
    """Margin map in the model under stress: map, PNG and figures"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figs, lines, fails = rnm.run(exe, work, "scan", **{**base, "mode": "scan", **scan_options(params)})
    if figs.get("locked") == 0:
        log("scan: no lock, so no margin map is measured")
        return {"scan_points": None, "scan_error_free_points": None, "scan_full_points": None}, fails
    pts = scan_points(lines, "scan")
    z, js, shs = scan_map(pts)
    full = 16 * SCAN_D
    os_codes = [next(p["os"] for p in pts if p["j"] == j) for j in js]
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    im = map_axes(ax, z, os_codes, shs, full,
                  f"Thurlo margin map, model, {corner} (model/run.py --model)\n"
                  f"{SCAN_PAD_MVPPD:g} mVppd at the pads, {SCAN_SJ_UIPP:g} UIpp SJ at "
                  f"{SCAN_SJ_HZ / 1e6:g} MHz")
    fig.colorbar(im, ax=ax, label=f"errors / {full} bits (1: full scale)")
    fig.tight_layout()
    fig.savefig(work / f"scan_model_{corner}.png")
    plt.close(fig)
    log("margin map (rows os " + ", ".join(map(str, os_codes)) + "; shifts "
        f"{shs[0]}..{shs[-1]}):\n" + "\n".join("#   " + " ".join(f"{e:2d}" for e in row) for row in z))
    return {"scan_points": int(z.size), "scan_error_free_points": int(np.sum(z == 0)),
            "scan_full_points": int(np.sum(z == full))}, fails


def trace_plot(path, png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[0] < 2:
        raise rnm.ModelError(f"{path} holds no training trace")
    fig, axs = plt.subplots(3, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    for ax, col, name in zip(axs, (1, 2, 3), ("state", "band", "integ")):
        ax.step(rows[:, 0], rows[:, col], where="post")
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    axs[-1].set_xlabel("time from reset (us)")
    axs[0].set_title(f"Thurlo bring-up in the model, {corner} (model/run.py --model --trace)", fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def model_bench(args):
    import measure
    corner = env("SIGNOFF_CORNER")
    work, vdd, params, exe, base = prepare(args)
    fails = []
    extra = {"trace": work / "trace.txt"} if args.trace else {}
    figs, codes, f = bringup(exe, work, base, "bringup", **extra)
    fails += f
    if args.trace:
        trace_plot(work / "trace.txt", work / f"training_{corner}.png", corner)

    # band search sweep
    r3 = []
    for k, shift in enumerate(np.arange(-R3_SPAN_PCT, R3_SPAN_PCT + 1e-9, R3_STEP_PCT)):
        fg, cd, f = bringup(exe, work, base, f"r3_{k}", fshift_pct=f"{shift:.3f}")
        fails += f
        r3.append((shift, fg["locked"], fg["lock_us"], cd[1]))
    worst = max(r3, key=lambda r: abs(r[3] - 64))
    log("band-search sweep (fshift %, locked, lock us, integ): "
        + "; ".join(f"{s:+.2f} {int(lk)} {lu:.1f} {ig}" for s, lk, lu, ig in r3))

    # offset trims at full and 40 mVppd
    pad_pp = float(np.ravel(params["pad_step_v"])[-1])     # settled pad swing
    trims = []
    for amp in (args.amp, TRIM_LOW_MVPPD * 1e-3 / pad_pp):
        for sign in (+1, -1):
            tag = f"trim_{'lo' if amp < args.amp else 'full'}_{'p' if sign > 0 else 'n'}"
            fg, cd, f = bringup(exe, work, {**base, "amp": f"{amp:.5f}"}, tag,
                                offset_mv=sign * TRIM_PLANT_MV)
            fails += f
            resid = params["la_os0_mv"] + sign * TRIM_PLANT_MV + cd[2] * params["la_lsb_mv"]
            trims.append((tag, fg["locked"], cd[2], resid))
    log("offset trims (case, locked, os, residual mV): "
        + "; ".join(f"{t} {int(lk)} {o} {r:+.2f}" for t, lk, o, r in trims))

    # junction ramp at the worst landing
    # F(T) is measured at both ends of the range and taken as linear between them.
    fg_w, cd_w, f = bringup(exe, work, base, "worst", fshift_pct=f"{worst[0]:.3f}")
    fails += f
    f_t = measure.dfdt_points(vdd, cd_w[0], cd_w[1], [t for t in (RAMP_T0, RAMP_T1)
                                                      if t != float(env("SIGNOFF_TEMP"))])
    f_c = f_t[float(env("SIGNOFF_TEMP"))]
    ft = ",".join(f"{t:g}:{f / f_c:.6f}" for t, f in sorted(f_t.items()))
    dfdt = (f_t[RAMP_T1] - f_t[RAMP_T0]) / f_c / (RAMP_T1 - RAMP_T0) * 1e6
    log(f"F(T) at band {cd_w[0]}, integ {cd_w[1]}: " + ", ".join(
        f"{t:g} C {f / 1e6:.3f} MHz" for t, f in sorted(f_t.items())))
    fg, _, f = rnm.run(exe, work, "ramp", **{**base, "mode": "ramp", "fshift_pct": f"{worst[0]:.3f}",
                                             "t0_c": RAMP_T0, "t1_c": RAMP_T1, "ramp_us": RAMP_US,
                                             "ramp_back": 1, "ft": ft})
    fails += f
    if fg.get("locked") == 0:
        log("ramp: no lock at its start, so no ramp is measured")
        ramp_locked, ramp_errors, imin, imax = 0, None, None, None
    else:
        ramp_locked, ramp_errors, imin, imax = rnm.need(fg, ["ramp_locked", "ramp_errors", "integ_min",
                                                              "integ_max"], "ramp")

    # stalled oscillator
    t_stall = figs["lock_us"] + STALL_US[0]
    fg, _, f = bringup(exe, work, base, "stall", stall_us=f"{t_stall:.2f},{t_stall + STALL_US[1]:.2f}",
                       tmax_us=f"{t_stall + STALL_US[1] + 80:.1f}")
    fails += f
    stall_ok = fg["locked"]

    # jitter tolerance
    jt, jt_margin, f, _ = jtol(exe, work, base, args.jtol)
    fails += f

    # margin map
    scan, f = margin_map(exe, work, base, params, corner)
    fails += f
    for line in fails:
        log(line)

    name = "jtol_10mhz_uipp" if abs(args.jtol - 10e6) < 1 else f"jtol_{args.jtol / 1e6:g}mhz_uipp"
    out = {
        "locked": figs["locked"], "lock_us": figs["lock_us"],
        "band": codes[0], "integ": codes[1], "os": codes[2],
        name: jt, "jtol_margin_pct": None if jt is None else 100.0 * (jt / JTOL_ROW_UIPP - 1.0),
        "jtol_least_margin_ui": None if jt is None else jt_margin if jt_margin is not None else float("nan"),
        "r3_locked_min": min(r[1] for r in r3), "r3_lock_us_max": max(r[2] for r in r3),
        "r3_integ_min": min(r[3] for r in r3), "r3_integ_max": max(r[3] for r in r3),
        "trim_locked_min": min(t[1] for t in trims),
        "trim_residual_mv": max(abs(t[3]) for t in trims),
        "dfdt_ppm_per_k": dfdt, "ramp_locked": ramp_locked, "ramp_errors": ramp_errors,
        "ramp_integ_min": imin, "ramp_integ_max": imax, "stall_recovered": stall_ok,
        **scan, "assert_failures": len(fails),
    }
    for key in ("la_gain_db", "la_bw_mhz", "la_lsb_mv", "la_os0_mv", "la_noise_mv_rms", "ff_clkq_ps",
                "ff_aperture_ps", "vote_df_pct", "vote_latency_ps", "shift_step_ps", "quad_err_ui"):
        out[f"p_{key}"] = params[key]
    print_figures(out)


def jtol_curve_bench(args):
    """Jitter tolerance curve"""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    corner = env("SIGNOFF_CORNER")
    work, vdd, params, exe, base = prepare(args)
    figs, codes, fails = bringup(exe, work, base, "bringup")
    curve = []
    for freq in JTOL_CURVE_HZ:
        jt, _, f, step = jtol(exe, work, base, freq)
        if jt is None:
            raise rnm.ModelError(f"jtol at {freq / 1e6:g} MHz: no lock")
        fails += f
        curve.append((freq, jt, step))
        log(f"jtol at {freq / 1e6:g} MHz: {jt:.3f} UIpp (sweep step {step:g} UIpp)")
    for line in fails:
        log(line)
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    ax.loglog([c[0] / 1e6 for c in curve], [c[1] for c in curve], "o-", label=f"model, {corner}")
    ax.loglog([10], [JTOL_ROW_UIPP], "rv", label="row: 0.3 UIpp at 10 MHz")
    ax.set_xlabel("sinusoidal jitter frequency (MHz)")
    ax.set_ylabel("tolerance (UIpp), error-rate estimate 1e-12")
    ax.set_title(f"Thurlo jitter tolerance, {corner}, 0.01 UI rms random jitter "
                 "(model/run.py --jtol-curve)", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(work / f"jtol_curve_{corner}.png")
    plt.close(fig)
    out = {"locked": figs["locked"], "band": codes[0], "integ": codes[1], "os": codes[2]}
    for freq, jt, step in curve:
        out[f"jtol_{freq / 1e3:g}khz_uipp"] = jt
        out[f"jtol_{freq / 1e3:g}khz_step_uipp"] = step
    out["assert_failures"] = len(fails)
    print_figures(out)


def replay(work, dq, eq):
    """Lane DQ/EQ words through the compiled logic"""
    words = work / "lane_words.txt"
    with open(words, "w") as fh:
        for k in range(len(dq) // 8):
            d = sum(int(b) << i for i, b in enumerate(dq[8 * k:8 * k + 8]))
            e = sum(int(b) << i for i, b in enumerate(eq[8 * k:8 * k + 8]))
            fh.write(f"{d:02x} {e:02x}\n")
    exe = rnm.build(work, [ROOT / "tb" / "replay.sv", *sorted((ROOT / "rtl").glob("*.sv"))], "replay",
                    ["--sched-zero-delay"])
    proc = subprocess.run([str(exe), f"+words={words}"], capture_output=True, text=True, cwd=work)
    (work / "replay.out").write_text(proc.stdout + proc.stderr)
    figs = {m[1]: float(m[2]) for m in
            re.finditer(r"(?m)^(replay_\w+) = ([-+0-9.eE]+)\s*$", proc.stdout)}
    if proc.returncode != 0:
        raise rnm.ModelError(f"the replay exited {proc.returncode} (output replay.out)")
    return rnm.need(figs, ["replay_sync", "replay_errors", "replay_bits", "replay_late",
                           "replay_early"], "replay")


def lane_bench(args):
    corner = env("SIGNOFF_CORNER")
    work, vdd, params, exe, base = prepare(args)
    figs, codes, fails = bringup(exe, work, base, "bringup")
    if figs["locked"] != 1:
        raise rnm.ModelError("the model did not lock at this corner: the lane has no codes")
    lane, dq, eq = transistor_lane(corner, vdd, codes, work, input_delay(params))
    m_width, m_height, m_pull, m_dither, f = model_lane(exe, work, base, codes, lane["start_phase_ui"])
    fails += f
    sync, r_err, r_bits, late, early = replay(work, dq, eq)
    for line in fails:
        log(line)
    out = {"band": codes[0], "integ": codes[1], "os": codes[2], **lane,
           "width_ratio": m_width / lane["eye_width_ui"],
           "height_ratio": m_height * 1e3 / lane["eye_height_mv"],
           "pullin_ratio": m_pull / lane["pullin_bit"] if lane["pullin_bit"] > 0 else float("nan"),
           "model_pullin_bit": m_pull, "model_dither_uipp": m_dither, "replay_sync": sync, "replay_errors": r_err,
           "replay_bits": r_bits, "replay_late": late, "replay_early": early,
           "assert_failures": len(fails)}
    print_figures(out)


def print_figures(out):
    """Figures as `name = number` lines

    A figure left unmeasured (None) by a lane that never locked is logged, not printed, so that its
    row fails."""
    for key, value in out.items():
        if value is None:
            log(f"not measured: {key}")
            continue
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")


def positive(text):
    value = float(text)
    if not value > 0 or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a positive number, not {text}")
    return value


def finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"must be a finite number, not {text}")
    return value


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    mode = ap.add_mutually_exclusive_group(required=True)
    mode.add_argument("--model", action="store_true", help="the model bench")
    mode.add_argument("--lane", action="store_true", help="the lane bench")
    mode.add_argument("--jtol-curve", action="store_true", help="the jitter-tolerance curve bench")
    ap.add_argument("--jtol", type=positive, default=10e6, metavar="FREQ",
                    help="jitter-tolerance frequency in Hz (default 10e6)")
    ap.add_argument("--ppm", type=finite, default=0.0, help="the bench reference's offset in ppm")
    ap.add_argument("--pattern", choices=["prbs7", "prbs31"], default="prbs7")
    ap.add_argument("--amp", type=positive, default=1.0,
                    help="source amplitude against the lane's 800 mVppd EMF")
    ap.add_argument("--trace", action="store_true", help="write a training-trace PNG")
    args = ap.parse_args()
    if not JTOL_HZ[0] <= args.jtol <= JTOL_HZ[1]:
        ap.error(f"--jtol takes {JTOL_HZ[0]:g} to {JTOL_HZ[1]:g} Hz, not {args.jtol:g}")
    # MeasureError is caught as a SimError
    try:
        if args.model:
            model_bench(args)
        elif args.jtol_curve:
            jtol_curve_bench(args)
        else:
            lane_bench(args)
    except (SimError, rnm.ModelError, ValueError, KeyError, OSError) as exc:
        print(f"model/run.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
