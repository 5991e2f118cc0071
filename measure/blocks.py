"""Model parameters from the block runs of the model bench."""

import math
import re

import numpy as np

SWITCHES = 16
PATHS = 8


def records(text, tag):
    """The 'tag key=value ...' lines of a log, as dicts of floats, in order."""
    found = []
    for line in text.splitlines():
        if not line.startswith(tag + " "):
            continue
        fields = {}
        for word in line.split()[1:]:
            key, sep, value = word.partition("=")
            if not sep:
                raise ValueError(f"{tag}: unreadable field '{word}'")
            try:
                fields[key] = float(value)
            except ValueError:
                raise ValueError(f"{tag}: {key} is not a number ('{value}')") from None
            if not math.isfinite(fields[key]):
                raise ValueError(f"{tag}: {key} is not finite")
        found.append(fields)
    if not found:
        raise ValueError(f"no {tag} lines")
    return found


def switch_resistance(text):
    """Mean and worst on resistance and the lowest off resistance of the 16 switches."""
    lines = records(text, "switch_record")
    on = {int(line["switch"]): line["on_ohm"] for line in lines if "on_ohm" in line}
    off = {int(line["switch"]): line["off_ohm"] for line in lines if "off_ohm" in line}
    if sorted(on) != list(range(SWITCHES)) or sorted(off) != list(range(SWITCHES)):
        raise ValueError(f"expected on and off readings of {SWITCHES} switches, got {len(on)} and {len(off)}")
    values = [*on.values(), *off.values()]
    if min(values) <= 0:
        raise ValueError("a switch reads zero or negative resistance")
    return {
        "switch_ohm": float(np.mean(list(on.values()))),
        "switch_worst_ohm": max(on.values()),
        "off_ohm": min(off.values()),
    }


def channel_capacitance(text):
    """A switch's gate-channel capacitance: its terminals' capacitance on less off."""
    lines = records(text, "channel_record")
    if len(lines) != 1 or set(lines[0]) != {"on_farad", "off_farad"}:
        raise ValueError("expected one channel_record with on_farad and off_farad")
    channel = lines[0]["on_farad"] - lines[0]["off_farad"]
    if not channel > 0 or lines[0]["off_farad"] <= 0:
        raise ValueError(f"the switch reads {channel:.4g} F more on than off, not a positive channel")
    return channel


def plate_leakage(text):
    """Each side's leakage current into a held-off plate against the plate's voltage."""
    curves = {}
    for line in records(text, "leak_record"):
        curves.setdefault(int(line["side"]), []).append((line["volts"], line["current"]))
    if sorted(curves) != [0, 1]:
        raise ValueError("expected leak_record lines for side 0 (RFIN) and side 1 (RFOUT)")
    result = {}
    for side, points in curves.items():
        points = sorted(points)
        volts = np.array([point[0] for point in points])
        if len(points) < 5 or np.any(np.diff(volts) <= 0):
            raise ValueError(f"leakage side {side}: too few or repeated voltages")
        result[side] = (volts, np.array([point[1] for point in points]))
    return result


def leak_conductance(volts, current, at):
    """Small-signal conductance of the leakage at one plate voltage, from the sweep's slope."""
    if not volts[0] <= at <= volts[-1]:
        raise ValueError(f"a plate voltage of {at:.4g} V lies outside the leakage sweep ({volts[0]:.3g} to {volts[-1]:.3g} V)")
    slope = np.gradient(current, volts)
    return abs(float(np.interp(at, volts, slope)))


def off_plate_volts(time, share, plate):
    """Mean voltage of a plate while its own switch conducts less than 1 % of full-on."""
    off = share < 0.01
    if off.sum() < 2 or off.all():
        raise ValueError("the plate record has no off and on stretches")
    return float(np.mean(plate[off]))


def _admittances(text):
    """Port currents per (state, drive, frequency), as complex admittances for 1 V of drive."""
    table = {}
    for line in records(text, "admittance_record"):
        key = (int(line["state"]), int(line["drive"]), line["frequency"])
        table[key] = (complex(line["in_re"], line["in_im"]), complex(line["out_re"], line["out_im"]))
    frequencies = sorted({key[2] for key in table})
    expected = {(state, drive, f) for state in (0, 1) for drive in (1, 2) for f in frequencies}
    if len(frequencies) != 2 or set(table) != expected:
        raise ValueError("expected two states, two drives and two frequencies of admittance_record")
    return table, frequencies


