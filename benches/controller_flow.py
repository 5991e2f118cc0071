#!/usr/bin/env python3
"""Controller flow: slack at the slow and fast corners and routing violations."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCENES = ("slow", "fast")
CHECKS = ("setup", "hold", "recovery", "removal")
RESULTS = Path("results/ihp-sg13g2/controller/base")
ROUTE_LOG = Path("logs/ihp-sg13g2/controller/base/5_2_route.log")
ROUTE_REPORT = Path("reports/ihp-sg13g2/controller/base/5_route_drc.rpt")

SLACK_LINE = re.compile(r"^slack (\S+) (\S+) (-?\d+(?:\.\d+)?)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def parse_slack(text):
    """Slack in ns by (scene, check) from the lines that flow/slack.tcl prints."""
    slack = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match or match[1] not in SCENES or match[2] not in CHECKS:
            raise FlowError(f"unparsed slack line: {line!r}")
        slack[(match[1], match[2])] = float(match[3])
    missing = [f"{scene} {check}" for scene in SCENES for check in CHECKS if (scene, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return slack


def worst_slack(slack, checks):
    """Least slack over both scenes and the given checks."""
    return min(slack[(scene, check)] for scene in SCENES for check in checks)


def route_violations(log_text, report_text):
    """Violations after the last detailed-route iteration, checked against the DRC report."""
    counts = ROUTE_COUNT.findall(log_text)
    if not counts:
        raise FlowError("no DRT-0199 violation count in the route log")
    logged = int(counts[-1])
    reported = sum(1 for line in report_text.splitlines() if line.strip().startswith("violation type:"))
    if reported != logged:
        raise FlowError(f"route log counts {logged} violations, DRC report lists {reported}")
    return logged


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} missing")
    return path.read_text()


def run(command, log):
    print("controller_flow: " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build/controller_flow"
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Run the stock flow
        run(["bash", "flow/run.sh", str(work)], folder / "flow.log")

        # Time the routed design per scene
        environment = dict(os.environ, FLOW_RESULTS=str(work / RESULTS), FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
        report = folder / "slack.txt"
        print("controller_flow: openroad flow/slack.tcl", flush=True)
        with open(report, "w") as output:
            status = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/slack.tcl")],
                                    cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise FlowError(f"slack.tcl exited with {status}, see {report}")

        # Read the reports
        slack = parse_slack(read(report))
        violations = route_violations(read(work / ROUTE_LOG), read(work / ROUTE_REPORT))
    except FlowError as error:
        print(f"controller_flow: {error}", file=sys.stderr)
        return 1

    # Print each scene, then the figures
    for scene in SCENES:
        for check in CHECKS:
            print(f"{scene}_{check}_slack_ns = {slack[(scene, check)]:.4f}")
    print(f"setup_slack_ns = {worst_slack(slack, ('setup', 'recovery')):.4f}")
    print(f"hold_slack_ns = {worst_slack(slack, ('hold', 'removal')):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
