import argparse
import re
import sys

ITERATION = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$")
FINAL = re.compile(r"^flow: (\S+) detailed-route violations$")
ANTENNA = re.compile(r"^\[INFO ANT-000([12])\] Found (\S+) (net|pin) violations\.$")
ENTRY = re.compile(r"^violation type: ")


class RouteError(Exception):
    pass


def count(text, what):
    if not re.fullmatch(r"\d+", text):
        raise RouteError(f"unreadable {what} count '{text}'")
    return int(text)


def judge(log, report):
    """Violations after each detailed-route iteration. Raises RouteError unless the route ended clean."""
    iterations, final, antenna = [], None, {}
    for line in log.splitlines():
        line = line.rstrip()
        if match := ITERATION.match(line):
            iterations.append(count(match.group(1), "violation"))
        elif match := FINAL.match(line):
            if final is not None:
                raise RouteError("the log gives the final violation count twice")
            final = count(match.group(1), "violation")
        elif match := ANTENNA.match(line):
            antenna[match.group(3)] = count(match.group(2), "antenna")
    if not iterations:
        raise RouteError("the log shows no detailed-route iteration")
    if final is None:
        raise RouteError("the log gives no final violation count")
    if sorted(antenna) != ["net", "pin"]:
        raise RouteError("the log gives no antenna check of nets and pins")
    entries = sum(1 for line in report.splitlines() if ENTRY.match(line))
    if entries != final or iterations[-1] != final:
        raise RouteError(f"the log gives {final} violations after the last of {len(iterations)} iterations "
                         f"({iterations[-1]}), the report lists {entries}")
    if final:
        raise RouteError(f"detailed routing ended with {final} violations")
    if antenna["net"] or antenna["pin"]:
        raise RouteError(f"check_antennas found {antenna['net']} net and {antenna['pin']} pin violations")
    return iterations


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("report")
    args = parser.parse_args(argv)
    try:
        with open(args.log) as log, open(args.report) as report:
            iterations = judge(log.read(), report.read())
    except (OSError, RouteError) as error:
        print(f"route: {error}", file=sys.stderr)
        return 1
    print(f"route: violations after each iteration {', '.join(map(str, iterations))}; clean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
