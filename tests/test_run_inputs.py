"""Tests of the lane script's inputs"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402
import run  # noqa: E402

RUN = [sys.executable, str(ROOT / "model" / "run.py")]
CLEAN = {"PATH": "/usr/bin:/bin:/usr/local/bin"}     # no $SIGNOFF_* variables


def call(*args):
    return subprocess.run(RUN + list(args), capture_output=True, text=True, env=CLEAN)


def no_figure(out):
    return not any(" = " in line for line in out.stdout.splitlines() if not line.startswith("#"))


def test_unknown_pattern_is_refused():
    out = call("--model", "--pattern", "prbs9")
    assert out.returncode != 0 and "pattern" in out.stderr and no_figure(out)


def test_negative_amplitude_is_refused():
    out = call("--model", "--amp=-0.5")
    assert out.returncode != 0 and "amp" in out.stderr and no_figure(out)


def test_run_outside_signoff_names_the_missing_variable():
    out = call("--model")
    assert out.returncode == 1 and "SIGNOFF_" in out.stderr and no_figure(out)


def test_failed_model_build_is_an_error(tmp_path):
    bad = tmp_path / "broken.sv"
    bad.write_text("module broken; this is not SystemVerilog endmodule\n")
    with pytest.raises(rnm.ModelError, match="Verilator build of broken failed"):
        rnm.build(tmp_path, [bad], "broken")


def test_missing_source_is_an_error(tmp_path):
    with pytest.raises(rnm.ModelError, match="missing file"):
        rnm.build(tmp_path, [tmp_path / "absent.sv"], "absent")


def clock_cols(times_i, times_q, t_end, dt=5e-12):
    """Differential square-ish clocks (linear edges of 40 ps) rising at times_i / times_q."""
    t = np.arange(0.0, t_end, dt)

    def wave(rises):
        v = np.full_like(t, -0.3)
        for tr in rises:
            up = np.clip((t - tr) / 40e-12 + 0.5, 0, 1)
            down = np.clip((t - tr - run.UI) / 40e-12 + 0.5, 0, 1)
            v += 0.6 * (up - down)
        return v
    vi, vq = wave(times_i), wave(times_q)
    return {"time": t, "v(xrx.xpd.xf0.cp)": vi, "v(xrx.xpd.xf0.cn)": -vi,
            "v(xrx.xpd.xf90.cp)": vq, "v(xrx.xpd.xf90.cn)": -vq}


def test_quadrature_and_dither_of_written_clocks():
    n = 40
    ti = 1e-9 + 2 * run.UI * np.arange(n)
    wobble = 0.03 * run.UI * np.sin(np.arange(n))            # +-0.03 UI about the straight line
    cols = clock_cols(ti + wobble, ti + wobble + 0.52 * run.UI, ti[-1] + 3e-9)
    t_a, t_b = ti[1], ti[-2]
    assert run.quadrature(cols, t_a, t_b) == pytest.approx(0.02, abs=0.002)
    edges = (ti + wobble)[(ti + wobble >= t_a) & (ti + wobble <= t_b)]
    k = np.arange(len(edges))
    expect = np.ptp(edges - np.polyval(np.polyfit(k, edges, 1), k)) / run.UI
    assert expect > 0.04
    assert run.dither(cols, t_a, t_b) == pytest.approx(expect, abs=0.002)


def test_dump_with_an_unparsed_line_is_refused(tmp_path):
    dump = tmp_path / "lane.dump"
    dump.write_text("# t_data 1e-9\n# la_delay 2e-10\nv 0 0.1\nnonsense here\n")
    with pytest.raises(rnm.ModelError, match="unparsed line"):
        run.read_dump(dump)


def test_jtol_frequency_outside_its_range_is_refused():
    for freq in ("5e3", "60e6"):
        out = call("--model", "--jtol", freq)
        assert out.returncode != 0 and "--jtol" in out.stderr and no_figure(out)


def fake_sweeps(monkeypatch, tolerance, locked=True):
    """model runs whose every amplitude up to `tolerance` UIpp passes"""
    calls = []

    def fake(exe, work, tag, **plus):
        step, steps = plus["sj_step_uipp"], plus["sj_steps"]
        calls.append(step)
        if not locked:
            return {"locked": 0, "assert_failures": 1}, ["locked = 0"], ["ASSERT FAIL no lock"]
        lines = [f"jtol_point uipp={k * step:g} ber={0 if k * step <= tolerance else 0.1} "
                 f"margin_ui={0.01 * k} errors=0 bits=100 ready=1" for k in range(1, steps + 1)]
        return {"locked": 1, "assert_failures": 0}, lines, []
    monkeypatch.setattr(run.rnm, "run", fake)
    return calls


def test_jtol_sweep_grows_until_an_amplitude_fails(monkeypatch):
    print("a tolerance of 7.3 UIpp at 10 MHz: steps of 0.05, then 0.5 UIpp")
    calls = fake_sweeps(monkeypatch, 7.3)
    best, margin, fails, step = run.jtol("exe", "work", {}, 10e6)
    assert calls == [0.05, 0.5] and step == 0.5 and best == 7.0 and fails == []


def test_jtol_step_grows_as_one_over_f():
    assert run.jtol_step(10e6) == 0.05 and run.jtol_step(50e6) == 0.05
    assert run.jtol_step(100e3) == pytest.approx(5.0) and run.jtol_step(10e3) == pytest.approx(50.0)


def test_jtol_beyond_the_ceiling_is_an_error(monkeypatch):
    fake_sweeps(monkeypatch, 1e9)
    with pytest.raises(rnm.ModelError, match="ceiling"):
        run.jtol("exe", "work", {}, 1e6)


def test_jtol_without_lock_measures_nothing(monkeypatch):
    fake_sweeps(monkeypatch, 1.0, locked=False)
    best, margin, fails, _ = run.jtol("exe", "work", {}, 10e6)
    assert best is None and margin is None and fails
