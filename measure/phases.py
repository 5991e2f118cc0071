"""Phase order check for the startup bench."""

import numpy as np

from . import spectra

PHASES = 8
PHASE_COLUMNS = tuple(f"phase{index}" for index in range(PHASES))
COLUMNS = ("time", "v(clk)", "v(reset_n)", "v(test)", "v(vdd)") + PHASE_COLUMNS

# Periods left out after each start for the RUN synchroniser and the load
SETTLE_PERIODS = 8


class PhaseError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with one scale and vector names."""
    try:
        return spectra.read_wrdata(path, COLUMNS, uniform=False)
    except ValueError as error:
        raise PhaseError(str(error)) from None


def crossings(time, signal, level, rising):
    """Times at which the signal passes the level, interpolated between samples."""
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        found = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        found = np.nonzero((signal[:-1] >= 0) & (signal[1:] < 0))[0]
    share = signal[found] / (signal[found] - signal[found + 1])
    return time[found] + share * (time[found + 1] - time[found])


def clock_edges(time, clock, supply):
    """Rising clock edges at half the supply, and the clock period."""
    edges = crossings(time, clock - supply / 2, 0.0, rising=True)
    if len(edges) < 3:
        raise PhaseError("the clock has fewer than three rising edges")
    period = float(np.median(np.diff(edges)))
    if period <= 0 or np.max(np.abs(np.diff(edges) - period)) > 0.1 * period:
        raise PhaseError("the clock period is not steady")
    return edges, period


def phase_delay(time, phases, supply, edges, period):
    """Delay of the phase edges behind the clock edges, modulo one period."""
    offsets = []
    for signal in phases:
        for rise in crossings(time, signal - supply / 2, 0.0, rising=True):
            # Measure from the last clock edge before the rise, so that a small error
            # in the period does not build up over a long record
            before = edges[edges <= rise]
            reference = before[-1] if len(before) else edges[0]
            offsets.append(((rise - reference) % period) / period)
    if not offsets:
        return 0.0
    # Average on the circle, because a delay near one period wraps to zero
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(offsets))))
    return float((angle / (2 * np.pi)) % 1.0) * period


def sample_states(time, phases, supply, instants):
    """Hot phase indices at each sampling instant, against half the supply."""
    half = np.interp(instants, time, supply) / 2
    levels = np.array([np.interp(instants, time, signal) for signal in phases])
    return [tuple(np.nonzero(levels[:, column] > half[column])[0]) for column in range(len(instants))]


def count_errors(states, previous=None):
    """Periods without exactly one hot phase, or whose hot phase does not follow the last one."""
    errors = 0
    for state in states:
        if len(state) != 1:
            errors += 1
        elif previous is not None and len(previous) == 1 and state[0] != (previous[0] + 1) % PHASES:
            errors += 1
        previous = state
    return errors


def windows(time, reset_n, test, supply, period, settle=SETTLE_PERIODS):
    """Counting windows: after reset release, and after each fall of TEST, until TEST rises."""
    level = supply / 2

    # Take events only once the supply has ramped, because half of a rising
    # supply meets a grounded input near time zero
    ready = time[np.argmax(supply >= 0.9 * np.max(supply))]
    starts = [t for t in crossings(time, reset_n - level, 0.0, rising=True) if t >= ready][:1]
    starts += [t for t in crossings(time, test - level, 0.0, rising=False) if t >= ready]
    stops = [t for t in crossings(time, test - level, 0.0, rising=True) if t >= ready] + [time[-1]]
    if not starts:
        raise PhaseError("RESET_N is never released")
    found = []
    for start in starts:
        stop = min(stop for stop in stops if stop > start)
        found.append((start, start + settle * period, stop - period))
    return found


def phase_errors(table, settle=SETTLE_PERIODS):
    """Phase errors in every counting window, with the number of periods counted in each."""
    time, supply = table["time"], table["v(vdd)"]
    phases = [table[name] for name in PHASE_COLUMNS]
    edges, period = clock_edges(time, table["v(clk)"], supply)
    delay = phase_delay(time, phases, supply, edges, period)

    total, report = 0, []
    for start, first, last in windows(time, table["v(reset_n)"], table["v(test)"], supply, period, settle):
        # Sample each phase in the middle of its own clock period
        instants = edges + delay + period / 2
        counted, errors = count_window(time, phases, supply, instants, first, last, start)
        total += errors
        report.append((start, counted, errors))
    return total, report


def count_window(time, phases, supply, instants, first, last, start):
    """Sampling instants in [first, last] and the phase errors among them, the state
    just before the window taken as the one to follow."""
    counted = instants[(instants >= first) & (instants <= last)]
    if len(counted) == 0:
        raise PhaseError(f"no clock period to count after the start at {start * 1e9:.3f} ns")
    before = instants[instants < first]
    previous = sample_states(time, phases, supply, before[-1:])[0] if len(before) else None
    return len(counted), count_errors(sample_states(time, phases, supply, counted), previous)


def clock_to_phase(table):
    """Mean delay of the rising phase edges behind the clock's rising edges, modulo one period."""
    time, supply = table["time"], table["v(vdd)"]
    phases = [table[name] for name in PHASE_COLUMNS]
    edges, period = clock_edges(time, table["v(clk)"], supply)
    return phase_delay(time, phases, supply, edges, period)


