import argparse
import math
import re
import sys

SLACK_LINE = re.compile(r'^(\w+) (setup|hold) (\S+)$')
VIOLATIONS = re.compile(r'^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$')
COMPLETE = re.compile(r'^\[INFO DRT-0198\] Complete detail routing\.\s*$')

# OpenSTA reports 1e30 where no path is constrained
UNCONSTRAINED = 1e29


class FlowError(Exception):
    pass


def worst_slack_ns(text, corners):
    """(setup, hold) in ns, each the worst over the named corners of a corner slack report."""
    slack = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        found = SLACK_LINE.match(line.strip())
        if found is None:
            raise FlowError(f"line {number} of the slack report is not 'CORNER setup|hold NS': {line.strip()!r}")
        corner, check, value = found.groups()
        if corner not in corners:
            raise FlowError(f"corner {corner} in the slack report was not asked for")
        if (corner, check) in slack:
            raise FlowError(f"{check} slack of corner {corner} is given twice")
        try:
            number_ns = float(value)
        except ValueError:
            raise FlowError(f"{check} slack of corner {corner} is not a number: {value!r}") from None
        if not math.isfinite(number_ns) or abs(number_ns) >= UNCONSTRAINED:
            raise FlowError(f"{check} slack of corner {corner} is {value}, so no path was timed")
        slack[corner, check] = number_ns

    missing = [f"{check} at {corner}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise FlowError(f"no slack for {', '.join(missing)}")
    return (min(slack[corner, "setup"] for corner in corners),
            min(slack[corner, "hold"] for corner in corners))


def route_violations(text):
    """Violation count of the detailed router's last iteration, once routing completed."""
    count = None
    complete = False
    for line in text.splitlines():
        if "DRT-0199" in line:
            found = VIOLATIONS.match(line)
            if found is None:
                raise FlowError(f"unread violation line in the route log: {line.strip()!r}")
            count = int(found.group(1))
            complete = False
        elif COMPLETE.match(line):
            complete = True
    if count is None:
        raise FlowError("no violation count in the route log")
    if not complete:
        raise FlowError("the route log does not end its last iteration with complete detail routing")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="punlow.flow")
    parser.add_argument("--slack", required=True, help="corner slack report of the final stage")
    parser.add_argument("--route-log", required=True, help="log of the detailed route stage")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.slack) as handle:
            setup, hold = worst_slack_ns(handle.read(), arguments.corners)
        with open(arguments.route_log) as handle:
            violations = route_violations(handle.read())
    except (OSError, FlowError) as error:
        print(f"punlow.flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
