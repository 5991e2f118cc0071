"""Model parameters from block-run logs."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import blocks  # noqa: E402

FS = 400e6


def switch_log(on, off):
    lines = []
    for index, (on_ohm, off_ohm) in enumerate(zip(on, off)):
        lines.append(f"switch_record switch={index} on_ohm={on_ohm} current=1e-3")
        lines.append(f"switch_record switch={index} off_ohm={off_ohm} current=1e-11")
    return "\n".join(lines)


def admittance_log(port_in, port_out, plate_in, plate_out, bridge, path, switch_ohm, frequencies=(20e6, FS), feed_ohm=6e3):
    """Port currents of the capacitance deck for a core of known elements."""
    lines = []
    feed = 1 / feed_ohm
    for f in frequencies:
        omega = 2 * math.pi * f
        through = blocks._path_current(switch_ohm, path, plate_in, plate_out, omega)
        table = {
            (0, 1): (feed + 1j * omega * (port_in + bridge), -1j * omega * bridge),
            (0, 2): (feed + 1j * omega * port_in, feed + 1j * omega * port_out),
            (1, 2): (feed + 1j * omega * (port_in + plate_in), feed + 1j * omega * (port_out + plate_out)),
        }
        table[(1, 1)] = (table[(0, 1)][0] + through, table[(0, 1)][1] - through)
        for (state, drive), (current_in, current_out) in table.items():
            lines.append(f"admittance_record state={state} drive={drive} frequency={f} in_re={current_in.real} "
                         f"in_im={current_in.imag} out_re={current_out.real} out_im={current_out.imag}")
    return "\n".join(lines)


def test_switch_resistance_mean_worst_and_leakiest():
    on = [6.0] * 16
    on[3], on[12] = 7.0, 5.0
    off = [1e9] * 16
    off[9] = 2e8
    figures = blocks.switch_resistance(switch_log(on, off))
    assert figures["switch_ohm"] == pytest.approx(6.0)
    assert figures["switch_worst_ohm"] == 7.0
    assert figures["off_ohm"] == 2e8
    # the same values in the other order
    figures = blocks.switch_resistance(switch_log(on[::-1], off[::-1]))
    assert figures["switch_worst_ohm"] == 7.0 and figures["off_ohm"] == 2e8


def test_switch_resistance_needs_every_switch():
    text = switch_log([6.0] * 15, [1e9] * 15)
    with pytest.raises(ValueError, match="16 switches"):
        blocks.switch_resistance(text)


def test_switch_resistance_refuses_garbled_and_negative():
    with pytest.raises(ValueError, match="not a number"):
        blocks.switch_resistance(switch_log([6.0] * 15 + ["6.O"], [1e9] * 16))
    with pytest.raises(ValueError, match="negative"):
        blocks.switch_resistance(switch_log([6.0] * 15 + [-6.0], [1e9] * 16))
    with pytest.raises(ValueError, match="no switch_record"):
        blocks.switch_resistance("nothing here")


def test_capacitances_known_core():
    known = {"port_in_farad": 1.0e-12, "port_out_farad": 1.1e-12, "plate_in_farad": 0.2e-12,
             "plate_out_farad": 0.3e-12, "bridge_farad": 20e-15, "path_farad": 20e-12, "ac_switch_ohm": 6.0,
             "feed_ohm": 6e3}
    text = admittance_log(known["port_in_farad"], known["port_out_farad"], known["plate_in_farad"],
                          known["plate_out_farad"], known["bridge_farad"], known["path_farad"], known["ac_switch_ohm"])
    figures = blocks.capacitances(text)
    for name, value in known.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_capacitances_follow_a_doubled_path():
    text = admittance_log(1e-12, 1e-12, 0.2e-12, 0.2e-12, 0, 40e-12, 3.0)
    figures = blocks.capacitances(text)
    assert figures["path_farad"] == pytest.approx(40e-12, rel=1e-3)
    assert figures["ac_switch_ohm"] == pytest.approx(3.0, rel=1e-3)


def test_capacitances_read_the_feed():
    text = admittance_log(1e-12, 1e-12, 0.2e-12, 0.2e-12, 0, 20e-12, 6.0, feed_ohm=3e3)
    assert blocks.capacitances(text)["feed_ohm"] == pytest.approx(3e3, rel=1e-6)
    text = admittance_log(1e-12, 1e-12, 0.2e-12, 0.2e-12, 0, 20e-12, 6.0, feed_ohm=-3e3)
    with pytest.raises(ValueError, match="feed_ohm"):
        blocks.capacitances(text)


def test_capacitances_need_both_states_and_drives():
    text = admittance_log(1e-12, 1e-12, 0.2e-12, 0.2e-12, 0, 20e-12, 6.0)
    short = "\n".join(line for line in text.splitlines() if "state=1 drive=2" not in line)
    with pytest.raises(ValueError, match="two states"):
        blocks.capacitances(short)


def trapezoid_phases(windows, period, edge=20e-12, periods=3, step=1e-12, vdd=1.2):
    """Phase waveforms whose conductance window is known: linear edges, switch on above half supply."""
    time = np.arange(0, periods * period, step)
    phases = []
    for start, stop in windows:
        volts = np.zeros_like(time)
        for cycle in range(-1, periods + 1):
            rise, fall = start + cycle * period, stop + cycle * period
            up = np.clip((time - (rise - edge / 2)) / edge, 0, 1)
            down = np.clip(((fall + edge / 2) - time) / edge, 0, 1)
            volts = np.maximum(volts, np.minimum(up, down) * vdd)
        phases.append(volts)
    return time, phases


def step_probe(vdd=1.2):
    """A switch that is fully on above half supply and off below."""
    gate = np.linspace(0, 1.4, 2801)
    conductance = np.where(gate > vdd / 2, 1.0, 1e-9)
    return gate, conductance


def test_phase_windows_known_skew_and_gap():
    period = 1 / FS
    slot = period / 8
    windows = [(k * slot + 5e-12, (k + 1) * slot - 5e-12) for k in range(8)]
    # path 3 late by 20 ps
    windows[3] = (windows[3][0] + 20e-12, windows[3][1] + 20e-12)
    time, phases = trapezoid_phases(windows, period)
    gate, conductance = step_probe()
    measured = blocks.phase_windows(time, phases, gate, conductance, 1.2, FS)
    for (start, stop), (known_start, known_stop) in zip(measured, windows):
        assert start == pytest.approx(known_start - windows[0][0], abs=2e-12)
        assert stop == pytest.approx(known_stop - windows[0][0], abs=2e-12)
    timing = blocks.window_figures(measured, FS)
    assert timing["window_s"] == pytest.approx(slot - 10e-12, abs=1e-12)
    assert timing["largest_gap_s"] == pytest.approx(30e-12, abs=2e-12)
    assert timing["smallest_gap_s"] == pytest.approx(-10e-12, abs=2e-12)
    assert timing["skew_s"] == pytest.approx(20e-12, abs=2e-12)


def test_window_figures_pick_worst_in_either_order():
    period = 1 / FS
    slot = period / 8
    windows = [(k * slot, (k + 1) * slot) for k in range(8)]
    windows[2] = (windows[2][0], windows[2][1] - 15e-12)
    windows[6] = (windows[6][0], windows[6][1] + 7e-12)
    timing = blocks.window_figures(windows, FS)
    assert timing["largest_gap_s"] == pytest.approx(15e-12)
    assert timing["smallest_gap_s"] == pytest.approx(-7e-12)
    windows[2], windows[6] = (windows[2][0], windows[2][1] + 30e-12), (windows[6][0], windows[6][1] - 30e-12)
    timing = blocks.window_figures(windows, FS)
    assert timing["largest_gap_s"] == pytest.approx(23e-12)
    assert timing["smallest_gap_s"] == pytest.approx(-15e-12)


def test_phase_windows_refuse_a_short_record():
    period = 1 / FS
    time, phases = trapezoid_phases([(0, period / 8)] * 8, period, periods=1)
    gate, conductance = step_probe()
    with pytest.raises(ValueError, match="shorter"):
        blocks.phase_windows(time, phases, gate, conductance, 1.2, FS)


def test_read_columns_refuses_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time phase0\n 0 1\n 1e-12 1.1\n")
    assert blocks.read_columns(good)["phase0"][1] == pytest.approx(1.1)
    bad = tmp_path / "bad.txt"
    bad.write_text(" time phase0 phase1\n 0 1\n 1e-12 1.1\n")
    with pytest.raises(ValueError):
        blocks.read_columns(bad)


def test_channel_capacitance_is_on_less_off():
    assert blocks.channel_capacitance("channel_record on_farad=2.5e-13 off_farad=1.5e-13") == pytest.approx(1.0e-13)
    with pytest.raises(ValueError, match="positive channel"):
        blocks.channel_capacitance("channel_record on_farad=1.5e-13 off_farad=2.5e-13")
    with pytest.raises(ValueError, match="one channel_record"):
        blocks.channel_capacitance("channel_record on_farad=2.5e-13")


def leak_log(scale_in=1.0, scale_out=1.0):
    lines = []
    for side, scale in ((0, scale_in), (1, scale_out)):
        for volts in np.arange(-0.25, 0.1, 0.005):
            current = -scale * 1e-6 * math.exp(-(volts + 0.1) / 0.04)
            lines.append(f"leak_record side={side} volts={volts:.4f} current={current:.6e}")
    return "\n".join(lines)


def test_leak_conductance_is_the_slope_at_the_idle_voltage():
    curves = blocks.plate_leakage(leak_log(1.0, 3.0))
    # exponential of 40 mV: slope = current / 40 mV, so 25 uS at -0.1 V for 1 uA
    assert blocks.leak_conductance(*curves[0], -0.1) == pytest.approx(25e-6, rel=0.02)
    assert blocks.leak_conductance(*curves[1], -0.1) == pytest.approx(75e-6, rel=0.02)
    assert blocks.leak_conductance(*curves[0], -0.14) == pytest.approx(25e-6 * math.exp(1), rel=0.02)
    with pytest.raises(ValueError, match="outside"):
        blocks.leak_conductance(*curves[0], -0.4)


def test_plate_leakage_needs_both_sides():
    text = "\n".join(line for line in leak_log().splitlines() if "side=1" not in line)
    with pytest.raises(ValueError, match="side 0"):
        blocks.plate_leakage(text)


def test_off_plate_volts_reads_only_the_idle_stretch():
    time = np.linspace(0, 1, 1000)
    share = np.where(time < 0.125, 1.0, 0.0)
    plate = np.where(time < 0.125, 0.1, -0.1)
    assert blocks.off_plate_volts(time, share, plate) == pytest.approx(-0.1)
    with pytest.raises(ValueError):
        blocks.off_plate_volts(time, np.ones_like(time), plate)
