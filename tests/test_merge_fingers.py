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


# Plate capacitance of the merged view, as the layout script prints it
@pytest.fixture
def layout_script(monkeypatch):
    monkeypatch.chdir(ROOT)
    import notch_core
    return notch_core


def plate_view(tmp_path, values, extra=""):
    lines = ["* plates"] + [f"C{index} {net} VSS {value}" for index, (net, value) in enumerate(values.items())]
    path = tmp_path / "plates.spice"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def all_plates(value=1e-13):
    return {f"{plate}{index}": value for plate in "ab" for index in range(8)}


def test_plate_capacitance_sums_every_coupling(tmp_path, layout_script):
    values = all_plates()
    path = plate_view(tmp_path, values, "Cab a3 b3 5e-14\nCport A3 RFIN 2e-14\n")
    plates = layout_script.plate_capacitance(path)
    assert plates["a3"] == pytest.approx(1.7e-13)
    assert plates["b3"] == pytest.approx(1.5e-13)
    assert plates["a2"] == pytest.approx(1e-13)


@pytest.mark.parametrize("high", ["a0", "a7"])
def test_plate_spread_uses_the_extremes(tmp_path, layout_script, capsys, high):
    values = all_plates()
    values[high] = 1.2e-13
    values["a4"] = 0.9e-13
    layout_script.plate_table(plate_view(tmp_path, values))
    out = capsys.readouterr().out
    assert "A plates 90.0 to 120.0 fF, spread 33.3%" in out
    assert "B plates 100.0 to 100.0 fF, spread 0.0%" in out


def test_plate_missing_fails(tmp_path, layout_script):
    values = all_plates()
    del values["b5"]
    path = plate_view(tmp_path, values)
    with pytest.raises(SystemExit, match=f"{path}.*b5"):
        layout_script.plate_capacitance(path)


def test_plate_garbled_value_fails(tmp_path, layout_script):
    path = plate_view(tmp_path, all_plates(), "Cbad a1 VSS 12fF?\n")
    with pytest.raises(SystemExit, match=f"{path}.*not a capacitance"):
        layout_script.plate_capacitance(path)


def test_plate_view_missing_fails(tmp_path, layout_script):
    with pytest.raises(SystemExit, match="no such file"):
        layout_script.plate_capacitance(tmp_path / "none.spice")
