"""The real-number model on the tt parameter file."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"


# one Verilator build for the module
@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    return rnm.build(tmp_path_factory.mktemp("model"))


def figures(out):
    return [ln for ln in out.stdout.splitlines() if " = " in ln and not ln.startswith("#")]


def test_bringup_locks_on_the_tt_file(exe, tmp_path):
    figs, _, fails = rnm.run(exe, tmp_path, "bringup", params=PARAMS, mode="bringup")
    assert figs["locked"] == 1 and figs["lock_us"] < 60 and not fails
    assert 0 <= figs["band"] <= 31 and 2 <= figs["integ"] <= 125


def test_missing_parameter_is_fatal(exe, tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(ln for ln in PARAMS.read_text().splitlines(True)
                           if not ln.startswith("vote_tau_ps")))
    out = subprocess.run([str(exe), f"+params={cut}"], capture_output=True, text=True)
    assert out.returncode != 0 and "vote_tau_ps" in out.stdout + out.stderr and not figures(out)


def test_non_positive_amplitude_is_fatal(exe):
    out = subprocess.run([str(exe), f"+params={PARAMS}", "+amp=-1"], capture_output=True, text=True)
    assert out.returncode != 0 and "amp" in out.stdout + out.stderr and not figures(out)


def test_trim_mode_ends_with_the_trim(exe, tmp_path):
    figs, _, fails = rnm.run(exe, tmp_path, "trim", params=PARAMS, mode="trim", offset_mv=15)
    assert figs["trimmed"] == 1 and not fails
    assert -23 <= figs["os"] <= -19 and figs["trim_us"] < 60


def test_trim_mode_fails_on_a_negative_lsb(exe, tmp_path):
    crossed = tmp_path / "crossed.txt"
    text = PARAMS.read_text()
    assert "\nla_lsb_mv 1 0.72\n" in text
    crossed.write_text(text.replace("\nla_lsb_mv 1 0.72\n", "\nla_lsb_mv 1 -0.72\n"))
    figs, _, fails = rnm.run(exe, tmp_path, "crossed", params=crossed, mode="trim", offset_mv=15)
    assert figs["trimmed"] == 0 and abs(figs["os"]) >= 62 and fails
