import argparse
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_LINE = re.compile(r"^(violation type: .+|\s+srcs: .*|\s+bbox = .+)$")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report is missing")
    return path.read_text(errors="replace")


# TIMING

def worst_slack(path, delay):
    found = []
    for line in read_text(path).splitlines():
        match = SLACK.match(line.strip())
        if match:
            found.append(match.groups())
    if len(found) != 1:
        raise ReportError(f"{path}: expected one worst slack line, found {len(found)}")
    kind, text = found[0]
    if kind != delay:
        raise ReportError(f"{path}: worst slack is for {kind}, expected {delay}")
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: worst slack '{text}' is not a number") from None
    # An unconstrained design reports an infinite slack, which must not pass.
    if not math.isfinite(value):
        raise ReportError(f"{path}: worst slack is {text}, so no path was timed")
    return value


# ROUTING

def route_violations(drc_path, log_path):
    entries = 0
    for number, line in enumerate(read_text(drc_path).splitlines(), 1):
        if not line.strip():
            continue
        if not DRC_LINE.match(line):
            raise ReportError(f"{drc_path}:{number}: unreadable line '{line.strip()}'")
        if line.startswith("violation type:"):
            entries += 1

    log = read_text(log_path)
    if ROUTER_DONE not in log:
        raise ReportError(f"{log_path}: the detailed router did not complete")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if int(counts[-1]) != entries:
        raise ReportError(
            f"{drc_path} lists {entries} violations but the router's last iteration counted {counts[-1]}"
        )
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's sign-off figures from its reports.")
    parser.add_argument("--slow", required=True, help="worst setup slack report at the slow corner")
    parser.add_argument("--fast", required=True, help="worst hold slack report at the fast corner")
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    args = parser.parse_args(argv)

    try:
        figures = {
            "setup_slack_ns": f"{worst_slack(args.slow, 'max'):.4f}",
            "hold_slack_ns": f"{worst_slack(args.fast, 'min'):.4f}",
            "route_violations": str(route_violations(args.drc, args.route_log)),
        }
    except ReportError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
