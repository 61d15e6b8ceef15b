"""The real-number model (model/*.sv with the logic rtl/*.sv) on the hand-written tt parameter file
tests/cases/model_params_tt.txt: it builds, locks from reset, and refuses a parameter file with a
missing name or a non-positive amplitude with an error and no figure. One Verilator build (~25 CPU
s) serves the module; the benches model and lane run the model on measured parameters."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rnm  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"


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
