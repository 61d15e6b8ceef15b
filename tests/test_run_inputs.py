"""Bad input to model/run.py and its model builder gets a clear error naming it and a non-zero exit,
never a figure (an unknown pattern, a negative amplitude, a run outside signoff, a failed build);
the lane's clock measures on clocks written here. No simulation runs."""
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
