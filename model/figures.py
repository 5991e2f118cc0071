# Notch, folding and band figures

from pathlib import Path

import numpy as np

from . import harmonic, rlc
from .harmonic import Network

OFFSET_HZ = 60e6
BAND_HZ = (402e6, 405e6)


def db(value):
    magnitude = np.abs(value)
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise ValueError("a gain is zero or not finite")
    return 20 * np.log10(magnitude)


def notch_figures(params, offset_hz=OFFSET_HZ, network=None):
    """Figures at fs named as in the notch bench, from the harmonic model, plus the RLC
    equivalent's depth and rejection.

    depth_db is -20 log|S21(fs)|, rejection_db is |S21(fs + offset)| over |S21(fs)| in dB,
    il_db the larger loss of fs -/+ offset and s11_db the larger |S11| there.
    """
    network = network or Network(params)
    fs = params.fs_hz
    frequencies = [fs, fs - offset_hz, fs + offset_hz]
    s = harmonic.s_parameters(params, frequencies, network)
    s21_notch, s21_low, s21_high = db(s[:, 1, 0])
    s11_low, s11_high = db(s[1:, 0, 0])
    model_rlc = db(rlc.s21(params, [fs, fs + offset_hz]))
    return {
        "depth_db": float(-s21_notch),
        "rejection_db": float(s21_high - s21_notch),
        "il_db": float(max(-s21_low, -s21_high)),
        "s11_db": float(max(s11_low, s11_high)),
        "rlc_depth_db": float(-model_rlc[0]),
        "rlc_rejection_db": float(model_rlc[1] - model_rlc[0]),
    }


def write_touchstone(params, path, frequencies, network=None):
    """Write the harmonic model's two-port S to a .s2p file and return the skrf.Network.

    Touchstone 1.0 is written when both ports share one reference, 2.0 otherwise.
    """
    import skrf

    path = Path(path)
    if path.suffix != ".s2p":
        raise ValueError(f"{path}: a two-port Touchstone file must end in .s2p")
    frequencies = np.asarray(frequencies, dtype=float)
    s = harmonic.s_parameters(params, frequencies, network)
    z0 = [params.source_ohm, params.load_ohm]
    two_port = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=z0, name=path.stem)
    two_port.comments = f"stopnotch harmonic model, fs = {params.fs_hz:.6g} Hz"
    version = "1.0" if z0[0] == z0[1] else "2.0"
    path.parent.mkdir(parents=True, exist_ok=True)
    two_port.write_touchstone(filename=path.name, dir=str(path.parent), version=version, form="ri")
    return two_port


def folding_gain(params, output_hz, network=None):
    """Gains (as 2 V(RFOUT)/Vs) from 8 fs - f and 8 fs + f, near 7 fs and 9 fs, onto f.

    Both convert by m = -N: the input near 7 fs lands on -f, read as f, and the input
    near 9 fs lands on f. For other path counts the inputs sit near (N -/+ 1) fs.
    """
    network = network or Network(params)
    output_hz = np.atleast_1d(np.asarray(output_hz, dtype=float))
    centre = params.paths * params.fs_hz
    below = harmonic.conversion(params, centre - output_hz, -params.paths, network)
    above = harmonic.conversion(params, centre + output_hz, -params.paths, network)
    return below, above


def folding_figures(params, offset_hz=OFFSET_HZ, network=None):
    """Folding onto fs and onto fs -/+ offset, in dB of 2 V(RFOUT)/Vs."""
    network = network or Network(params)
    fs = params.fs_hz
    below, above = folding_gain(params, [fs, fs - offset_hz, fs + offset_hz], network)
    below, above = db(below), db(above)
    return {
        "fold_7fs_db": float(below[0]),
        "fold_9fs_db": float(above[0]),
        "fold_7fs_below_db": float(below[1]),
        "fold_7fs_above_db": float(below[2]),
        "fold_9fs_below_db": float(above[1]),
        "fold_9fs_above_db": float(above[2]),
    }


def harmonic_notch_figures(params, network=None):
    """Depth of the single-ended notches at 2 fs and 3 fs, -20 log|S21|."""
    network = network or Network(params)
    gains = harmonic.s21(params, [2 * params.fs_hz, 3 * params.fs_hz], network)
    depth = -db(gains)
    return {"depth_2fs_db": float(depth[0]), "depth_3fs_db": float(depth[1])}


def _ranges(grid, flags, step):
    """Merge flagged grid points into (low, high) ranges, half a step wide on each side."""
    ranges = []
    for value, flagged in zip(grid, flags):
        if not flagged:
            continue
        if ranges and value - ranges[-1][1] <= step * 1.01:
            ranges[-1][1] = value
        else:
            ranges.append([value, value])
    return [(float(low - step / 2), float(high + step / 2)) for low, high in ranges]


def fs_ranges_to_avoid(params, band_hz=BAND_HZ, fs_range_hz=(100e6, 450e6), step_hz=0.5e6, limit_db=1.0, offset_hz=OFFSET_HZ):
    """fs ranges that hurt a receive band, from the harmonic model.

    A harmonic notch costs too much where, at some frequency in the band (0.5 MHz
    apart), the loss exceeds the filter's own passband loss (il_db at fs -/+ offset) by
    more than limit_db and the nearest multiple h fs of that frequency has h >= 2 and is
    not a multiple of the path count. A clock spur range is where some multiple h fs
    lies in the band. Windows keep their share of the period as fs moves.

    Returns a list of dicts with low_hz, high_hz, reason and harmonic, sorted by low_hz.
    """
    low_band, high_band = band_hz
    low_fs, high_fs = fs_range_hz
    if not (0 < low_band < high_band and 0 < low_fs < high_fs and step_hz > 0):
        raise ValueError(f"band {band_hz} or fs range {fs_range_hz} is empty or not positive")
    found = []

    # clock spurs
    for order in range(1, int(high_band / low_fs) + 1):
        low, high = max(low_band / order, low_fs), min(high_band / order, high_fs)
        if low <= high:
            found.append({"low_hz": low, "high_hz": high, "reason": f"clock spur at {order} fs in the band", "harmonic": order})

    # harmonic notches
    band = np.arange(low_band, high_band + 1.0, 0.5e6)
    grid = np.arange(low_fs, high_fs + step_hz / 2, step_hz)
    shared_modes = {}
    costs = {}
    for fs in grid:
        scaled = params.at_fs(fs)
        network = Network(scaled, shared_modes)
        gains = db(harmonic.s21(scaled, np.concatenate([band, [fs - offset_hz, fs + offset_hz]]), network))
        reference = max(-gains[-2], -gains[-1])
        nearest = np.rint(band / fs).astype(int)
        harmful = (nearest >= 2) & (nearest % params.paths != 0) & (-gains[:-2] - reference > limit_db)
        for order in set(nearest[harmful].tolist()):
            costs.setdefault(order, set()).add(float(fs))
    for order, flagged in sorted(costs.items()):
        for low, high in _ranges(grid, [fs in flagged for fs in grid], step_hz):
            low, high = max(low, low_fs), min(high, high_fs)
            found.append({"low_hz": low, "high_hz": high, "reason": f"harmonic notch near {order} fs costs more than {limit_db:g} dB in the band", "harmonic": order})
    return sorted(found, key=lambda entry: entry["low_hz"])
