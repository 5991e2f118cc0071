"""Phase errors from the run of benches/startup.sp."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import phases, post  # noqa: E402

DATA = "startup_phases.txt"
SELECTS = "startup_selects.txt"

# Controller outputs in test mode, timed from the rise of TEST: strobes 1, 6 and 11 ns after it
# step the index to switch 3, and TEST falls 13 ns after it
HIGH, LOW = 1, 0
TEST_MODE_CHECKS = [
    (10.5e-9, "v(xdut.run)", LOW), (10.5e-9, "v(xdut.plate_sel2)", HIGH), (10.5e-9, "v(xdut.plate_sel3)", LOW),
    (10.5e-9, "v(xdut.hold_n2)", LOW), (10.5e-9, "v(xdut.hold_n3)", HIGH), (10.5e-9, "v(xdut.port_sel0)", HIGH),
    (12.8e-9, "v(xdut.run)", LOW), (12.8e-9, "v(xdut.plate_sel2)", LOW), (12.8e-9, "v(xdut.plate_sel3)", HIGH),
    (12.8e-9, "v(xdut.hold_n2)", HIGH), (12.8e-9, "v(xdut.hold_n3)", LOW), (12.8e-9, "v(xdut.port_sel0)", HIGH),
    (15.0e-9, "v(xdut.run)", HIGH), (15.0e-9, "v(xdut.plate_sel2)", LOW), (15.0e-9, "v(xdut.plate_sel3)", LOW),
    (15.0e-9, "v(xdut.hold_n2)", HIGH), (15.0e-9, "v(xdut.hold_n3)", HIGH), (15.0e-9, "v(xdut.port_sel0)", LOW),
]


def test_mode_checks(selects, supply):
    """The checks at their instants in the run, from the first rise of TEST."""
    rises = phases.crossings(selects["time"], selects["v(test)"], supply / 2, rising=True)
    if len(rises) == 0:
        raise phases.PhaseError("TEST never rises, so test mode was not entered")
    return [(rises[0] + offset, column, expected) for offset, column, expected in TEST_MODE_CHECKS]


def measure(folder):
    table = phases.read_table(folder / DATA)
    errors, report = phases.phase_errors(table)
    delay = phases.clock_to_phase(table)
    selects = phases.read_select_table(folder / SELECTS)
    supply = post.corner_supply()
    failed = phases.level_errors(selects, test_mode_checks(selects, supply), supply)

    # Report each window and each failed level, then the figures
    lines = [f"start at {start * 1e9:.3f} ns: {counted} periods counted, {found} with errors" for start, counted, found in report]
    lines += [f"test mode: {column} at {instant * 1e9:.1f} ns reads {volts:.3f} V, expected {'high' if expected else 'low'}"
              for instant, column, expected, volts in failed]
    return {"phase_errors": errors, "test_mode_errors": len(failed), "clock_to_phase_ps": delay * 1e12}, lines


if __name__ == "__main__":
    sys.exit(post.main("startup_post", measure))
