# Shared entry point of the bench post scripts

import math
import os
import sys
from pathlib import Path

# Supply range of the specification's corners, with room for a crossing run
SUPPLY_RANGE_V = (1.08, 1.32)


class PostError(ValueError):
    """A run that a post script cannot read, or figures that a passive filter cannot give."""


def run_folder(argv=None):
    """The run folder: the first argument, or SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("give the run folder, or run under signoff (SIGNOFF_DIR is not set)")
    folder = Path(folder)
    if not folder.is_dir():
        raise PostError(f"{folder}: no such run folder")
    return folder


def corner_supply(environ=None):
    """SIGNOFF_VDD as a number inside the corners' supply range."""
    environ = os.environ if environ is None else environ
    text = environ.get("SIGNOFF_VDD")
    if text is None:
        raise PostError("SIGNOFF_VDD is not set")
    try:
        volts = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD = {text!r} is not a number") from None
    low, high = SUPPLY_RANGE_V
    if not (math.isfinite(volts) and low - 1e-9 <= volts <= high + 1e-9):
        raise PostError(f"SIGNOFF_VDD = {volts:g} V lies outside the corners' range of {low:g} to {high:g} V")
    return volts


def main(name, measure, argv=None):
    """Run measure(folder) and print its figures as 'name = value'; exit 1 with the reason on any error.

    measure returns a dict of figures, or a (figures, report lines) pair whose lines are printed first.
    """
    try:
        folder = run_folder(argv)
        print(f"{name}: reading the run in {folder}", file=sys.stderr)
        result = measure(folder)
        figures, lines = result if isinstance(result, tuple) else (result, [])
        for line in lines:
            print(line)
        for key, value in figures.items():
            if not math.isfinite(float(value)):
                raise PostError(f"{folder}: {key} is {value}")
            print(f"{key} = {value:.4f}" if isinstance(value, float) else f"{key} = {value}")
    except (ValueError, OSError, KeyError, UnicodeDecodeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
