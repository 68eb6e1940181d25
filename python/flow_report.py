import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
CORNER_SLACK = re.compile(rf"^corner (\S+) (setup|hold) slack ({NUMBER})$")
WORST_SETUP = re.compile(rf"^worst slack max ({NUMBER})$")

# A corner with no timed path reports an infinite slack, which is never a pass.
LARGEST_SLACK_NS = 1e3
# The stock final report rounds to two decimals.
AGREEMENT_NS = 0.01


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def tagged(lines, tag, pattern, path):
    """Every line that carries the tag, each of which must match the pattern."""
    matches = []
    for line in lines:
        if tag in line:
            match = pattern.match(line.strip())
            if match is None:
                raise ReportError(f"{path}: unreadable line: {line.strip()}")
            matches.append(match)
    return matches


def slack_value(text, where):
    value = float(text)
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise ReportError(f"{where}: slack {text} ns means no path was timed")
    return value


# ROUTING AND ANTENNA
def route_violations(path):
    """DRC count after the last detailed-route pass, plus nets failing the final antenna check."""
    lines = read_lines(path)
    if not any(line.strip() == ROUTE_DONE for line in lines):
        raise ReportError(f"{path}: detailed routing did not complete")

    drc = tagged(lines, "DRT-0199", DRC_COUNT, path)
    if not drc:
        raise ReportError(f"{path}: no violation count from the detailed router")
    last_drc = max(index for index, line in enumerate(lines) if "DRT-0199" in line)

    # The antenna check that counts is the one after the last routing pass.
    antenna = tagged(lines[last_drc:], "ANT-0002", ANTENNA_COUNT, path)
    if not antenna:
        raise ReportError(f"{path}: no antenna check after the last routing pass")
    return int(drc[-1].group(1)) + int(antenna[-1].group(1))


# SLACK
def corner_slacks(path, corners):
    """Worst setup and hold slack over the corners, in ns."""
    table = {}
    for line in read_lines(path):
        if not line.strip():
            continue
        match = CORNER_SLACK.match(line.strip())
        if match is None:
            raise ReportError(f"{path}: unreadable line: {line.strip()}")
        corner, check, text = match.groups()
        if (corner, check) in table:
            raise ReportError(f"{path}: {check} slack of corner {corner} given twice")
        table[corner, check] = slack_value(text, path)

    worst = {}
    for check in ("setup", "hold"):
        missing = [corner for corner in corners if (corner, check) not in table]
        if missing:
            raise ReportError(f"{path}: no {check} slack for corner {', '.join(missing)}")
        worst[check] = min(table[corner, check] for corner in corners)
    extra = sorted({corner for corner, _ in table} - set(corners))
    if extra:
        raise ReportError(f"{path}: unexpected corner {', '.join(extra)}")
    return worst["setup"], worst["hold"]


def finish_setup(path):
    """The stock final report's worst setup slack over all corners."""
    matches = tagged(read_lines(path), "worst slack max", WORST_SETUP, path)
    if len(matches) != 1:
        raise ReportError(f"{path}: expected one worst setup slack, found {len(matches)}")
    return slack_value(matches[0].group(1), path)


def flow_figures(logs, reports, corners):
    violations = route_violations(Path(logs) / "5_2_route.log")
    setup, hold = corner_slacks(Path(reports) / "6_corner_slack.rpt", corners)

    stock = finish_setup(Path(reports) / "6_finish.rpt")
    if abs(stock - setup) > AGREEMENT_NS:
        raise ReportError(f"worst setup slack {setup} ns over the corners disagrees with "
                          f"the final report's {stock} ns")
    return violations, setup, hold


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and worst slack of an OpenROAD flow run.")
    parser.add_argument("--logs", required=True, help="the flow's log folder for the design")
    parser.add_argument("--reports", required=True, help="the flow's report folder for the design")
    parser.add_argument("--corners", nargs="+", default=["slow", "fast"])
    args = parser.parse_args(argv)

    try:
        violations, setup, hold = flow_figures(args.logs, args.reports, args.corners)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
