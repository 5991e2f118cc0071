"""Phase errors from the run of benches/ring.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phases  # noqa: E402

DATA = "ring_phases.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ring_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = phases.read_ring_table(Path(folder, DATA))
        errors, report = phases.ring_errors(table)
    except phases.PhaseError as error:
        print(f"ring_post: {error}", file=sys.stderr)
        return 1

    # Report each counting span, then the figure
    for start, counted, found in report:
        print(f"start at {start * 1e9:.3f} ns: {counted} periods counted, {found} with errors")
    print(f"phase_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
