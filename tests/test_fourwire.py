# Four-wire measurement tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import fourwire  # noqa: E402
from measure.fourwire import FourWireError  # noqa: E402

VDD = 1.2
CURRENT = 1e-3
PORT = 0.12


def write_run(path, ohms, currents=None, edges=16, step=100e-9, first=300e-9):
    """A wrdata table of a test-mode run: each switch's step ends at a strobe edge."""
    ohms = np.asarray(ohms, dtype=float)
    currents = np.full(16, CURRENT) if currents is None else np.asarray(currents, dtype=float)
    edge_times = first + step * np.arange(edges)
    time = np.unique(np.concatenate([
        np.linspace(0, edge_times[-1] + 5e-9, 4001),
        edge_times - 0.25e-9, edge_times + 0.25e-9, edge_times + step / 2 - 0.25e-9, edge_times + step / 2 + 0.25e-9,
    ]))

    # Strobe pulses of half a step
    strobe = np.zeros_like(time)
    for edge in edge_times:
        strobe[(time >= edge) & (time < edge + step / 2)] = VDD

    # Switch index in force at each moment, wrapping to 0 after the last edge
    index = np.searchsorted(edge_times, time, side="right") % 16
    index = np.minimum(index, len(ohms) - 1)
    sense_n = np.full_like(time, PORT)
    force = currents[index]
    sense_p = PORT + ohms[index] * force
    with open(path, "w") as table:
        table.write(" time v(strobe) v(sense_p) v(sense_n) i(vforce)\n")
        for row in zip(time, strobe, sense_p, sense_n, force):
            table.write(" " + " ".join(f"{value:.10e}" for value in row) + "\n")
    return path


def test_known_answer(tmp_path):
    print("checking one switch 20% high among equal ones")
    ohms = np.full(16, 6.0)
    ohms[3] = 7.2
    values, worst, mean = fourwire.measure(write_run(tmp_path / "run.txt", ohms))
    np.testing.assert_allclose(values, ohms, rtol=1e-6)

    # S1 mean is 6.15 Ohm, so switch 3 sits 17.07% above it
    assert worst == pytest.approx(100 * (7.2 - 6.15) / 6.15, rel=1e-4)
    assert mean == pytest.approx(ohms.mean(), rel=1e-6)


def test_known_answer_with_current(tmp_path):
    print("checking that the reading divides by the measured current")
    ohms = np.full(16, 5.0)
    currents = np.full(16, 0.5e-3)
    values, worst, mean = fourwire.measure(write_run(tmp_path / "run.txt", ohms, currents))
    np.testing.assert_allclose(values, ohms, rtol=1e-6)
    assert worst == pytest.approx(0, abs=1e-6)
    assert mean == pytest.approx(5.0, rel=1e-6)


def test_groups_are_separate():
    print("checking that S1 and S2 switches each have their own mean")
    ohms = np.concatenate([np.full(8, 5.0), np.full(8, 7.0)])
    assert fourwire.worst_deviation_pct(ohms) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(5.4, 6.6), (6.6, 5.4)])
def test_worst_in_both_orders(low, high):
    print(f"checking unequal switches {low} and {high} Ohm")
    ohms = np.full(16, 6.0)
    ohms[9] = low
    ohms[12] = high
    mean = ohms[8:].mean()
    expected = 100 * max(abs(low - mean), abs(high - mean)) / mean
    assert fourwire.worst_deviation_pct(ohms) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("first, second", [(4.0, 8.0), (8.0, 4.0)])
def test_worst_picks_larger_group(first, second):
    print(f"checking S1 at {first} and S2 at {second} Ohm in one switch each")
    ohms = np.full(16, 6.0)
    ohms[0] = first
    ohms[15] = second
    deviations = [abs(first - ohms[:8].mean()) / ohms[:8].mean(), abs(second - ohms[8:].mean()) / ohms[8:].mean()]
    assert fourwire.worst_deviation_pct(ohms) == pytest.approx(100 * max(deviations), rel=1e-9)


def test_missing_file(tmp_path):
    print("checking a missing table")
    with pytest.raises(FourWireError, match="no such file"):
        fourwire.measure(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    print("checking a table without the force current")
    path = write_run(tmp_path / "run.txt", np.full(16, 6.0))
    text = path.read_text().replace("i(vforce)", "i(vother)")
    path.write_text(text)
    with pytest.raises(FourWireError, match="no column"):
        fourwire.measure(path)


def test_garbled_rows(tmp_path):
    print("checking garbled and cut rows")
    path = write_run(tmp_path / "run.txt", np.full(16, 6.0))
    lines = path.read_text().split("\n")
    garbled = lines.copy()
    garbled[100] = garbled[100].replace("e", "x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(garbled))
    with pytest.raises(FourWireError, match="not a number"):
        fourwire.measure(tmp_path / "garbled.txt")
    cut = lines.copy()
    cut[200] = " ".join(cut[200].split()[:3])
    (tmp_path / "cut.txt").write_text("\n".join(cut))
    with pytest.raises(FourWireError, match="values, header has"):
        fourwire.measure(tmp_path / "cut.txt")


def test_empty_and_headless(tmp_path):
    print("checking an empty table and one without names")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(FourWireError):
        fourwire.measure(tmp_path / "empty.txt")
    path = write_run(tmp_path / "run.txt", np.full(16, 6.0))
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    with pytest.raises(FourWireError, match="not a header"):
        fourwire.measure(path)


def test_missing_steps(tmp_path):
    print("checking a run cut short after 12 strobes")
    path = write_run(tmp_path / "run.txt", np.full(16, 6.0), edges=12)
    with pytest.raises(FourWireError, match="12 strobe edges"):
        fourwire.measure(path)


def test_step_without_current(tmp_path):
    print("checking a step whose force gate never closed")
    currents = np.full(16, CURRENT)
    currents[5] = 0.0
    with pytest.raises(FourWireError, match="switch 5: no force current"):
        fourwire.measure(write_run(tmp_path / "run.txt", np.full(16, 6.0), currents))


def test_reversed_sense(tmp_path):
    print("checking a sense pair read the wrong way round")
    ohms = np.full(16, 6.0)
    ohms[10] = -6.0
    with pytest.raises(FourWireError, match="switch 10: resistance"):
        fourwire.measure(write_run(tmp_path / "run.txt", ohms))

