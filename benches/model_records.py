"""Model records: wide S21, harmonic notches, folding and the fs ranges to avoid.

Reads the block runs of a model_blocks sweep (one folder per fs, as signoff sim leaves
them), builds the model from each, and writes a Markdown record and Touchstone files.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
from model import figures, noise  # noqa: E402

BAND_HZ = (402e6, 405e6)
USE_FS_HZ = 433e6
USE_BAND_HZ = 403.5e6


def runs(sweep):
    """(fs, folder) of every run folder in a sweep, lowest fs first."""
    found = []
    for folder in sorted(Path(sweep).iterdir()):
        match = re.search(r"_fs_([0-9.e+]+)$", folder.name)
        if folder.is_dir() and match:
            found.append((float(match.group(1)), folder))
    if not found:
        raise ValueError(f"{sweep}: no run folders named *_fs_<fs>")
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="folder of the model_blocks runs, one per fs")
    parser.add_argument("out", help="folder for the record and the Touchstone files")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0, help="the runs' temperature in C, for the switch noise")
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)

    lines = ["# Model records", "",
             f"Model figures (harmonic model) from the block runs in {options.sweep}.", ""]
    table = ["| fs (MHz) | depth (dB) | rejection (dB) | loss (dB) | S11 (dB) | notch 2fs (dB) | notch 3fs (dB) "
             "| 7fs onto fs (dB) | 9fs onto fs (dB) | NF estimate (dB) |", "|" + "---|" * 10]
    wide = np.arange(50e6, 4e9 + 1, 5e6)
    models = {}
    for fs, folder in runs(options.sweep):
        print(f"model_records: fs = {fs / 1e6:g} MHz from {folder}", file=sys.stderr)
        params, _ = model_bench.read_blocks(folder, fs, options.vdd)
        models[fs] = params
        notch = figures.notch_figures(params)
        harmonics = figures.harmonic_notch_figures(params)
        folding = figures.folding_figures(params)
        estimate = noise.passband_noise_estimate(params, switch_kelvin=options.temp + 273.15)
        figures.write_touchstone(params, out / f"stopnotch_fs{fs / 1e6:g}MHz.s2p", wide)
        table.append(
            f"| {fs / 1e6:g} | {notch['depth_db']:.1f} | {notch['rejection_db']:.1f} | {notch['il_db']:.2f} "
            f"| {notch['s11_db']:.1f} | {harmonics['depth_2fs_db']:.1f} | {harmonics['depth_3fs_db']:.1f} "
            f"| {folding['fold_7fs_db']:.1f} | {folding['fold_9fs_db']:.1f} | {estimate['nf_estimate_db']:.2f} |")
    lines += table + [""]

    # fs ranges that hurt the band, each notch span from the model built nearest to it
    lines += [f"fs ranges that put a harmonic notch or a clock spur into {BAND_HZ[0] / 1e6:g} to "
              f"{BAND_HZ[1] / 1e6:g} MHz. Each notch span is read from the model built from block runs "
              "at the fs named beside it:", "",
              "| fs from (MHz) | fs to (MHz) | cause |", "|---|---|---|"]
    for entry in figures.fs_ranges_to_avoid(list(models.values()), band_hz=BAND_HZ):
        lines.append(f"| {entry['low_hz'] / 1e6:.2f} | {entry['high_hz'] / 1e6:.2f} | {entry['reason']} |")

    # the use case
    if USE_FS_HZ not in models:
        raise ValueError(f"the sweep holds no run at fs = {USE_FS_HZ / 1e6:g} MHz, the use case")
    use = models[USE_FS_HZ]
    estimate = noise.noise_figure_estimate(use, USE_BAND_HZ, switch_kelvin=options.temp + 273.15)
    use_notch = figures.notch_figures(use)
    lines += ["", f"At fs = {USE_FS_HZ / 1e6:g} MHz: depth {use_notch['depth_db']:.1f} dB, "
              f"noise-figure estimate {estimate['nf_estimate_db']:.2f} dB at {USE_BAND_HZ / 1e6:g} MHz."]
    record = "\n".join(lines) + "\n"
    (out / "model.md").write_text(record)
    print(record)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        sys.exit(f"model_records: {error}")
