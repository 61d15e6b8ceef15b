#!/usr/bin/env python3
"""Thurlo trim bench: the logic's offset trim in the model at one corner."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import measure  # noqa: E402
import rnm  # noqa: E402
from ngspice import UI, F_TARGET, SimError, env, term_vcm  # noqa: E402
from run import TRIM_PLANT_MV, TRIM_LOW_MVPPD, log, print_figures  # noqa: E402

# The loop only has to lock before the trim, so it runs on its design targets, the same at every
# corner, each at its budget's limit where it has one; the model bench measures it at the corner.
LOOP = {
    "ff_clkq_ps": 110.0,             # above the 90-104 ps measured at the corners
    "ff_aperture_ps": 0.10 * UI * 1e12,
    "vote_df_pct": 1.7,
    "vote_latency_ps": UI * 1e12,
    "vote_tau_ps": 550.0,            # 541-573 ps measured at the corners
    "f_rest_ratio": 1.0,
    "shift_step_ps": UI / 32 * 1e12,
    "quad_err_ui": 0.0,
}
BAND_RATIO, INTEG_SPAN, BAND_TARGET = 1.02, 0.08, 16   # 531.25 MHz at band 16, integ ~64


def band_plan():
    """F(band, 0), F(band, 64) and F(band, 127) in MHz on equal ratio steps, integ 64 left
    unmeasured (0: the model takes the line from integ 0 to 127)."""
    f0 = [F_TARGET / 1e6 / (1 + INTEG_SPAN / 2) * BAND_RATIO ** (b - BAND_TARGET) for b in range(32)]
    return f0, [0.0] * 32, [f * (1 + INTEG_SPAN) for f in f0]


def timed(group, fn, *args):
    c0 = measure.cpu()
    out = fn(*args)
    log(f"cpu {group}: {measure.cpu() - c0:.1f} s")
    return out


def parameters(vdd):
    """The pad step and la measured at the corner, the loop at its design targets."""
    vcm = timed("vcm", term_vcm, vdd)
    step = timed("pad_step", measure.pad_step, vdd, vcm)
    la = timed("la", measure.la, vdd, vcm, step)
    f0, f64, f127 = band_plan()
    d = {"temp_c": float(env("SIGNOFF_TEMP")), "vdd": vdd, "ui_ps": UI * 1e12,
         "pad_dt_ps": measure.DT_PAD * 1e12, "pad_step_v": list(step),
         **{k: la[k] for k in ("la_gain_db", "la_bw_mhz", "la_swing_v", "la_delay_ps", "la_lsb_mv",
                               "la_os0_mv", "la_noise_mv_rms")},
         **LOOP, "band_f_i0_mhz": f0, "band_f_i64_mhz": f64, "band_f_i127_mhz": f127}
    log(f"pad step final {step[-1]:.4f} V; la {d['la_gain_db']:.2f} dB, {d['la_bw_mhz']:.0f} MHz, "
        f"LSB {d['la_lsb_mv']:+.4f} mV, own offset {d['la_os0_mv']:+.4f} mV, noise "
        f"{d['la_noise_mv_rms']:.4f} mV rms")
    return d


def main():
    try:
        work = Path(env("SIGNOFF_DIR"))
        vdd = float(env("SIGNOFF_VDD"))
        params = parameters(vdd)
        path = work / "params.txt"
        measure.write_params(params, path)
        exe = timed("build", rnm.build, work)

        # planted offsets of both signs, at the full eye and at 40 mVppd at the pad
        c0 = measure.cpu()
        low = TRIM_LOW_MVPPD * 1e-3 / params["pad_step_v"][-1]
        cases, fails = [], []
        for amp in (1.0, low):
            for sign in (+1, -1):
                tag = f"trim_{'full' if amp == 1.0 else 'lo'}_{'p' if sign > 0 else 'n'}"
                log(f"{tag}: amplitude {amp:.5f}, {sign * TRIM_PLANT_MV:+g} mV planted")
                figs, _, f = rnm.run(exe, work, tag, params=path, seed=1, pattern=7, ppm=0.0,
                                     amp=f"{amp:.5f}", mode="trim", offset_mv=sign * TRIM_PLANT_MV)
                fails += f
                trimmed, t_us, os_code = rnm.need(figs, ["trimmed", "trim_us", "os"], tag)
                resid = params["la_os0_mv"] + sign * TRIM_PLANT_MV + os_code * params["la_lsb_mv"]
                cases.append((tag, int(trimmed), t_us, int(os_code), resid))
        log(f"cpu model runs: {measure.cpu() - c0:.1f} s")
        log("trims (case, trimmed, us, os, residual mV): "
            + "; ".join(f"{t} {k} {u:.1f} {o} {r:+.2f}" for t, k, u, o, r in cases))
        for line in fails:
            log(line)
    except (SimError, rnm.ModelError, ValueError, KeyError, OSError) as exc:
        print(f"model/trim.py: {exc}", file=sys.stderr)
        return 1
    print_figures({
        "trimmed_min": min(c[1] for c in cases),
        "trim_residual_mv": max(abs(c[4]) for c in cases),
        "trim_us_max": max(c[2] for c in cases),
        "assert_failures": len(fails),
        "p_la_lsb_mv": params["la_lsb_mv"], "p_la_os0_mv": params["la_os0_mv"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