def _path_current(switch_ohm, path_farad, plate_in, plate_out, omega):
    """Current into a grounded RFOUT through one held path, for 1 V at RFIN."""
    conductance = 1 / switch_ohm
    plate_a, plate_b, series = 1j * omega * plate_in, 1j * omega * plate_out, 1j * omega * path_farad
    # nodal equations of plates A and B
    matrix = np.array([[conductance + plate_a + series, -series], [-series, series + plate_b + conductance]])
    volts = np.linalg.solve(matrix, np.array([conductance, 0]))
    return conductance * volts[1]


def capacitances(text):
    """Port, plate, path and port-to-port capacitance, and the path's AC switch resistance.

    State 0 holds every phase low, state 1 holds path 0 on. Drive 1 puts 1 V on RFIN with RFOUT
    at AC ground, drive 2 puts 1 V on both ports, so the path capacitor carries no current.
    """
    table, frequencies = _admittances(text)
    low, high = frequencies
    omega = 2 * math.pi * high

    def farad(admittance, w=omega):
        return admittance.imag / w

    port_in = farad(table[(0, 2, high)][0])
    port_out = farad(table[(0, 2, high)][1])
    plate_in = farad(table[(1, 2, high)][0]) - port_in
    plate_out = farad(table[(1, 2, high)][1]) - port_out
    bridge = -farad(table[(0, 1, high)][1])

    # Fit the held path's switch resistance and capacitor to its current at both frequencies
    measured = [-(table[(1, 1, f)][1] - table[(0, 1, f)][1]) for f in frequencies]
    first = measured[-1]
    impedance = 1 / first
    switch_ohm = max(impedance.real / 2, 1e-3)
    path_farad = -1 / (omega * impedance.imag) if impedance.imag < 0 else float("nan")
    if not path_farad > 0:
        raise ValueError("the held path does not read capacitive at fs")
    for _ in range(50):
        errors = [_path_current(switch_ohm, path_farad, plate_in, plate_out, 2 * math.pi * f) - value
                  for f, value in zip(frequencies, measured)]
        step_r = switch_ohm * 1e-4
        step_c = path_farad * 1e-4
        jacobian = []
        for f in frequencies:
            w = 2 * math.pi * f
            base = _path_current(switch_ohm, path_farad, plate_in, plate_out, w)
            jacobian.append([(_path_current(switch_ohm + step_r, path_farad, plate_in, plate_out, w) - base) / step_r,
                             (_path_current(switch_ohm, path_farad + step_c, plate_in, plate_out, w) - base) / step_c])
        rows = np.array([[value.real for value in row] for row in jacobian] + [[value.imag for value in row] for row in jacobian])
        rhs = np.array([e.real for e in errors] + [e.imag for e in errors])
        delta = np.linalg.lstsq(rows, -rhs, rcond=None)[0]
        switch_ohm += delta[0]
        path_farad += delta[1]
        if abs(delta[0]) < 1e-9 * switch_ohm and abs(delta[1]) < 1e-9 * path_farad:
            break
    else:
        raise ValueError("the path fit did not converge")
    # The port's conductance with every path off is its bias feed to the decoupled VB.
    feed_siemens = table[(0, 1, high)][0].real
    results = {
        "port_in_farad": port_in, "port_out_farad": port_out, "plate_in_farad": plate_in,
        "plate_out_farad": plate_out, "bridge_farad": bridge, "path_farad": path_farad, "ac_switch_ohm": switch_ohm,
        "feed_ohm": 1 / feed_siemens if feed_siemens > 0 else -1.0,
    }
    for name in ("port_in_farad", "port_out_farad", "plate_in_farad", "plate_out_farad", "path_farad", "ac_switch_ohm", "feed_ohm"):
        if not results[name] > 0:
            raise ValueError(f"{name} reads {results[name]:.4g}, not positive")
    return results


