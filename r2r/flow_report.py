# ---------------------------------------------------------------------------
# flow_report.py  slack and violation figures from the flow's reports
# ---------------------------------------------------------------------------

import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "r2r_ctrl"
VARIANT = "base"

CORNER_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(-?\d+\.\d+)$")
WORST_LINE = re.compile(r"^worst slack max (-?\d+\.\d+)$")
DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


class FlowReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"no report {path}: {error.strerror}") from None


def corner_slacks(text):
    """{(corner, check): slack in ns} from the corner_slack.tcl report."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"corner slack report line {number} not understood: {line!r}")
        key = (match[1], match[2])
        if key in slacks:
            raise FlowReportError(f"corner slack report gives {key[0]} {key[1]} twice")
        slacks[key] = float(match[3])
    for key in [("slow", "setup"), ("slow", "hold"), ("fast", "setup"), ("fast", "hold")]:
        if key not in slacks:
            raise FlowReportError(f"corner slack report has no {key[0]} {key[1]} line")
    return slacks


def section(text, title):
    """Lines of one '==== / finish TITLE / ----' section of a metrics report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.strip() == f"finish {title}" and index + 1 < len(lines) and lines[index + 1].startswith("-"):
            body = []
            for following in lines[index + 2:]:
                if following.startswith("=" * 10):
                    break
                body.append(following)
            return body
    raise FlowReportError(f"finish report has no section '{title}'")


def worst_setup(text):
    """The all-corner worst setup slack of the finish report, in ns."""
    values = [WORST_LINE.match(line.strip()) for line in section(text, "report_worst_slack") if line.strip()]
    if len(values) != 1 or values[0] is None:
        raise FlowReportError("finish report_worst_slack section not understood")
    return float(values[0][1])


def drc_violations(report, log):
    """Routing DRC count from the router's report, checked against its log."""
    listed = sum(1 for line in report.splitlines() if line.startswith("violation type:"))
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowReportError("route log gives no final violation count")
    if int(counts[-1]) != listed:
        raise FlowReportError(f"route log counts {counts[-1]} violations, its DRC report lists {listed}")
    return listed


def antenna_violations(log):
    """Antenna pin violations of the last check after detailed routing."""
    counts = ANTENNA_PINS.findall(log)
    if not counts:
        raise FlowReportError("route log gives no antenna check")
    return int(counts[-1])


def figures(work):
    base = Path(work)
    reports = base / "reports" / PLATFORM / DESIGN / VARIANT
    logs = base / "logs" / PLATFORM / DESIGN / VARIANT

    slacks = corner_slacks(read(reports / "6_corner_slack.rpt"))
    overall = worst_setup(read(reports / "6_finish.rpt"))
    worst = min(slacks["slow", "setup"], slacks["fast", "setup"])
    if abs(overall - worst) > 0.006:
        raise FlowReportError(f"finish report's worst setup {overall} ns disagrees with the corners' {worst} ns")

    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    violations = drc_violations(read(reports / "5_route_drc.rpt"), route_log) + antenna_violations(route_log)

    return {
        "setup_slack_ns": slacks["slow", "setup"],
        "hold_slack_ns": slacks["fast", "hold"],
        "violations": violations,
    }


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m r2r.flow_report WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(argv[0])
    except FlowReportError as error:
        print(f"logic_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
