#!/usr/bin/env python3
"""Controller cocotb bench in Icarus."""

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "controller"
SOURCE = ROOT / "rtl" / "controller.sv"

# List the cases of tests/controller/test_controller.py in run order
CASES = (
    "reset_outputs_known",
    "step_all_switches",
    "test_fall_clears_at_every_index",
    "one_select_per_step",
    "run_low_in_test_mode",
    "hold_and_port_follow_select",
    "test_rise_with_strobe_high",
    "strobe_ignored_in_normal_mode",
    "reset_in_test_mode",
    "random_sequence",
)


class ResultsError(Exception):
    pass


def read_results(path, expected=None):
    """Return (name, passed) for each case of a cocotb results file.

    A skipped case counts as failed. A missing or garbled file, no cases, or
    other names than the expected ones raise ResultsError.
    """
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from error
    except ElementTree.ParseError as error:
        raise ResultsError(f"garbled results file {path}: {error}") from error

    cases = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise ResultsError(f"a case without a name in {path}")
        passed = all(case.find(tag) is None for tag in ("failure", "error", "skipped"))
        cases.append((name, passed))

    if not cases:
        raise ResultsError(f"no cases in {path}")
    if expected is not None:
        names = [name for name, _ in cases]
        if sorted(names) != sorted(expected):
            missing = sorted(set(expected) - set(names))
            extra = sorted(set(names) - set(expected))
            raise ResultsError(
                f"{len(names)} cases against {len(expected)} expected (missing {missing}, unexpected {extra})"
            )
    return cases


def count_failures(cases):
    return sum(not passed for _, passed in cases)


def simulate(work):
    from cocotb_tools.runner import get_runner

    build = work / "sim_build"
    results = work / "results.xml"
    results.unlink(missing_ok=True)

    # Let the simulator's Python find the tests and their model
    sys.path.insert(0, str(TESTS))

    runner = get_runner("icarus")
    runner.build(sources=[SOURCE], hdl_toplevel="controller", build_dir=build, always=True)
    runner.test(
        test_module="test_controller",
        hdl_toplevel="controller",
        build_dir=build,
        test_dir=work,
        results_xml=str(results),
        seed=1,
    )
    return results


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "controller_bench")
    work.mkdir(parents=True, exist_ok=True)
    print(f"controller: simulating {SOURCE} in {work}", flush=True)

    # Run the simulation
    # The runner calls sys.exit when Icarus fails, so SystemExit is caught here.
    try:
        results = simulate(work)
    except SystemExit as error:
        sys.exit(f"controller: the simulation did not run ({error.code})")
    except Exception as error:
        sys.exit(f"controller: the simulation did not run ({type(error).__name__}: {error})")

    # Read and report each case
    try:
        cases = read_results(results, CASES)
    except ResultsError as error:
        sys.exit(f"controller: {error}")
    for name, passed in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL'}")
    print(f"failures = {count_failures(cases)}")


if __name__ == "__main__":
    main()
