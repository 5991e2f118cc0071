"""Phase errors from the run of benches/ring.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phases, post  # noqa: E402

DATA = "ring_phases.txt"


def measure(folder):
    table = phases.read_ring_table(folder / DATA)
    errors, report = phases.ring_errors(table)
    lines = [f"start at {start * 1e9:.3f} ns: {counted} periods counted, {found} with errors" for start, counted, found in report]
    return {"phase_errors": errors}, lines


if __name__ == "__main__":
    sys.exit(post.main("ring_post", measure))
