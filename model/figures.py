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


def notch_span(params, order, limit_db=1.0, offset_hz=OFFSET_HZ, step_hz=0.05e6, reach_hz=40e6):
    """Frequencies below and above order * fs where the loss exceeds the passband loss by limit_db.

    Returns (low_hz, high_hz) around order * fs, or None where the harmonic notch never costs
    that much. The model must be built from block runs at its own fs.
    """
    params.require_built_here(f"notch near {order} fs")
    centre = order * params.fs_hz
    grid = np.arange(centre - reach_hz, centre + reach_hz + step_hz / 2, step_hz)
    network = Network(params)
    gains = db(harmonic.s21(params, np.concatenate([grid, [params.fs_hz - offset_hz, params.fs_hz + offset_hz]]), network))
    reference = max(-gains[-2], -gains[-1])
    harmful = -gains[:-2] - reference > limit_db
    if not harmful.any():
        return None
    inside = np.flatnonzero(harmful)
    if inside[0] == 0 or inside[-1] == grid.size - 1:
        raise ValueError(f"the notch near {order} fs is wider than the {reach_hz / 1e6:g} MHz searched")
    return float(grid[inside[0]]), float(grid[inside[-1]])


def fs_ranges_to_avoid(models, band_hz=BAND_HZ, fs_range_hz=(100e6, 450e6), limit_db=1.0, offset_hz=OFFSET_HZ, near_share=0.05):
    """fs ranges that hurt a receive band, from models built from block runs at their own fs.

    A clock spur range is where some multiple h fs lies in the band. A harmonic notch
    range is where the band meets the span of the notch near h fs (h >= 2, not a multiple
    of the path count) in which the loss exceeds the passband loss by limit_db. Each span
    is read from the built model whose fs lies nearest to the range, and only from one
    within near_share of it; a range with no model that near is reported as not covered.

    Returns a list of dicts with low_hz, high_hz, reason and harmonic, sorted by low_hz.
    """
    low_band, high_band = band_hz
    low_fs, high_fs = fs_range_hz
    if not (0 < low_band < high_band and 0 < low_fs < high_fs):
        raise ValueError(f"band {band_hz} or fs range {fs_range_hz} is empty or not positive")
    if not models:
        raise ValueError("no models built from block runs")
    for params in models:
        params.require_built_here("fs ranges to avoid")
    paths = models[0].paths
    found = []

    # clock spurs
    for order in range(1, int(high_band / low_fs) + 1):
        low, high = max(low_band / order, low_fs), min(high_band / order, high_fs)
        if low <= high:
            found.append({"low_hz": low, "high_hz": high, "reason": f"clock spur at {order} fs in the band", "harmonic": order})

    # harmonic notches
    for order in range(2, int(high_band / low_fs) + 1):
        if order % paths == 0:
            continue
        centre = 0.5 * (low_band + high_band) / order
        if not low_fs <= centre <= high_fs:
            continue
        nearest = min(models, key=lambda params: abs(params.fs_hz - centre))
        if abs(nearest.fs_hz - centre) > near_share * centre:
            found.append({"low_hz": centre, "high_hz": centre, "harmonic": order,
                          "reason": f"harmonic notch near {order} fs not covered: no model built within {near_share:.0%} of this fs"})
            continue
        span = notch_span(nearest, order, limit_db, offset_hz)
        if span is None:
            continue
        below = order * nearest.fs_hz - span[0]
        above = span[1] - order * nearest.fs_hz
        low, high = max((low_band - above) / order, low_fs), min((high_band + below) / order, high_fs)
        if low <= high:
            found.append({"low_hz": low, "high_hz": high, "harmonic": order,
                          "reason": f"harmonic notch near {order} fs costs more than {limit_db:g} dB in the band "
                                    f"(model built at {nearest.fs_hz / 1e6:g} MHz)"})
    return sorted(found, key=lambda entry: entry["low_hz"])
