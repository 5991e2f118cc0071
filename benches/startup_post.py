"""Phase errors from the run of benches/startup.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phases  # noqa: E402

DATA = "startup_phases.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        table = phases.read_table(Path(folder, DATA))
        errors, report = phases.phase_errors(table)
        delay = phases.clock_to_phase(table)
    except phases.PhaseError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1

    # Report each window, then the figure
    for start, counted, found in report:
        print(f"start at {start * 1e9:.3f} ns: {counted} periods counted, {found} with errors")
    print(f"phase_errors = {errors}")
    print(f"clock_to_phase_ps = {delay * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
