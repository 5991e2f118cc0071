#!/usr/bin/env python3
"""Four-wire resistances of the fourwire bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import fourwire, post  # noqa: E402


def measure(folder):
    values, worst, mean = fourwire.measure(folder / "fourwire.txt")
    lines = [f"switch {switch:2d} ({f'S1 of path {switch}' if switch < 8 else f'S2 of path {switch - 8}'}): {ohms:.4f} Ohm"
             for switch, ohms in enumerate(values)]
    return {"worst_dev_pct": worst, "mean_resistance_ohm": mean}, lines


if __name__ == "__main__":
    sys.exit(post.main("fourwire", measure))
