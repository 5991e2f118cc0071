#!/usr/bin/env python3
"""Blocker bench figures, and the 1 dB blocker level of a sweep."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import blocker, spectra  # noqa: E402

DATA = "blocker.txt"
LOSS_DB = 1.0
# Largest change of the wanted gain between the check and reading windows
DRIFT_LIMIT_DB = 0.1


def deck_value(folder, name):
    """Read one 'name = value' line that the deck echoed into its log."""
    log = Path(folder, "run.log")
    if not log.is_file():
        raise blocker.BlockerError(f"{log}: no deck log")
    found = re.findall(rf"(?m)^{name} = (\S+)", log.read_text(errors="replace"))
    if not found:
        raise blocker.BlockerError(f"{log}: the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise blocker.BlockerError(f"{log}: {name} is not a number") from None


def cpu_seconds(folder):
    """Analysis time that ngspice's rusage printed, or None."""
    log = Path(folder, "run.log")
    found = re.findall(r"(?mi)^\s*total analysis time \(seconds\)\s*=\s*(\S+)", log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def run_figures(folder):
    """Figures of one run folder, read after the tank has settled."""
    fs = deck_value(folder, "fs_hz")
    offset = deck_value(folder, "offset_hz")
    tone_start = deck_value(folder, "tone_start_s")
    try:
        run = spectra.read_wrdata(Path(folder, DATA), ("v(src)", "v(out)"))
    except ValueError as error:
        raise blocker.BlockerError(str(error)) from None

    # Read the wanted tone, and once more in the window before
    check, reading = blocker.settle_windows(tone_start, run["time"][-1])
    figures = blocker.wanted_figures(run, fs, offset, *reading)
    early = blocker.wanted_figures(run, fs, offset, *check)
    figures["wanted_drift_db"] = figures["wanted_s21_db"] - early["wanted_s21_db"]
    return figures


def single(folder):
    print(f"blocker_post: reading the run in {folder}", file=sys.stderr)
    figures = run_figures(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def sweep(root):
    """Group the run folders of a sweep by corner and find each corner's 1 dB level."""
    root = Path(root)
    folders = sorted(path for path in root.glob("*") if path.is_dir()) if root.is_dir() else []
    if not folders:
        raise blocker.BlockerError(f"{root}: no run folders")

    # Measure every run
    corners = {}
    for folder in folders:
        match = re.fullmatch(r"(.+)_blocker_dbm_(.+)", folder.name)
        if not match:
            raise blocker.BlockerError(f"{folder}: the folder name holds no blocker level")
        print(f"blocker_post: reading {folder.name}", file=sys.stderr)
        figures = run_figures(folder)
        figures["cpu_s"] = cpu_seconds(folder)
        corners.setdefault(match.group(1), []).append(figures)

    # Tabulate each corner
    def level(value):
        return f"{round(value, 2) + 0.0:.2f}"

    print("| Corner | Blocker (dBm) | Wanted S21 (dB) | Loss (dB) | Drift (dB) | Blocker S21 (dB) "
          "| RFIN DC (uA) | RFOUT DC (uA) | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|---|")
    points = {}
    unsettled = []
    for corner, runs in corners.items():
        runs.sort(key=lambda figures: figures["blocker_dbm"])
        reference = runs[0]["wanted_s21_db"]
        for figures in runs:
            cpu = "not printed" if figures["cpu_s"] is None else f"{figures['cpu_s']:.0f}"
            print(f"| {corner} | {level(figures['blocker_dbm'])} | {figures['wanted_s21_db']:.3f} "
                  f"| {reference - figures['wanted_s21_db']:.3f} | {figures['wanted_drift_db']:+.3f} "
                  f"| {figures['blocker_s21_db']:.2f} | {figures['rfin_dc_ua']:.2f} "
                  f"| {figures['rfout_dc_ua']:.2f} | {cpu} |")
            if abs(figures["wanted_drift_db"]) > DRIFT_LIMIT_DB:
                unsettled.append(f"{corner} at {figures['blocker_dbm']:.1f} dBm")
        points[corner] = blocker.compression_point(
            [figures["blocker_dbm"] for figures in runs],
            [figures["wanted_s21_db"] for figures in runs], LOSS_DB)

    # Report each corner, then the worst
    print()
    for corner, point in points.items():
        highest = max(figures["blocker_dbm"] for figures in corners[corner])
        if point is None:
            print(f"{corner}: the wanted tone lost less than {LOSS_DB:g} dB up to {level(highest)} dBm")
        else:
            print(f"{corner}: blocker_1db_dbm = {level(point)}")
    corner, point = blocker.worst_corner(points)
    if corner is not None:
        print(f"worst: blocker_1db_dbm = {level(point)} at {corner}")
    if unsettled:
        raise blocker.BlockerError(
            f"the wanted gain moved by more than {DRIFT_LIMIT_DB} dB between windows at "
            + ", ".join(unsettled))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", metavar="FOLDER", help="folder that holds one run folder per corner and level")
    parser.add_argument("folder", nargs="?", help="one run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if arguments.sweep:
        sweep(arguments.sweep)
        return
    folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocker.BlockerError("give a run folder, or run under signoff")
    single(folder)


if __name__ == "__main__":
    try:
        main()
    except blocker.BlockerError as error:
        sys.exit(f"blocker_post: {error}")
