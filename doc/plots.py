#!/usr/bin/env python3
"""Datasheet plots from one sign-off run of stopnotch.

Writes doc/datasheet_s21.png, doc/datasheet_rejection.png, doc/datasheet_power.png,
doc/datasheet_fourwire.png and, through KLayout's Python, doc/notch_core_layout.png. The plots
are generated files; run `make plots RUN=build/signoff/stopnotch` after a `signoff run` and
`make model-records` to write them again.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_bench  # noqa: E402
import notch_post  # noqa: E402
from measure import fourwire, spectra  # noqa: E402
from model import figures, harmonic  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
MARKERS = {"tt": "o", "slow_cold": "v", "slow_hot": "^", "fast_hot": "s"}
SIZE = (6.4, 3.6)


def printed(folder, name):
    """Figures that a run's post script or command printed, as a dict."""
    for log in ("post.log", "command.log"):
        path = Path(folder, log)
        if path.is_file():
            return {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", path.read_text())}
    raise ValueError(f"{folder}: no post.log or command.log for {name}")


def supply(folder):
    found = re.search(r"(?m)^\.param vdd=(\S+)", Path(folder, "header.spice").read_text()) if Path(folder, "header.spice").is_file() else None
    if not found:
        found = re.search(r"(?m)^\.param vdd=(\S+)", Path(folder, "run.sp").read_text())
    return float(found.group(1))


def s21_plot(run, out):
    folder = run / "spec" / "model" / "tt_fs_400000000.0"
    params, _ = model_bench.read_blocks(folder, 4e8, supply(folder))
    params.require_built_here("the S21 plot")
    measured = notch_post.figures(spectra.read_wrdata(folder / "filter" / "notch.txt"), 4e8,
                                  notch_post.deck_value(folder / "filter", "tone_start_s"),
                                  notch_post.deck_value(folder / "filter", "settle_s"), supply(folder))
    wide = np.linspace(50e6, 2e9, 1000)
    near = np.linspace(300e6, 500e6, 401)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, gridspec_kw={"width_ratios": [3, 2]})
    for axis, grid in ((left, wide), (right, near)):
        axis.plot(grid / 1e6, figures.db(harmonic.s21(params, grid)), color="tab:blue", label="model")
        axis.set_xlabel("frequency (MHz)")
        axis.grid(alpha=0.3)
    right.plot([340, 400, 460], [measured["s21_low_db"], measured["notch_s21_db"], measured["s21_high_db"]],
               "o", color="tab:red", label="transistors")
    left.set_ylabel("S21 (dB)")
    right.legend(fontsize=8, loc="lower left")
    figure.suptitle("S21 at fs = 400 MHz, tt (model from block runs, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_s21.png", dpi=100)
    plt.close(figure)


def built_models(sweep):
    """Models built from the block runs of a model-records sweep, one per fs, lowest fs first."""
    import model_records

    models = []
    for fs, folder in model_records.runs(sweep):
        params, _ = model_bench.read_blocks(folder, fs, supply(folder))
        params.require_built_here("the rejection plot")
        models.append(params)
    return models


def notch_points(run, corner, name):
    """(fs in MHz, figure) of the nominal notch runs at one corner."""
    points = []
    for fs in (1e8, 4e8, 4.5e8):
        path = run / "spec" / "notch" / f"{corner}_fs_{fs:.1f}"
        if path.is_dir():
            points.append((fs / 1e6, printed(path, "notch")[name]))
    if not points:
        raise ValueError(f"no notch runs at {corner} in {run}")
    return points


def rejection_plot(run, sweep, out):
    models = built_models(sweep)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([params.fs_hz / 1e6 for params in models], [figures.notch_figures(params)["rejection_db"] for params in models],
              "D--", color="tab:blue", label="model, tt (built at each fs)")
    for corner in CORNERS:
        points = notch_points(run, corner, "rejection_db")
        axis.plot(*zip(*points), MARKERS[corner], label=f"transistors, {corner}")
    axis.axhline(15, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(12, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlabel("fs (MHz)")
    axis.set_ylabel("rejection at fs against fs + 60 MHz (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "datasheet_rejection.png", dpi=100)
    plt.close(figure)


def power_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = notch_points(run, corner, "power_mw")
        axis.plot(*zip(*points), MARKERS[corner] + "-", label=corner, linewidth=0.8)
    axis.axhline(10, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("fs (MHz)")
    axis.set_ylabel("supply power (mW)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "datasheet_power.png", dpi=100)
    plt.close(figure)


def fourwire_plot(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        path = run / "spec" / "fourwire" / f"{corner}_sample_1" / "fourwire.txt"
        values, _, _ = fourwire.measure(path)
        axis.plot(range(16), values, MARKERS[corner] + "-", label=corner, linewidth=0.8)
    axis.set_xticks(range(16), [f"S{1 + k // 8}.{k % 8}" for k in range(16)], fontsize=7, rotation=90)
    axis.set_ylabel("four-wire resistance (Ohm)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Switch resistance in test mode, mismatch sample 1", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "datasheet_fourwire.png", dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder of signoff run signoff/stopnotch.toml")
    parser.add_argument("sweep", help="the model_blocks folder of make model-records, one run per fs")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "notch_core.gds"))
    options = parser.parse_args()
    run, out = Path(options.run), Path(options.out)
    print(f"plots: reading {run}", file=sys.stderr)
    s21_plot(run, out)
    rejection_plot(run, Path(options.sweep), out)
    power_plot(run, out)
    fourwire_plot(run, out)
    klayout = os.environ.get("KLAYOUT_PYTHON") or os.environ.get("PYTHON_EXE")
    if not klayout:
        raise ValueError("set KLAYOUT_PYTHON or PYTHON_EXE to a Python with the klayout module")
    subprocess.run([klayout, str(ROOT / "layout" / "plot_layout.py"), options.gds, str(out / "notch_core_layout.png")], check=True)
    print(f"plots: wrote the datasheet plots in {out}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, subprocess.CalledProcessError) as error:
        sys.exit(f"plots: {error}")
