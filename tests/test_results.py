"""Result tables of the documents from a run's values."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import results  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_worst_is_least_for_a_floor_and_greatest_for_a_ceiling():
    values = results.read_values(CASES / "values_small.csv")
    specs = results.rows()
    lines = results.result_table(values, specs, "md")
    print("\n".join(lines))
    rejection = [line for line in lines if "400 MHz against" in line][0]
    assert "19.8 dB" in rejection and "fast_hot, 400 MHz" in rejection
    loss = [line for line in lines if "Insertion loss" in line][0]
    assert "2.78 dB" in loss and "slow_hot, 450 MHz" in loss
    # the same values in the other order
    reordered = list(reversed(values))
    assert results.result_table(reordered, specs, "md") == lines


def test_garbled_and_missing_values_fail(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nrejection_400,tt,twenty,dB,schematic\n")
    with pytest.raises(ValueError, match="values.csv, line 2"):
        results.read_values(garbled)
    with pytest.raises(ValueError, match="no values.csv"):
        results.read_values(tmp_path / "missing.csv")
    unknown = [("no_such_row", "tt", 1.0, "dB", "schematic")]
    with pytest.raises(ValueError, match="no_such_row"):
        results.result_table(unknown, results.rows(), "md")


def test_cpu_table_needs_logs(tmp_path):
    with pytest.raises(ValueError, match="no ngspice run.log"):
        results.cpu_table(tmp_path)
    folder = tmp_path / "spec" / "notch" / "tt_fs_4e8"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Total analysis time (seconds) = 120.0\n")
    lines, total = results.cpu_table(tmp_path)
    assert total == pytest.approx(2.0) and "| notch | 1 | 2.00 to 2.00 | 2.0 |" in lines


def test_grid_table_puts_each_value_in_its_cell():
    values = [("power_every_corner", "tt fs=400000000.0", 7.5, "mW", "schematic"),
              ("power_every_corner", "fast_hot fs=100000000.0", 3.25, "mW", "schematic"),
              ("power_every_corner", "tt fs=100000000.0", 2.5, "mW", "schematic")]
    lines = results.grid_table(values, "power_every_corner", "Power")
    text = "\n".join(lines)
    print(text)
    assert lines.index("   * - tt") < lines.index("   * - fast_hot")
    tt = lines.index("   * - tt")
    assert lines[tt + 1:tt + 3] == ["     - 2.50", "     - 7.50"]
    fast = lines.index("   * - fast_hot")
    assert lines[fast + 1:fast + 3] == ["     - 3.25", "     - not run"]
    with pytest.raises(ValueError, match="no values"):
        results.grid_table(values, "supply_bounce", "Bounce")
