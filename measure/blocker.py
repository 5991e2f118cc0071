# Blocker compression

import math

import numpy as np

from . import spectra

# Mixing products kept on each side of every fs harmonic, in steps of the offset
SPREAD = 4

# Highest fs harmonic fitted, because the clock lines at 8 fs and above lie far outside the window's lobe
HARMONICS = 3

# Order of the amplitude envelope fitted to a tone that is still settling
ENVELOPE_ORDER = 2

# Largest condition number of the weighted fit before its tones count as unresolved
# The bench's tone grid in a 45 ns window gives about 12 with the blocker's envelope,
# tones 1 MHz apart about 40 without.
CONDITION_LIMIT = 30


class BlockerError(ValueError):
    pass


def tone_grid(fs, offset, harmonics=HARMONICS, spread=SPREAD):
    """Frequencies k*fs + j*offset for k = 0..harmonics and |j| <= spread, positive and sorted.

    With the blocker at fs and the wanted tone at fs - offset, this holds both tones,
    their intermodulation products up to order 2*spread + 1 and the clock's fs harmonics.
    """
    if not fs > 0 or not offset > 0:
        raise BlockerError(f"fs {fs:g} Hz and offset {offset:g} Hz must be positive")
    if 2 * spread * offset >= fs:
        raise BlockerError(f"offset {offset:g} Hz is too wide for {spread} products about each fs harmonic")
    tones = {k * fs + j * offset for k in range(harmonics + 1) for j in range(-spread, spread + 1)}
    return np.array(sorted(tone for tone in tones if tone > 0))


def fit_tones(time, signal, frequencies, start, stop, settling=()):
    """Peak complex amplitude of each given tone in [start, stop), a*cos(2*pi*f*t + phi) -> a*exp(j*phi).

    The tones and a constant are fitted together by least squares, weighted by a
    Hann window, so tones closer together than the window's resolution are still
    separated, and content far from every tone (clock lines) hardly leaks in.
    The constant is returned under the frequency 0. Tones listed in settling get
    a polynomial amplitude envelope, and their value at the middle of the window
    is returned.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if signal.shape != time.shape:
        raise BlockerError("signal is not on the time column")
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise BlockerError("no tones given")
    if not np.all(np.isfinite(signal)):
        raise BlockerError("signal is not finite")
    try:
        delta = spectra.step(time)
    except ValueError as error:
        raise BlockerError(str(error)) from None
    if not np.all(frequencies > 0) or np.any(np.diff(np.sort(frequencies)) <= 0):
        raise BlockerError("tones must be positive and distinct")
    if frequencies.max() * delta >= 0.5:
        raise BlockerError(f"tone at {frequencies.max():g} Hz lies above half the sample rate")

    # Select the window
    if not stop > start:
        raise BlockerError(f"window [{start:g}, {stop:g}) is empty")
    if start < time[0] - 0.5 * delta or stop > time[-1] + 1.5 * delta:
        raise BlockerError(
            f"window [{start:g}, {stop:g}) lies outside the data [{time[0]:g}, {time[-1]:g}]")
    inside = (time >= start - 1e-3 * delta) & (time < stop - 1e-3 * delta)
    times = time[inside]
    samples = signal[inside]
    settling = np.asarray(settling, dtype=float).reshape(-1)
    if not all(np.min(np.abs(frequencies - frequency)) < 1.0 for frequency in settling):
        raise BlockerError("a settling tone is not among the tones")
    columns = 2 * frequencies.size + 1 + 2 * ENVELOPE_ORDER * settling.size
    if samples.size < 4 * columns:
        raise BlockerError(f"window holds {samples.size} samples, too few for {frequencies.size} tones")

    # Build the weighted design matrix
    # Each row is scaled by the square root of the Hann weight.
    weight = np.abs(np.sin(np.pi * (times - start) / (stop - start)))
    angle = 2 * np.pi * np.outer(times, frequencies)
    parts = [np.ones((times.size, 1)), np.cos(angle), -np.sin(angle)]

    # Add the envelopes of settling tones, centred on the window
    middle = (times - (start + stop) / 2) / (stop - start)
    for frequency in settling:
        for power in range(1, ENVELOPE_ORDER + 1):
            phase = 2 * np.pi * frequency * times
            parts += [(middle**power * np.cos(phase))[:, None], (middle**power * -np.sin(phase))[:, None]]
    design = np.hstack(parts) * weight[:, None]

    # Solve, refusing tones the window cannot tell apart
    norms = np.linalg.norm(design, axis=0)
    solution, _, _, singular = np.linalg.lstsq(design / norms, samples * weight, rcond=None)
    condition = singular[0] / singular[-1] if singular[-1] > 0 else math.inf
    if not condition < CONDITION_LIMIT:
        raise BlockerError(f"the tones are not resolved in the window (condition number {condition:.3g})")
    solution = solution / norms
    count = frequencies.size
    fit = {0.0: complex(solution[0])}
    fit.update(zip(frequencies.tolist(), solution[1:count + 1] + 1j * solution[count + 1:2 * count + 1]))
    return fit


def tone(fit, frequency):
    """One tone's phasor from a fit, found to within 1 Hz."""
    for known, value in fit.items():
        if abs(known - frequency) < 1.0:
            return value
    raise BlockerError(f"the fit holds no tone at {frequency:g} Hz")


