# Bench spectra tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import spectra  # noqa: E402

CASES = Path(__file__).parent / "cases"
STEP = 50e-12


def tones(amplitudes, frequencies, phases, count, offset=0.0):
    time = np.arange(count) * STEP
    signal = np.full(count, offset)
    for amplitude, frequency, phase in zip(amplitudes, frequencies, phases):
        signal += amplitude * np.cos(2 * np.pi * frequency * time + phase)
    return time, signal


def write(path, text):
    path.write_text(text)
    return path


# Reader

def test_reads_ngspice_probe():
    # wrdata_probe.txt is the output of wrdata_probe.sp, run with ngspice
    data = spectra.read_wrdata(CASES / "wrdata_probe.txt")
    assert sorted(data) == ["i(vdd)", "time", "v(tone)"]
    assert data["time"].size == 201

    value = spectra.phasor(data["time"], data["v(tone)"], 1e6, 0.0, 2e-6)
    assert abs(value - 0.5 * np.exp(-1j * np.pi / 3)) < 1e-3
    assert spectra.power_mw(data["time"], data["i(vdd)"], 1.2, 0.0, 2e-6) == pytest.approx(14.4, rel=1e-6)


def test_names_are_lower_case(tmp_path):
    path = write(tmp_path / "upper.txt", " TIME V(RFOUT)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    data = spectra.read_wrdata(path)
    assert list(data) == ["time", "v(rfout)"]
    assert data["v(rfout)"].tolist() == [1.0, 2.0, 3.0]


@pytest.mark.parametrize("text, message", [
    pytest.param("", "empty", id="empty"),
    pytest.param("\n  \n", "empty", id="blank"),
    pytest.param(" time v(rfout)\n", "fewer than two rows", id="header_only"),
    pytest.param(" 0 1\n 1e-9 2\n 2e-9 3\n", "not a header", id="no_header"),
    pytest.param(" v(rfin) v(rfout)\n 0 1\n 1 2\n 2 3\n", "not time", id="not_time"),
    pytest.param(" time v(a) V(A)\n 0 1 1\n 1e-9 2 2\n 2e-9 3 3\n", "repeated", id="repeated"),
    pytest.param(" time v(a)\n 0 1\n 1e-9 2 7\n 2e-9 3\n", "line 3 has 3 values", id="ragged"),
    pytest.param(" time v(a)\n 0 1\n 1e-9 abc\n 2e-9 3\n", "line 3 holds a value", id="text_cell"),
    pytest.param(" time v(a)\n 0 1\n 1e-9 nan\n 2e-9 3\n", "nan or inf", id="nan_cell"),
    pytest.param(" time v(a)\n 0 1\n 2e-9 2\n 1e-9 3\n", "not increasing", id="decreasing"),
    pytest.param(" time v(a)\n 0 1\n 1e-9 2\n 3e-9 3\n 4e-9 4\n", "uniform step", id="uneven"),
])
def test_garbled_files_fail(tmp_path, text, message):
    path = write(tmp_path / "garbled.txt", text)
    with pytest.raises(ValueError, match=message):
        spectra.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        spectra.read_wrdata(tmp_path / "absent.txt")


# Phasors and windows

def test_two_tones_recovered():
    amplitudes, frequencies, phases = [0.7, 0.2], [460e6, 480e6], [0.4, -1.1]
    time, signal = tones(amplitudes, frequencies, phases, 4000, offset=0.05)
    start, stop = spectra.window(frequencies + [1 / STEP], 50e-9, time[-1])
    for amplitude, frequency, phase in zip(amplitudes, frequencies, phases):
        value = spectra.phasor(time, signal, frequency, start, stop)
        assert abs(value - amplitude * np.exp(1j * phase)) < 1e-6


def test_window_known_answer():
    start, stop = spectra.window([400e6, 460e6], 100e-9, 1030e-9)
    assert stop == 1030e-9
    assert start == pytest.approx(130e-9, abs=1e-18)


def test_window_too_short_fails():
    with pytest.raises(ValueError, match="shorter than one period"):
        spectra.window([400e6, 460e6], 100e-9, 140e-9)
    with pytest.raises(ValueError, match="not a positive multiple"):
        spectra.window([400.5], 0.0, 1.0)


def test_window_not_whole_periods_fails():
    time, signal = tones([1.0], [400e6], [0.0], 2000)
    with pytest.raises(ValueError, match="not a whole number"):
        spectra.phasor(time, signal, 400e6, 0.0, 51e-9)


def test_window_outside_data_fails():
    time, signal = tones([1.0], [400e6], [0.0], 2000)
    with pytest.raises(ValueError, match="outside the data"):
        spectra.phasor(time, signal, 400e6, 75e-9, 125e-9)
    with pytest.raises(ValueError, match="outside the data"):
        spectra.phasor(time, signal, 400e6, -10e-9, 40e-9)


def test_too_few_samples_fails():
    time, signal = tones([1.0], [400e6], [0.0], 2000)
    with pytest.raises(ValueError, match="too few"):
        spectra.phasor(time, signal, 10e9, 0.0, 1e-9)


# Network figures

def test_three_db_reads_three():
    time, signal = tones([0.5, 0.5 / math.sqrt(2)], [400e6, 460e6], [0.0, 1.0], 2000)
    notch = spectra.phasor(time, signal, 460e6, 0.0, 50e-9)
    reference = spectra.phasor(time, signal, 400e6, 0.0, 50e-9)
    assert spectra.db(math.sqrt(2)) == pytest.approx(3.0103, abs=1e-4)
    assert spectra.rejection_db(notch, reference) == pytest.approx(3.0103, abs=1e-4)


def test_rejection_sign():
    assert spectra.rejection_db(0.1, 0.9) > 0
    assert spectra.rejection_db(0.9, 0.1) < 0


def test_port_references():
    source = 0.2 * np.exp(0.3j)
    assert spectra.s21(source / 2, source) == pytest.approx(1.0)
    assert spectra.s11(source / 2, source) == pytest.approx(0.0, abs=1e-15)
    assert spectra.s11(source, source) == pytest.approx(1.0)
    assert spectra.s11(0.0, source) == pytest.approx(-1.0)


def test_zero_fails():
    with pytest.raises(ValueError, match="zero"):
        spectra.db(0.0)
    with pytest.raises(ValueError, match="zero"):
        spectra.s21(0.1, 0.0)


def test_worst_point_either_order():
    one_db, two_db = 10 ** (-1 / 20), 10 ** (-2 / 20)
    assert spectra.insertion_loss_db(one_db, two_db) == pytest.approx(2.0)
    assert spectra.insertion_loss_db(two_db, one_db) == pytest.approx(2.0)

    low, high = 10 ** (-12 / 20), 10 ** (-9 / 20)
    assert spectra.worst_s11_db(low, high) == pytest.approx(-9.0)
    assert spectra.worst_s11_db(high, low) == pytest.approx(-9.0)


def test_power_references():
    assert spectra.available_power_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert spectra.output_power_dbm(math.sqrt(2 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-12)
    assert spectra.available_power_dbm(0.4) == pytest.approx(spectra.output_power_dbm(0.2))


def test_iip3_of_cubic():
    # y = x - k x^3 with two tones of amplitude A gives the fundamental
    # A (1 - 9/4 k A^2) and the product 3/4 k A^3
    k, amplitude = 2.0, 0.05
    frequencies = [460e6, 480e6]
    time, x = tones([amplitude] * 2, frequencies, [0.0, 0.5], 2000)
    y = x - k * x**3
    start, stop = 0.0, 50e-9

    p_in = spectra.output_power_dbm(spectra.phasor(time, x, frequencies[0], start, stop))
    p_fundamental = spectra.output_power_dbm(spectra.phasor(time, y, frequencies[0], start, stop))
    p_product = spectra.output_power_dbm(spectra.phasor(time, y, 500e6, start, stop))
    iip3 = spectra.iip3_dbm(p_in, p_fundamental, p_product)

    exact = spectra.output_power_dbm(math.sqrt(4 / (3 * k) * (1 - 9 / 4 * k * amplitude**2)))
    assert iip3 == pytest.approx(exact, abs=1e-6)
    assert iip3 == pytest.approx(spectra.output_power_dbm(math.sqrt(4 / (3 * k))), abs=0.05)


def test_supply_power_sign():
    time = np.arange(100) * 1e-9
    current = np.full(100, -5e-3)
    assert spectra.power_mw(time, current, 1.2, 0.0, 50e-9) == pytest.approx(6.0)
    with pytest.raises(ValueError, match="not positive"):
        spectra.power_mw(time, -current, 1.2, 0.0, 50e-9)
    with pytest.raises(ValueError, match="outside the data"):
        spectra.power_mw(time, current, 1.2, 0.0, 200e-9)


def test_regrid_restores_whole_periods():
    # A linearize step stretched by 5e-7, as ngspice writes it, then put back on 1/(256 f)
    frequency = 4e8
    exact = 1 / (256 * frequency)
    time = 15e-9 + exact * (1 + 5e-7) * np.arange(13825)
    run = {"time": time, "v(out)": 0.3 * np.cos(2 * np.pi * frequency * time + 0.4)}
    regridded = spectra.regrid(run, exact)
    assert spectra.step(regridded["time"]) == pytest.approx(exact, rel=1e-9)
    start, stop = spectra.window([frequency, 256 * frequency], regridded["time"][0], regridded["time"][-1])
    value = spectra.phasor(regridded["time"], regridded["v(out)"], frequency, start, stop)
    assert abs(value - 0.3 * np.exp(0.4j)) < 1e-4


def test_regrid_bad_step_fails():
    time = np.arange(10) * 1e-12
    with pytest.raises(ValueError):
        spectra.regrid({"time": time, "v(out)": time}, 0)
    with pytest.raises(ValueError):
        spectra.regrid({"time": time, "v(out)": time}, 1e-9)


def test_gain_from_a_passive_filter_fails():
    source = 0.2 * np.exp(0.3j)
    # swapped source and output nodes read as a gain
    with pytest.raises(ValueError, match=r"\|S21\| = 1.3 is above 1"):
        spectra.s21(0.65 * source, source)
    with pytest.raises(ValueError, match=r"\|S11\|"):
        spectra.s11(1.2 * source, source)
    assert abs(spectra.s21(0.49 * source, source)) == pytest.approx(0.98)


def test_binary_file_fails_with_its_name(tmp_path):
    path = tmp_path / "notch.txt"
    path.write_bytes(bytes(range(256)) * 4)
    with pytest.raises(ValueError, match="notch.txt: not a text file"):
        spectra.read_wrdata(path)


# Clock lines and supply bounce

LINE_FS = 4e8
LINE_STEP = 1 / (256 * LINE_FS)


def line_run(levels, fs=LINE_FS, periods=8):
    """Lines at multiples of fs, {multiple: peak volts}, over whole fs periods."""
    time = np.arange(round(periods * 256)) * (1 / (256 * fs))
    signal = np.zeros_like(time)
    for multiple, amplitude in levels.items():
        signal += amplitude * np.cos(2 * np.pi * multiple * fs * time + 0.3 * multiple)
    return time, signal, time[-1] + (time[1] - time[0])


def test_line_known_level():
    # 10 mV peak across 50 Ohm is 1 uW, -30 dBm
    time, signal, stop = line_run({8: 0.01})
    assert spectra.line_power_dbm(time, signal, 8 * LINE_FS, 0.0, stop) == pytest.approx(-30.0, abs=0.01)
    doubled = spectra.line_power_dbm(time, 2 * signal, 8 * LINE_FS, 0.0, stop)
    assert doubled == pytest.approx(-30.0 + 20 * math.log10(2), abs=0.01)


def test_worst_lines_split_at_one_gigahertz():
    # At 400 MHz, fs and 2 fs lie below 1 GHz and 3 fs to 16 fs above
    time, signal, stop = line_run({1: 1e-4, 2: 3e-4, 3: 2e-3, 8: 0.01, 16: 5e-3})
    (below, below_hz), (above, above_hz) = spectra.worst_lines_dbm(time, signal, LINE_FS, 0.0, stop)
    assert below == pytest.approx(spectra.output_power_dbm(3e-4), abs=0.01)
    assert below_hz == pytest.approx(2 * LINE_FS)
    assert above == pytest.approx(-30.0, abs=0.01)
    assert above_hz == pytest.approx(8 * LINE_FS)


@pytest.mark.parametrize("levels, worst_below, worst_above", [
    pytest.param({1: 2e-3, 2: 1e-3, 8: 4e-3, 16: 1e-3}, (1, 2e-3), (8, 4e-3), id="first_larger"),
    pytest.param({1: 1e-3, 2: 2e-3, 8: 1e-3, 16: 4e-3}, (2, 2e-3), (16, 4e-3), id="second_larger"),
])
def test_worst_line_either_order(levels, worst_below, worst_above):
    time, signal, stop = line_run(levels)
    below, above = spectra.worst_lines_dbm(time, signal, LINE_FS, 0.0, stop)
    assert below[1] == pytest.approx(worst_below[0] * LINE_FS)
    assert below[0] == pytest.approx(spectra.output_power_dbm(worst_below[1]), abs=0.01)
    assert above[1] == pytest.approx(worst_above[0] * LINE_FS)
    assert above[0] == pytest.approx(spectra.output_power_dbm(worst_above[1]), abs=0.01)


def test_lowest_fs_bands():
    # At 100 MHz the multiples 1 to 9 lie below 1 GHz, 10 to 16 above, over two fs periods
    time, signal, stop = line_run({9: 2e-3, 10: 1e-3, 16: 3e-3}, fs=1e8, periods=2)
    (below, below_hz), (above, above_hz) = spectra.worst_lines_dbm(time, signal, 1e8, 0.0, stop)
    assert below_hz == pytest.approx(9e8)
    assert above_hz == pytest.approx(1.6e9)
    assert below == pytest.approx(spectra.output_power_dbm(2e-3), abs=0.01)


def test_lines_bad_input_fails():
    time, signal, stop = line_run({8: 0.01})
    with pytest.raises(ValueError, match="zero everywhere"):
        spectra.worst_lines_dbm(time, np.zeros_like(signal), LINE_FS, 0.0, stop)
    with pytest.raises(ValueError, match="not a whole number"):
        spectra.worst_lines_dbm(time, signal, LINE_FS, 0.0, stop - 100 * LINE_STEP)
    with pytest.raises(ValueError, match="not positive"):
        spectra.worst_lines_dbm(time, signal, 0.0, 0.0, stop)
    with pytest.raises(ValueError, match="no multiple"):
        spectra.worst_lines_dbm(time, signal, LINE_FS, 0.0, stop, harmonics=2)
    with pytest.raises(ValueError, match="outside the data"):
        spectra.worst_lines_dbm(time, signal, LINE_FS, 0.0, 2 * stop)


def test_peak_to_peak_known_answer():
    # A 20 mV spike on an uneven grid, and a slow 6 mV sag outside the window
    time = np.array([0.0, 1e-9, 1.01e-9, 1.02e-9, 1.05e-9, 2e-9, 3e-9, 4e-9])
    signal = np.array([1.2, 1.2, 1.19, 1.21, 1.2, 1.2, 1.2, 1.194])
    assert spectra.peak_to_peak(time, signal, 0.5e-9, 3e-9) == pytest.approx(0.02, abs=1e-12)
    assert spectra.peak_to_peak(time, signal, 0.0, 4e-9) == pytest.approx(0.02, abs=1e-12)
    assert spectra.peak_to_peak(time, -signal, 0.5e-9, 3e-9) == pytest.approx(0.02, abs=1e-12)


def test_peak_to_peak_bad_input_fails():
    time = np.arange(10) * 1e-9
    with pytest.raises(ValueError, match="outside the data"):
        spectra.peak_to_peak(time, time, 0.0, 20e-9)
    with pytest.raises(ValueError, match="empty"):
        spectra.peak_to_peak(time, time, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="not on the time column"):
        spectra.peak_to_peak(time, time[:5], 0.0, 5e-9)
    with pytest.raises(ValueError, match="fewer than two"):
        spectra.peak_to_peak(time, time, 2.2e-9, 2.8e-9)


def test_supply_file_garbled_fails(tmp_path):
    # The on-die supply is written on ngspice's own uneven time points
    path = tmp_path / "notch_supply.txt"
    path.write_text(" time v(vdd_die) v(vss_die)\n 0 1.2 0\n 1e-12 1.19 0.01\n 5e-12 1.2 0\n")
    data = spectra.read_wrdata(path, ("v(vdd_die)", "v(vss_die)"), uniform=False)
    assert data["time"].size == 3
    path.write_text(" time v(vdd_die)\n 0 1.2\n 1e-12 1.19\n 5e-12 1.2\n")
    with pytest.raises(ValueError, match="notch_supply.txt: no column v\\(vss_die\\)"):
        spectra.read_wrdata(path, ("v(vdd_die)", "v(vss_die)"), uniform=False)
