"""Channel pulse against an FFT of the Touchstone"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "channel"))
from fit import read_touchstone  # noqa: E402  (same checks of the Touchstone as the fit)

UI = 941.18e-12
T_EDGE = 120e-12
T_START = 100e-12
EMF = 0.8            # V, differential EMF step
F_MARK = 531.25e6
T_STOP = 8e-9
DT = 2.5e-12


def fail(message):
    print(f"pulse_check.py: {message}", file=sys.stderr)
    sys.exit(1)


def read_pulse(path):
    if not path.is_file():
        fail(f"{path}: missing (benches/channel.sp writes it with wrdata)")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        fail(f"{path}: unreadable ({error})")
    if data.ndim != 2 or data.shape[1] < 2 or len(data) < 100:
        fail(f"{path}: expected two columns (time, vd) and >= 100 rows")
    t, v = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(np.diff(t) > 0)):
        fail(f"{path}: non-finite values or time not rising")
    if t[-1] < T_STOP * 0.999:
        fail(f"{path}: ends at {t[-1]*1e9:.3f} ns, before {T_STOP*1e9:g} ns")
    return t, v


def read_spice_loss(path):
    if not path.is_file():
        fail(f"{path}: missing (the bench's ngspice log)")
    found = re.findall(r"(?m)^loss_531_db = (\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        fail(f"{path}: expected one line 'loss_531_db = number', found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        fail(f"{path}: loss_531_db is {found[0]}")
    return value


def fft_pulse(ntwk):
    f = ntwk.f
    step = f[1] - f[0]
    if not (np.allclose(np.diff(f), step, rtol=1e-6) and abs(f[0] - step) < 1e-3 * step):
        fail(f"{ntwk.name}: the FFT needs a uniform grid starting one step above DC")
    # S21 taken to DC by scikit-rf's extrapolation
    full = ntwk.extrapolate_to_dc(kind="cubic")
    s21 = full.s[:, 1, 0]
    fk = full.f
    # trapezoid: rectangle of width (flat + edge) convolved with a rectangle of width edge (area 1)
    width = UI
    centre = T_START + T_EDGE + (UI - T_EDGE) / 2
    spectrum = EMF * width * np.sinc(fk * width) * np.sinc(fk * T_EDGE) * np.exp(-2j * math.pi * fk * centre)
    # through S21 into a matched load, inverse FFT zero-padded to DT steps
    out = s21 * spectrum / 2
    n_time = int(round(1 / (step * DT)))
    n_freq = n_time // 2 + 1
    padded = np.zeros(n_freq, complex)
    padded[: len(out)] = out
    v = np.fft.irfft(padded, n_time) / DT          # continuous-time amplitude: sum * df
    t = np.arange(n_time) * DT
    keep = t <= T_STOP
    return t[keep], v[keep], s21, fk


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set (run through signoff, or set it to the bench's run folder)")
    folder = Path(folder)
    ntwk = read_touchstone(ROOT / "channel" / "trace.s2p", who="pulse_check.py")
    t_sp, v_sp = read_pulse(folder / "pulse.txt")
    loss_spice = read_spice_loss(folder / "run.log")
    t_ref, v_ref, _, _ = fft_pulse(ntwk)
    peak = np.max(np.abs(v_ref))
    if not (math.isfinite(peak) and peak > 0):
        fail("the FFT pulse has no peak")

    # figures
    v_at = np.interp(t_ref, t_sp, v_sp)
    diff_pct = 100 * np.max(np.abs(v_at - v_ref)) / peak
    s_mark = ntwk.interpolate(np.array([F_MARK]), kind="cubic").s[0, 1, 0]
    loss_ts = -20 * math.log10(abs(s_mark))
    figures = {"pulse_diff_pct": diff_pct, "loss_touchstone_db": loss_ts, "loss_err_db": abs(loss_spice - loss_ts)}
    for name, value in figures.items():
        if not math.isfinite(value):
            fail(f"{name} is not finite")
    print(f"# pulse peak: FFT {peak*1e3:.2f} mV at {t_ref[np.argmax(np.abs(v_ref))]*1e9:.3f} ns, "
          f"ngspice {np.max(np.abs(v_sp))*1e3:.2f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