def wanted_figures(run, fs, offset, start, stop):
    """Wanted tone's S21 and output power, the blocker's available power, and the DC current
    that each port draws through its board capacitor, in one window."""
    for name in ("time", "v(src)", "v(pin)", "v(out)"):
        if name not in run:
            raise BlockerError(f"the run has no column {name}")
    grid = tone_grid(fs, offset)
    wanted = fs - offset
    source = fit_tones(run["time"], run["v(src)"], grid, start, stop)

    # The tank's own response at fs decays with the envelope time constant, and
    # the blocker's start leaves enough of it to bias a plain fit of the wanted tone.
    output = fit_tones(run["time"], run["v(out)"], grid, start, stop, settling=[fs])
    port = fit_tones(run["time"], run["v(pin)"], grid, start, stop, settling=[fs])
    try:
        gain = spectra.s21(tone(output, wanted), tone(source, wanted))
        return {
            "blocker_dbm": float(spectra.available_power_dbm(tone(source, fs))),
            "wanted_dbm": float(spectra.available_power_dbm(tone(source, wanted))),
            "wanted_s21_db": float(spectra.db(gain)),
            "wanted_out_dbm": float(spectra.output_power_dbm(tone(output, wanted))),
            "blocker_s21_db": float(spectra.db(spectra.s21(tone(output, fs), tone(source, fs)))),
            # Both sources carry no DC, so a DC voltage across a 50 Ohm end is the port's own current.
            "rfin_dc_ua": float(-1e6 * tone(port, 0.0).real / spectra.SOURCE_OHMS),
            "rfout_dc_ua": float(-1e6 * tone(output, 0.0).real / spectra.SOURCE_OHMS),
        }
    except ValueError as error:
        raise BlockerError(str(error)) from None


def compression_point(levels, gains, loss_db=1.0):
    """Blocker level at which the wanted gain has fallen by loss_db from its value at the smallest level.

    Levels and gains are in dB and may come in any order. The level is
    interpolated linearly between the two levels that bracket the first such
    loss; None means the gain never fell that far within the sweep.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if levels.shape != gains.shape or levels.ndim != 1:
        raise BlockerError("levels and gains must be lists of one length")
    if levels.size < 2:
        raise BlockerError("a sweep needs at least two blocker levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise BlockerError("a level or gain is not finite")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) < 0.1):
        raise BlockerError("two blocker levels lie within 0.1 dB of each other")

    # Walk up the sweep to the first level that has lost enough
    loss = gains[0] - gains
    for index in range(1, levels.size):
        if loss[index] >= loss_db:
            share = (loss_db - loss[index - 1]) / (loss[index] - loss[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return None


def worst_corner(points):
    """Corner with the smallest compression level; a corner that never compressed counts as best."""
    if not points:
        raise BlockerError("no corners given")
    reached = {corner: level for corner, level in points.items() if level is not None}
    if not reached:
        return None, None
    corner = min(reached, key=lambda name: reached[name])
    return corner, reached[corner]


def settle_windows(tone_start, end, settle=135e-9, check=45e-9):
    """Reading window from settle after the tones start to the end, and an earlier check window of equal length."""
    start = tone_start + settle
    if not end - start >= 20e-9:
        raise BlockerError(
            f"the run ends {(end - tone_start) * 1e9:.1f} ns after the tones start, "
            f"too soon for a 20 ns window after {settle * 1e9:.0f} ns of settling")
    length = min(end - start, check)
    return (start - length, start), (start, end)

