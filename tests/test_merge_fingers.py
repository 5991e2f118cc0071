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


# Wire resistors from the layout script's table
WIRED = ROOT / "tests" / "cases" / "wired_core.spice"
WIRES = ROOT / "tests" / "cases" / "wires.json"


def wired_view():
    from merge_fingers import insert_wires, wire_table
    return insert_wires(WIRED.read_text(), *wire_table(WIRES))


def resistors(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("R")}


def test_half_path_at_each_port_and_line_at_each_gate():
    found = resistors(wired_view())
    assert len(found) == 32
    assert found["RWPORT1_3"][:3] == ["RFIN", "rfin_s1_3", "0.8"]
    assert found["RWPORT2_7"][:3] == ["RFOUT", "rfout_s2_7", "1.2"]
    assert found["RWGATE1_0"][:3] == ["PHASE0", "phase0_s1", "3"]
    assert found["RWGATE2_0"][:3] == ["PHASE0", "phase0_s2", "4"]
    assert all(values[3] == "tc1=0.00353" for values in found.values())


def test_switch_and_its_sense_pair_share_the_new_node():
    merged = devices(wired_view())
    # path 1 is drawn turned round, so its port is the switch's source
    assert merged["X6"][1:4] == ["a1", "phase1_s1", "rfin_s1_1"]
    assert merged["X7"][1] == "SENSE_N" and merged["X7"][3] == "rfin_s1_1"
    assert merged["X8"][1] == "rfin_s1_1"
    assert merged["X45"][1:4] == ["b7", "phase7_s2", "rfout_s2_7"]
    assert merged["X46"][3] == "rfout_s2_7" and merged["X47"][1] == "rfout_s2_7"


def test_force_gate_and_capacitance_stay_on_the_bus():
    text = wired_view()
    assert devices(text)["X48"][3] == "RFIN"
    assert "Cw1 RFIN VSS 180f" in text


def test_missing_sense_pair_fails():
    from merge_fingers import insert_wires, wire_table
    text = "\n".join(line for line in WIRED.read_text().splitlines() if not line.startswith("X13 "))
    with pytest.raises(NetlistError, match="sense"):
        insert_wires(text, *wire_table(WIRES))


def test_missing_switch_fails():
    from merge_fingers import insert_wires, wire_table
    text = "\n".join(line for line in WIRED.read_text().splitlines() if not line.startswith("X0 "))
    with pytest.raises(NetlistError, match="15 of the 16"):
        insert_wires(text, *wire_table(WIRES))


def test_garbled_wire_table_fails(tmp_path):
    from merge_fingers import wire_table
    short = tmp_path / "short.json"
    short.write_text('{"path_ohm": [1.0, 1.0], "phase_s1_ohm": 3, "phase_s2_ohm": 4}')
    bad = tmp_path / "bad.json"
    bad.write_text('{"path_ohm": "one"')
    negative = tmp_path / "negative.json"
    negative.write_text('{"path_ohm": [1, 1, 1, 1, 1, 1, 1, -1], "phase_s1_ohm": 3, "phase_s2_ohm": 4}')
    for table in (short, bad, negative, tmp_path / "none.json"):
        with pytest.raises(NetlistError):
            wire_table(table)
