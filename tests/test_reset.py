"""Tests of the reset test"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "reset_removed.patch"


def copy_project(tmp_path):
    for part in ("rtl", "tb"):
        shutil.copytree(ROOT / part, tmp_path / part)
    return tmp_path


def run_reset(project, work):
    print(f"running the reset test on {project / 'rtl'}")
    done = subprocess.run(["bash", str(project / "tb" / "reset.sh"), str(project / "rtl"), str(work)],
                          capture_output=True, text=True, timeout=600)
    print(done.stdout)
    assert done.returncode == 0, done.stderr
    found = re.findall(r"^reset_unknown_outputs = (\d+)$", done.stdout, re.M)
    assert len(found) == 1, done.stdout
    return int(found[0]), done.stdout


def test_the_logic_as_it_is_has_no_unknown_output(tmp_path):
    n, _ = run_reset(copy_project(tmp_path / "clean"), tmp_path / "work")
    assert n == 0


def test_a_register_without_reset_is_counted(tmp_path):
    project = copy_project(tmp_path / "patched")
    assert PATCH.read_text().splitlines()[0].startswith("Deliberate test bug")
    print("applying tests/cases/reset_removed.patch to the copy")
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=project, check=True)
    n, out = run_reset(project, tmp_path / "work")
    assert n >= 1
    assert re.search(r"^bytes: unknown fault_code at [0-9.]+ ns \(\w+ rising, rst_n 0\)$", out, re.M)


def test_a_missing_folder_fails(tmp_path):
    done = subprocess.run(["bash", str(ROOT / "tb" / "reset.sh"), str(tmp_path / "none")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "reset_unknown_outputs" not in done.stdout
