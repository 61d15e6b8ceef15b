"""Tests of the budget's pure functions."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
from ngspice import UI  # noqa: E402
from prbs import prbs  # noqa: E402

SPB = budget.SPB
DT = UI / SPB
BITS = prbs(3 * 127 + 3, 7, 0x7F)          # periodic PRBS7, as the bench builds it


def rc_step(tau, amp=0.4, n=16 * SPB):
    """A single-pole step, 0 before the step, sampled as measure.pad_step samples the pad's."""
    return amp * (1.0 - np.exp(-np.arange(n) * DT / tau))


def test_superpose_of_an_instant_step_is_the_bits():
    step = np.full(16 * SPB, 0.4)
    v = budget.superpose(step, BITS[:40])
    want = np.repeat([0.2 if b else -0.2 for b in BITS[:40]], SPB)
    assert np.allclose(v, want, atol=1e-12)


def test_isi_spread_of_a_single_pole_step():
    """PRBS7 through a single pole (tau = 0.6 UI): every crossing of the continuous response is
    solved exactly, and the spread of the superposed samples matches it within 0.003 UI (the
    samples are UI/32 apart and crossings are interpolated linearly, as on the pad)."""
    tau, amp = 0.6 * UI, 0.4
    v = budget.superpose(rc_step(tau, amp), BITS)
    t = np.arange(len(v)) * DT
    t_first = 2 * 127 * UI
    got = budget.isi_spread(t, v, t_first, tau * np.log(2), 127)

    def cont(x):
        out, prev = -amp / 2, 0
        for k, b in enumerate(BITS):
            tk = k * UI
            if x < tk:
                break
            if b != prev:
                out += (b - prev) * amp * (1.0 - np.exp(-(x - tk) / tau))
            prev = b
        return out

    phases = []
    for k in range(254, 381):
        if BITS[k] != BITS[k - 1]:
            tk = k * UI
            tc = brentq(cont, tk + 1e-15, tk + UI - 1e-15, xtol=1e-16)
            phases.append((tc - tk) / UI)
    want = max(phases) - min(phases)
    assert len(phases) == 64 and want > 0.05
    assert got == pytest.approx(want, abs=0.003)


def test_isi_spread_is_zero_without_memory():
    """A step that is complete within the bit (a 0.3 UI ramp) leaves every crossing at the same
    phase."""
    ramp = np.clip(np.arange(16 * SPB) / (0.3 * SPB), 0, 1) * 0.4
    v = budget.superpose(ramp, BITS)
    t = np.arange(len(v)) * DT
    assert budget.isi_spread(t, v, 2 * 127 * UI, 0.15 * UI, 127) < 1e-9


@pytest.mark.parametrize("delay", [0, 1, 2, 3, 5])
def test_dither_matches_the_discrete_loop(delay):
    """phi[n+1] = phi[n] - theta sign(phi[n-D]) settles into a limit cycle of (2D + 1) theta
    peak-to-peak; the formula gives it when L + T_v/2 = (D + 1/2) UI and every bit a transition."""
    df, t_vote = 0.0165, 1.5
    theta = df * t_vote
    phi = [0.37 * theta] * (delay + 1)
    for _ in range(2000):
        phi.append(phi[-1] - theta * np.sign(phi[-1 - delay]))
    pp = max(phi[-200:]) - min(phi[-200:])
    loop = delay + 0.5 - t_vote / 2
    assert pp == pytest.approx((2 * delay + 1) * theta, rel=1e-9)
    assert budget.dither_pp(df, t_vote, loop, density=1.0) == pytest.approx(pp, rel=1e-9)


def test_dither_scales_with_density_step_and_delay():
    base = budget.dither_pp(0.0165, 1.5, 1.6)
    assert budget.dither_pp(0.0165, 1.5, 1.6, density=0.5) == pytest.approx(base / 2)
    assert budget.dither_pp(0.033, 1.5, 1.6) == pytest.approx(2 * base)
    assert budget.dither_pp(0.0165, 1.5, 2.6) > base


def test_bathtub_is_symmetric_and_deep_at_the_centre():
    x = np.linspace(0, 1, 101)
    y = budget.ber(x, 0.3)
    assert np.allclose(y, y[::-1], rtol=1e-9, atol=0)
    assert budget.ber(0.5, 0.3) < 1e-100
    assert budget.ber(0.0, 0.3) == pytest.approx(0.5, abs=1e-9)     # on the outer Dirac


@pytest.mark.parametrize("dj", [0.2, 0.35, 0.6])
def test_bathtub_opening_at_1e12(dj):
    """With DJ >> sigma one Dirac dominates each side: 1/2 Q(z) = 1e-12 there, so the opening is
    1 - DJ - 2 sigma Q^-1(2e-12)."""
    sigma = 0.01
    want = 1.0 - dj - 2 * sigma * norm.isf(2e-12)
    assert budget.opening(dj, sigma, 1e-12) == pytest.approx(want, abs=1e-6)


def test_bathtub_without_dj_is_gaussian():
    """DJ = 0: the two Diracs coincide, Q(z) = 1e-12 on each side (Q^-1 = 7.03)."""
    assert budget.opening(0.0, 0.01, 1e-12) == pytest.approx(1.0 - 0.02 * norm.isf(1e-12), abs=1e-6)


def test_bathtub_closed_eye_has_no_opening():
    assert budget.opening(0.9, 0.01, 1e-12) == 0.0


def test_run_outside_signoff_names_the_missing_variable():
    out = subprocess.run([sys.executable, str(ROOT / "model" / "budget.py")], capture_output=True,
                         text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    figures = [ln for ln in out.stdout.splitlines() if " = " in ln and not ln.startswith("#")]
    assert out.returncode == 1 and "SIGNOFF_" in out.stderr and not figures
