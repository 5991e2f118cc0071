"""Four-wire switch resistance from a test-mode run."""

import numpy as np

from . import spectra

SWITCHES = 16
GROUP = 8
COLUMNS = ("time", "v(strobe)", "v(sense_p)", "v(sense_n)", "i(vforce)")

# Sample this long before each strobe edge, when the step has settled
GUARD = 1e-9

# Force current below this counts as no current
LEAST_CURRENT = 1e-6


class FourWireError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    try:
        return spectra.read_wrdata(path, COLUMNS, uniform=False)
    except ValueError as error:
        raise FourWireError(str(error)) from None


def rising_edges(time, signal):
    """Times at which the signal rises through half its swing."""
    level = (np.max(signal) + np.min(signal)) / 2
    above = signal > level
    edges = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
        edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(edges)


def step_readings(table):
    """Sense voltage and force current at the end of each step, one row per switch."""
    time = table["time"]
    edges = rising_edges(time, table["v(strobe)"])
    if len(edges) != SWITCHES:
        raise FourWireError(f"{len(edges)} strobe edges, expected {SWITCHES}")
    moments = edges - GUARD
    if moments[0] <= time[0]:
        raise FourWireError("the first step ends before the run starts")
    sense = np.interp(moments, time, table["v(sense_p)"] - table["v(sense_n)"])
    current = np.interp(moments, time, table["i(vforce)"])
    return sense, current


def resistances(sense, current):
    """Resistance of each switch; a step without current, or a reversed reading, fails."""
    sense = np.asarray(sense, dtype=float)
    current = np.asarray(current, dtype=float)
    if sense.shape != (SWITCHES,) or current.shape != (SWITCHES,):
        raise FourWireError(f"expected {SWITCHES} readings, got {sense.size} and {current.size}")
    for switch, amps in enumerate(current):
        if not abs(amps) > LEAST_CURRENT:
            raise FourWireError(f"switch {switch}: no force current ({amps:.3g} A)")
    values = sense / current
    for switch, ohms in enumerate(values):
        if not ohms > 0:
            raise FourWireError(f"switch {switch}: resistance {ohms:.3g} Ohm is not positive")
    return values


def worst_deviation_pct(values):
    """Largest |R - mean| / mean in percent, each switch against the mean of its own group of eight."""
    values = np.asarray(values, dtype=float)
    if values.shape != (SWITCHES,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise FourWireError(f"expected {SWITCHES} positive resistances")
    worst = 0.0
    for group in (values[:GROUP], values[GROUP:]):
        mean = group.mean()
        worst = max(worst, float(np.max(np.abs(group - mean)) / mean * 100))
    return worst


def measure(path):
    """Resistances, worst deviation in percent and mean resistance of one run."""
    sense, current = step_readings(read_table(path))
    values = resistances(sense, current)
    return values, worst_deviation_pct(values), float(values.mean())
