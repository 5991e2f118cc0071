#!/usr/bin/env python3
"""Four-wire resistances of the fourwire bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.fourwire import FourWireError, measure  # noqa: E402


def main():
    # Find the run's table
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "fourwire.txt"
    else:
        sys.exit("fourwire: give the table, or run under signoff")

    # Measure and report
    try:
        values, worst, mean = measure(path)
    except FourWireError as error:
        sys.exit(f"fourwire: {error}")
    for switch, ohms in enumerate(values):
        name = f"S1 of path {switch}" if switch < 8 else f"S2 of path {switch - 8}"
        print(f"switch {switch:2d} ({name}): {ohms:.4f} Ohm")
    print(f"worst_dev_pct = {worst:.4f}")
    print(f"mean_resistance_ohm = {mean:.4f}")


if __name__ == "__main__":
    main()
