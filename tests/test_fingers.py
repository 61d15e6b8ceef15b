"""layout/fingers.py joins the drawn pd_ff4's MOS fingers as the kit's multi-finger device takes
them (widths, finger counts, each side's diffusion summed, a finger written either way round), and
keeps resistors, capacitors and nets; a MOS it does not know, or a netlist without pd_ff4, is
refused. Runs on tests/cases/fingers_in.spice; no simulation."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_in.spice"


def devices(lines):
    return {t[0]: t for t in (x.split() for x in lines) if len(t) > 5 and t[5] == "sg13_lv_nmos"}


def test_fingers_join_with_each_side_summed():
    out, n_fingers, n_devices = fingers.join(CASE.read_text().splitlines())
    assert (n_fingers, n_devices) == (4, 2)
    pair = next(t for t in devices(out).values() if t[2] == "DP")
    assert pair[1:5] == ["QN", "DP", "S1", "VSS"]
    p = dict(kv.split("=") for kv in pair[6:])
    assert p["w"] == "6u" and p["ng"] == "3" and p["l"] == "0.13u"
    # drain QN: 0.38 + 0.38 (as of the swapped finger) + 0.38; source S1: 0.68 + 0.38 + 0.68
    assert float(p["ad"][:-1]) == pytest.approx(1.14) and float(p["as"][:-1]) == pytest.approx(1.74)
    assert float(p["pd"][:-1]) == pytest.approx(7.14) and float(p["ps"][:-1]) == pytest.approx(11.74)
    assert any(x.startswith("X0 VDD QP VSS rppd") for x in out)
    assert "C0 QN VSS 1.5e-15" in out


def test_unknown_mos_is_refused():
    lines = CASE.read_text().splitlines() + ["X9 A B C VDD sg13_lv_pmos w=1u l=0.13u"]
    with pytest.raises(ValueError):
        fingers.join(lines)


def test_netlist_without_pd_ff4_is_refused(tmp_path):
    src = tmp_path / "other.spice"
    src.write_text(".subckt la INP INN\n.ends la\n")
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(src),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert out.returncode != 0 and "no pd_ff4" in out.stderr
    assert not (tmp_path / "out.spice").exists()
