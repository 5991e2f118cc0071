"""Finger merge of an extracted netlist."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from merge_fingers import NetlistError, capacitance, merge  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"
SCRIPT = ROOT / "layout" / "merge_fingers.py"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(tokens):
    return dict(token.split("=", 1) for token in tokens if "=" in token)


def test_fingers_become_one_device():
    result, before, after = merge(CASE.read_text())
    assert (before, after) == (4, 2)
    merged = devices(result)
    assert set(merged) == {"X1", "X4", "X5"}
    values = params(merged["X1"])
    assert values["w"] == "12u" and values["ng"] == "3" and values["l"] == "0.13u"


def test_junctions_follow_each_finger_orientation():
    # X2 is turned round, so its source area belongs to the drain side of X1
    values = params(devices(merge(CASE.read_text())[0])["X1"])
    assert values["ad"] == "2.28p"
    assert values["as"] == "2.62p"
    assert values["pd"] == "13.14u"
    assert values["ps"] == "16.06u"


def test_capacitors_kept():
    text = CASE.read_text()
    result = merge(text)[0]
    assert capacitance(result) == pytest.approx(5.5e-15)
    assert capacitance(result) == pytest.approx(capacitance(text))
    assert "Cw1 B G 3.5f" in result


def test_garbled_parameter_fails():
    text = CASE.read_text().replace("w=4u l=0.13u pre_layout=0\nX2", "w=four l=0.13u pre_layout=0\nX2")
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_area_fails():
    text = CASE.read_text().replace("ad=0.76p pd=4.38u as=0.76p", "pd=4.38u as=0.76p")
    with pytest.raises(NetlistError):
        merge(text)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_netlist_without_subcircuit_fails(tmp_path):
    source = tmp_path / "bare.spice"
    source.write_text("X1 A G B VSS sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u\n")
    run = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
