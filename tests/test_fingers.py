"""Tests of the finger join"""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers_in.spice"
DISAGREE = ROOT / "tests" / "cases" / "fingers_disagree.spice"
SCHEMATIC = ROOT / "tests" / "cases" / "fingers_schematic.spice"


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


def test_pre_layout_goes_through_the_join():
    print("joining fingers_in.spice (pre_layout=0 on every finger)")
    out, _, _ = fingers.join(CASE.read_text().splitlines())
    found = devices(out)
    assert len(found) == 2
    for t in found.values():
        p = dict(kv.split("=") for kv in t[6:])
        assert p["pre_layout"] == "0", t
    tail = next(t for t in found.values() if t[2] == "VBN")
    assert dict(kv.split("=") for kv in tail[6:])["ng"] == "1"


def test_fingers_that_disagree_on_pre_layout_are_an_error():
    print("joining fingers_disagree.spice (X2 at pre_layout=1)")
    with pytest.raises(ValueError) as err:
        fingers.join(DISAGREE.read_text().splitlines())
    text = str(err.value)
    assert "pre_layout" in text and "gate DP" in text and "X2: 1" in text and "X1: 0" in text


def test_a_key_on_one_finger_only_is_an_error():
    print("joining a tail whose second finger carries m=2")
    lines = CASE.read_text().splitlines()
    extra = ("X5 ST VBN VSS VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u "
             "pre_layout=0 m=2")
    lines.insert(-1, extra)
    with pytest.raises(ValueError) as err:
        fingers.join(lines)
    assert "disagree on m" in str(err.value) and "gate VBN" in str(err.value)


def test_fingers_without_pre_layout_are_refused():
    print("joining fingers_schematic.spice (no pre_layout)")
    with pytest.raises(ValueError) as err:
        fingers.join(SCHEMATIC.read_text().splitlines())
    assert "pre_layout is <none>" in str(err.value)


def test_finger_without_width_is_refused():
    lines = CASE.read_text().splitlines()
    k = next(i for i, x in enumerate(lines) if x.startswith("X1 "))
    lines[k] = lines[k].replace(" w=2u", "")
    with pytest.raises(ValueError) as err:
        fingers.join(lines)
    assert "without w" in str(err.value)


def test_disagreeing_netlist_ends_the_script(tmp_path):
    print("running fingers.py on fingers_disagree.spice")
    dst = tmp_path / "out.spice"
    out = subprocess.run([sys.executable, str(ROOT / "layout" / "fingers.py"), str(DISAGREE),
                          str(dst)], capture_output=True, text=True)
    assert out.returncode != 0
    assert "pre_layout" in out.stderr and "gate DP" in out.stderr
    assert not dst.exists()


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