def read_columns(path):
    """A wrdata file with its header line, as a dict of columns."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty")
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    return {name: data[:, index] for index, name in enumerate(header)}


def phase_windows(time, phases, gate_volts, conductance, vdd, fs):
    """Each path's equivalent on-window, as (start, stop) in seconds after phase 0's start.

    A switch with finite edges is replaced by an ideal one that passes the same charge: its
    window is the pulse's conductance integral over the full-on conductance, centred on the
    conductance centroid. Every whole pulse in the record is taken, and the windows averaged.
    """
    period = 1 / fs
    full_on = float(np.interp(vdd, gate_volts, conductance))
    if not full_on > 0:
        raise ValueError("the switch probe reads no conductance at the supply")
    if time[-1] - time[0] < period * 1.5:
        raise ValueError("the phase record is shorter than one and a half periods")
    centres, widths = [], []
    for volts in phases:
        share = np.interp(volts, gate_volts, conductance) / full_on
        on = share > 0.01
        edges = np.flatnonzero(np.diff(on.astype(int)))
        pulses = [(a + 1, b + 1) for a, b in zip(edges[:-1], edges[1:]) if on[a + 1]]
        if not pulses:
            raise ValueError("a phase has no whole pulse in the record")
        pulse_centres, pulse_widths = [], []
        for first, last in pulses:
            segment = slice(max(first - 1, 0), last + 1)
            area = np.trapezoid(share[segment], time[segment])
            pulse_widths.append(area)
            pulse_centres.append(np.trapezoid(share[segment] * time[segment], time[segment]) / area)
        widths.append(float(np.mean(pulse_widths)))
        centres.append(pulse_centres[0])
    reference = centres[0]
    windows = []
    for centre, width in zip(centres, widths):
        offset = (centre - reference) % period
        windows.append((offset - width / 2, offset + width / 2))
    # Start phase 0 at zero
    shift = windows[0][0]
    return [(start - shift, stop - shift) for start, stop in windows]


def window_figures(windows, fs):
    """Mean window, worst skew of the window centres from k/8 of a period, and the worst gap and overlap."""
    period = 1 / fs
    count = len(windows)
    centres = np.array([(start + stop) / 2 for start, stop in windows])
    ideal = centres[0] + np.arange(count) * period / count
    skew = (centres - ideal + period / 2) % period - period / 2
    gaps = []
    for index, (start, stop) in enumerate(windows):
        following = windows[(index + 1) % count][0] + (period if index == count - 1 else 0)
        gaps.append(following - stop)
    return {
        "window_s": float(np.mean([stop - start for start, stop in windows])),
        "skew_s": float(np.max(np.abs(skew))),
        "largest_gap_s": max(gaps),
        "smallest_gap_s": min(gaps),
    }


# Conductance levels, as shares of full-on, at which a switch's profile takes a new interval
PROFILE_LEVELS = (0.003, 0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98)


def conductance_profile(time, phases, gate_volts, conductance, vdd, fs, levels=PROFILE_LEVELS):
    """One period of every switch's conductance, as (start, length, shares) intervals.

    The period starts at phase 0's first rise through the lowest level. A new interval
    begins wherever any path's share crosses one of the levels, and each interval holds
    every path's mean share over it; a mean below the lowest level counts as off.
    """
    period = 1 / fs
    full_on = float(np.interp(vdd, gate_volts, conductance))
    if not full_on > 0:
        raise ValueError("the switch probe reads no conductance at the supply")
    shares = np.array([np.interp(volts, gate_volts, conductance) / full_on for volts in phases])
    rising = np.flatnonzero((shares[0, :-1] < levels[0]) & (shares[0, 1:] >= levels[0]))
    if not rising.size or time[rising[0]] + period > time[-1]:
        raise ValueError("the phase record holds no whole period after phase 0 rises")
    begin = time[rising[0]]
    inside = (time >= begin) & (time <= begin + period)
    grid, shares = time[inside] - begin, shares[:, inside]
    # Mark each sample by the level band of every path
    bands = np.stack([np.searchsorted(levels, row) for row in shares])
    change = np.flatnonzero(np.any(bands[:, 1:] != bands[:, :-1], axis=0)) + 1
    edges = np.concatenate([[0], change, [grid.size - 1]])
    edges = np.unique(edges)
    profile = []
    for first, last in zip(edges[:-1], edges[1:]):
        span = slice(first, last + 1)
        length = grid[last] - grid[first]
        if length <= 0:
            continue
        mean = np.trapezoid(shares[:, span], grid[span], axis=1) / length
        mean = np.where(mean < levels[0], 0.0, mean)
        profile.append((float(grid[first]), float(length), tuple(float(value) for value in mean)))
    # Close the period exactly
    start, _, last_shares = profile[-1]
    profile[-1] = (start, period - start, last_shares)
    return tuple(profile)
