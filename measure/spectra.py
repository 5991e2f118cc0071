# Bench spectra and figures

import math
from pathlib import Path

import numpy as np

SOURCE_OHMS = 50.0

# Edge slack in samples, and allowed drift of a time point off the uniform grid
EDGE_SLACK = 1e-3
GRID_SLACK = 1e-2


def read_wrdata(path, columns=(), uniform=True):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) into name -> array.

    Every name in columns must be present. With uniform, the time column must
    be on one step, as linearize writes it.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file (it does not decode)") from None
    lines = [line.split() for line in text.splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    # Check the header
    names = [name.lower() for name in lines[0]]
    if any(_is_number(name) for name in names):
        raise ValueError(f"{path}: first line is not a header of vector names")
    if names[0] != "time":
        raise ValueError(f"{path}: first column is {names[0]!r}, not time")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in header (is wr_singlescale set?)")
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two rows of data")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ValueError(
                f"{path}: line {number} has {len(fields)} values, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: data holds a value that is not finite (nan or inf)")

    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time column is not increasing")
    if uniform:
        try:
            step(data[:, 0])
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def step(time):
    """Time step of a uniform, increasing time column."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time column needs at least two points")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time column is not increasing")
    delta = (time[-1] - time[0]) / (time.size - 1)

    # Allow for the 9 significant digits that wrdata prints
    grid = time[0] + delta * np.arange(time.size)
    slack = GRID_SLACK * delta + 1e-8 * np.abs(time)
    if np.any(np.abs(time - grid) > slack):
        raise ValueError("time column is not on a uniform step (run linearize first)")
    return delta


def regrid(run, sample_step):
    """Interpolate every column onto an exact step from the first sample.

    ngspice's linearize stretches its step slightly to fit the span, which is
    enough to break a whole-period window.
    """
    time = np.asarray(run["time"], dtype=float)
    step(time)
    if not sample_step > 0:
        raise ValueError(f"sample step {sample_step:g} s is not positive")
    count = math.floor((time[-1] - time[0]) / sample_step * (1 + 1e-12)) + 1
    if count < 2:
        raise ValueError("the run is shorter than two sample steps")
    grid = time[0] + sample_step * np.arange(count)
    grid[-1] = min(grid[-1], time[-1])
    return {name: grid if name == "time" else np.interp(grid, time, np.asarray(values, dtype=float))
            for name, values in run.items()}


def _span(time, start, stop):
    """Index range of the samples in [start, stop)."""
    time = np.asarray(time, dtype=float)
    delta = step(time)
    if not stop > start:
        raise ValueError(f"window [{start:g}, {stop:g}) is empty")

    # Check the window lies inside the data
    first = math.ceil((start - time[0]) / delta - EDGE_SLACK)
    last = math.ceil((stop - time[0]) / delta - EDGE_SLACK)
    if first < 0 or last > time.size:
        raise ValueError(
            f"window [{start:g}, {stop:g}) lies outside the data "
            f"[{time[0]:g}, {time[-1] + delta:g})")
    return first, last, delta


def phasor(time, signal, frequency, start, stop, tolerance=1e-3):
    """Peak complex amplitude of one tone, a*cos(2*pi*f*t + phi) -> a*exp(j*phi).

    The window [start, stop) must hold a whole number of periods, within
    tolerance (in periods).
    """
    if not frequency > 0:
        raise ValueError(f"frequency {frequency:g} Hz is not positive")
    first, last, delta = _span(time, start, stop)
    count = last - first

    # Check sampling and whole periods
    if count < 4 or frequency * delta >= 0.5:
        raise ValueError(
            f"window [{start:g}, {stop:g}) holds {count} samples, too few for {frequency:g} Hz")
    periods = frequency * count * delta
    if abs(periods - round(periods)) > tolerance:
        raise ValueError(
            f"window [{start:g}, {stop:g}) holds {periods:.6f} periods of {frequency:g} Hz, "
            f"not a whole number")

    # Project onto the tone
    samples = np.asarray(signal, dtype=float)[first:last]
    if samples.size != count:
        raise ValueError("signal is shorter than its time column")
    times = np.asarray(time, dtype=float)[first:last]
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * times))


def window(frequencies, start, stop_limit, resolution=1.0):
    """Longest window in [start, stop_limit] that ends at stop_limit and holds
    a whole number of periods of every frequency.

    Frequencies are in Hz and must be whole multiples of resolution. Add
    1/step to the frequencies to keep the window on the sample grid.
    """
    if not frequencies:
        raise ValueError("no frequencies given")

    # Find the common base frequency
    counts = []
    for frequency in frequencies:
        count = frequency / resolution
        if not frequency > 0 or abs(count - round(count)) > 1e-6 * max(1.0, count):
            raise ValueError(
                f"frequency {frequency:g} Hz is not a positive multiple of {resolution:g} Hz")
        counts.append(round(count))
    base = math.gcd(*counts) * resolution

    # Fit whole base periods, anchored at the end
    periods = math.floor((stop_limit - start) * base + 1e-9)
    if periods < 1:
        raise ValueError(
            f"[{start:g}, {stop_limit:g}] is shorter than one period of {base:g} Hz")
    return stop_limit - periods / base, stop_limit


def s21(v_out, v_source):
    """S21 from the output phasor and the source EMF, 50 Ohm at both ports.

    A passive filter cannot give |S21| above 1, so such a reading (swapped nodes, a wrong
    source) raises ValueError.
    """
    value = 2.0 * v_out / _nonzero(v_source, "source phasor")
    return _passive(value, "S21")


def s11(v_port, v_source):
    """S11 from the input port phasor and the source EMF behind 50 Ohm, at most 1 in magnitude."""
    value = 2.0 * v_port / _nonzero(v_source, "source phasor") - 1.0
    return _passive(value, "S11")


def _passive(value, what):
    magnitude = np.abs(np.asarray(value))
    # Allow 0.01 dB for interpolation, which a lossless synthetic run reaches
    if np.any(magnitude > 1.0 + 1e-3):
        raise ValueError(f"|{what}| = {float(np.max(magnitude)):.4g} is above 1, which a passive filter cannot give "
                         "(swapped nodes or a wrong source)")
    return value


def db(value):
    """20*log10(|value|)."""
    return 20.0 * np.log10(np.abs(_nonzero(value, "value")))


def rejection_db(s21_notch, s21_reference):
    """Rejection at the notch against a reference point, positive when the notch is deeper."""
    return db(s21_reference) - db(s21_notch)


def insertion_loss_db(*s21_values):
    """Largest loss, -db(S21), over the given points."""
    if not s21_values:
        raise ValueError("no S21 values given")
    return max(float(-db(value)) for value in s21_values)


def worst_s11_db(*s11_values):
    """Largest (least negative) db(S11) over the given points."""
    if not s11_values:
        raise ValueError("no S11 values given")
    return max(float(db(value)) for value in s11_values)


def available_power_dbm(v_source_peak):
    """Power that a source of peak EMF v behind 50 Ohm gives a matched load."""
    amplitude = np.abs(_nonzero(v_source_peak, "source amplitude"))
    return 10.0 * np.log10(amplitude**2 / (8.0 * SOURCE_OHMS) / 1e-3)


def output_power_dbm(v_out_peak):
    """Power of a peak voltage v across the 50 Ohm load."""
    amplitude = np.abs(_nonzero(v_out_peak, "output amplitude"))
    return 10.0 * np.log10(amplitude**2 / (2.0 * SOURCE_OHMS) / 1e-3)


def iip3_dbm(p_in_dbm, p_fundamental_out_dbm, p_product_out_dbm):
    """Input third-order intercept from one tone's input power and the output
    powers of its fundamental and third-order product."""
    return p_in_dbm + (p_fundamental_out_dbm - p_product_out_dbm) / 2.0


def line_power_dbm(time, signal, frequency, start, stop):
    """Power of one line into the 50 Ohm across which signal is read."""
    return float(output_power_dbm(abs(phasor(time, signal, frequency, start, stop))))


def worst_lines_dbm(time, signal, fs, start, stop, split=1e9, harmonics=16):
    """Worst line among the multiples of fs below split, and among those from split up to
    harmonics times fs, each as (dBm into 50 Ohm, frequency in Hz).

    The window [start, stop) must hold whole periods of fs, so every multiple is an exact bin.
    """
    if not fs > 0:
        raise ValueError(f"fs {fs:g} Hz is not positive")
    first, last, _ = _span(time, start, stop)
    if not np.any(np.asarray(signal, dtype=float)[first:last]):
        raise ValueError("the signal is zero everywhere in the window (wrong column or no run)")
    below, above = [], []
    for multiple in range(1, harmonics + 1):
        frequency = multiple * fs
        level = line_power_dbm(time, signal, frequency, start, stop)
        (below if frequency < split else above).append((level, frequency))

    # Both bands must hold a line, or the figure would stand for nothing
    if not below or not above:
        raise ValueError(
            f"fs = {fs:g} Hz puts no multiple up to {harmonics} on one side of {split:g} Hz")
    return max(below), max(above)


def peak_to_peak(time, signal, start, stop):
    """Largest minus smallest sample in [start, stop], on any time grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size:
        raise ValueError("signal is not on the time column")
    if not stop > start:
        raise ValueError(f"window [{start:g}, {stop:g}] is empty")
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise ValueError(
            f"window [{start:g}, {stop:g}] lies outside the data [{time[0]:g}, {time[-1]:g}]")
    inside = signal[(time >= start - slack) & (time <= stop + slack)]
    if inside.size < 2:
        raise ValueError(f"window [{start:g}, {stop:g}] holds fewer than two samples")
    return float(inside.max() - inside.min())


def power_mw(time, current, vdd, start, stop):
    """Mean supply power in mW over [start, stop).

    ngspice reports a voltage source's current flowing from its + node through
    the source, so a supply that feeds the circuit reads negative. The sign is
    flipped here, and the result must come out positive.
    """
    first, last, _ = _span(time, start, stop)
    current = np.asarray(current, dtype=float)
    if current.size != np.asarray(time).size:
        raise ValueError("current is not on the time column")
    supply = np.broadcast_to(np.asarray(vdd, dtype=float), current.shape)
    power = -1e3 * float(np.mean(supply[first:last] * current[first:last]))
    if not power > 0:
        raise ValueError(
            f"supply power over [{start:g}, {stop:g}) is {power:g} mW, not positive "
            f"(wrong source, sign or window)")
    return power


def _nonzero(value, what):
    array = np.asarray(value)
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{what} is not finite")
    if np.any(array == 0):
        raise ValueError(f"{what} is zero")
    return value
