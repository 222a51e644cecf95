"""Flow figures of lna_seq"""
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class ReportError(Exception):
    pass


def worst_slack(text, corner, path_type):
    # Split the report at each path's start
    paths = re.split(r"^Startpoint: ", text, flags=re.M)[1:]
    if not paths:
        raise ReportError("no path in the report")

    slacks = []
    for path in paths:
        # Check that the path is of the corner and check asked for
        if not re.search(rf"^Corner: {re.escape(corner)}\s*$", path, flags=re.M):
            raise ReportError(f"a path is not of corner {corner}")
        if not re.search(rf"^Path Type: {path_type}\s*$", path, flags=re.M):
            raise ReportError(f"a path is not of type {path_type}")

        # Take its one slack line
        found = [SLACK_LINE.match(line) for line in path.splitlines()]
        found = [match for match in found if match]
        if len(found) != 1:
            raise ReportError(f"a path has {len(found)} slack lines")
        value, verdict = found[0].groups()
        if not NUMBER.match(value):
            raise ReportError(f"slack {value!r} is not a number")
        slack = float(value)
        if (slack < 0 and verdict == "MET") or (slack > 0 and verdict == "VIOLATED"):
            raise ReportError(f"slack {value} is marked {verdict}")

        # Count a violation that rounds to zero as one unit of its last digit below
        if verdict == "VIOLATED" and slack == 0:
            slack = -10.0 ** -len(value.partition(".")[2])
        slacks.append(slack)
    return min(slacks)


def route_violations(text):
    # Read the router's metrics
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"route metrics unreadable: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")

    # Add DRC errors and antenna nets
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metric {key} missing or not a count: {value!r}")
        total += value
    return total


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py REPORTS_DIR LOGS_DIR", file=sys.stderr)
        return 2
    reports, logs = Path(argv[1]), Path(argv[2])
    try:
        # Print setup and hold slack of each corner
        for corner in CORNERS:
            for check, path_type in CHECKS:
                report = reports / f"lna_seq_{corner}_{check}.rpt"
                print(f"figures: {corner} {check} from {report}", flush=True)
                slack = worst_slack(read(report), corner, path_type)
                print(f"{check}_slack_ns = {slack:.3f}", flush=True)

        # Print the router's violations
        metrics = logs / "5_2_route.json"
        print(f"figures: route violations from {metrics}", flush=True)
        print(f"route_violations = {route_violations(read(metrics))}")
    except ReportError as error:
        print(f"figures: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