# Ring recovery bench

RING_COLUMNS = ("time", "v(clk)", "v(mark)", "v(vdd)") + PHASE_COLUMNS

# Clock cycles the ring may take to return to one hot stage after each start
RECOVERY_PERIODS = 16


def read_ring_table(path):
    """Columns of the ring bench's wrdata file."""
    try:
        return spectra.read_wrdata(path, RING_COLUMNS, uniform=False)
    except ValueError as error:
        raise PhaseError(str(error)) from None


def mark_windows(time, mark, supply):
    """Spans in which the bench's mark is high, each from a rise to the next fall or the end."""
    level = supply / 2
    ready = time[np.argmax(supply >= 0.9 * np.max(supply))]
    rises = [t for t in crossings(time, mark - level, 0.0, rising=True) if t >= ready]
    falls = [t for t in crossings(time, mark - level, 0.0, rising=False) if t >= ready]
    if not rises:
        raise PhaseError("the mark never rises, so nothing is counted")
    spans = []
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        spans.append((rise, later[0] if later else time[-1]))
    return spans


def ring_errors(table, recovery=RECOVERY_PERIODS):
    """Phase errors after each rise of the mark, once the recovery time has passed."""
    time, supply = table["time"], table["v(vdd)"]
    phases = [table[name] for name in PHASE_COLUMNS]
    total, report = 0, []
    for start, stop in mark_windows(time, table["v(mark)"], supply):
        # Take the clock edges and the phase delay within this span alone, as a
        # stopped clock restarts at a phase of its own
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise PhaseError(f"no samples in the span from {start * 1e9:.3f} ns")
        span_time = time[inside]
        span_supply = supply[inside]

        # Take the edges from the whole record, as a clock that restarts with the
        # mark would lose its first edge at the start of the span
        step = np.max(np.diff(time[max(0, np.searchsorted(time, start) - 2):][:4]))
        level = np.interp(time, time, supply) / 2
        every = crossings(time, table["v(clk)"] - level, 0.0, rising=True)
        edges = every[(every >= start - 2 * step) & (every <= stop)]
        if len(edges) < 3:
            raise PhaseError(f"the clock has fewer than three rising edges after {start * 1e9:.3f} ns")
        period = float(np.median(np.diff(edges)))
        if period <= 0 or np.max(np.abs(np.diff(edges) - period)) > 0.1 * period:
            raise PhaseError(f"the clock period is not steady after {start * 1e9:.3f} ns")
        span_phases = [signal[inside] for signal in phases]
        delay = phase_delay(span_time, span_phases, span_supply, edges, period)

        # Sample each phase in the middle of its own clock period
        instants = edges + delay + period / 2
        first = edges[0] + recovery * period
        counted, errors = count_window(span_time, span_phases, span_supply, instants, first, stop - period, start)
        total += errors
        report.append((start, counted, errors))
    return total, report


SELECT_COLUMNS = ("time", "v(test)", "v(strobe)", "v(xdut.run)", "v(xdut.hold_n2)", "v(xdut.hold_n3)",
                  "v(xdut.plate_sel2)", "v(xdut.plate_sel3)", "v(xdut.port_sel0)")


def read_select_table(path):
    try:
        return spectra.read_wrdata(path, SELECT_COLUMNS, uniform=False)
    except ValueError as error:
        raise PhaseError(str(error)) from None


def level_errors(table, checks, supply, margin=0.2):
    """Count the checks that a signal fails: each is (time, column, expected 0 or 1).

    A one must lie above (1 - margin) of the supply and a zero below margin of it.
    """
    time = table["time"]
    failed = []
    for instant, column, expected in checks:
        if not time[0] <= instant <= time[-1]:
            raise PhaseError(f"the run does not reach {instant * 1e9:.2f} ns")
        if column not in table:
            raise PhaseError(f"no column {column}")
        volts = float(np.interp(instant, time, table[column]))
        good = volts > (1 - margin) * supply if expected else volts < margin * supply
        if not good:
            failed.append((instant, column, expected, volts))
    return failed
