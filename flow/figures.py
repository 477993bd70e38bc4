"""Sign-off figures of the controller's stock OpenROAD run, read from the flow's own reports."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
PLACE = Path("ihp-sg13g2") / "tsense_ctrl" / "base"

SECTION = re.compile(r"finish report_checks -path_delay (max|min) -scenes (\S+)")
GROUP_ROW = re.compile(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)")
LIMITS = ("slew", "fanout", "cap")


class ReportError(Exception):
    pass


def corner_slacks(text):
    """Worst slack in ns of each (side, corner) section that the final report holds."""
    lines = text.splitlines()
    found = {}
    for index, line in enumerate(lines):
        match = SECTION.fullmatch(line.strip())
        if not match:
            continue
        key = match.groups()
        if key in found:
            raise ReportError(f"two sections for {key[0]} slack at {key[1]}")
        found[key] = min(group_slacks(lines[index + 1:], key))
    return found


def group_slacks(lines, key):
    """Slacks of a slack_only table: rule, header, rule, then one row for each path group."""
    body = [line.strip() for line in lines]
    if len(body) < 3 or not body[0].startswith("---") or body[1].split() != ["Group", "Slack"] \
            or not body[2].startswith("---"):
        raise ReportError(f"no slack table under {key[0]} slack at {key[1]}")
    slacks = []
    for line in body[3:]:
        if not line or line.startswith("==="):
            break
        row = GROUP_ROW.fullmatch(line)
        if not row:
            raise ReportError(f"unreadable row '{line}' under {key[0]} slack at {key[1]}")
        slacks.append(float(row.group(2)))
    if not slacks:
        raise ReportError(f"no path group under {key[0]} slack at {key[1]}")
    return slacks


def worst_slack(found, side):
    """Worst slack over the timing corners, and the corner that sets it."""
    missing = [corner for corner in CORNERS if (side, corner) not in found]
    if missing:
        raise ReportError(f"no {side} slack at {', '.join(missing)}")
    return min((found[(side, corner)], corner) for corner in CORNERS)


def electrical_violations(text):
    """Pins over Liberty's slew, fanout or capacitance limit, as the final report counts them."""
    total = 0
    for limit in LIMITS:
        counts = re.findall(rf"^max {limit} violation count (\S+)\s*$", text, re.MULTILINE)
        if len(counts) != 1 or not counts[0].isdigit():
            raise ReportError(f"no single max {limit} violation count in the final report")
        total += int(counts[0])
    return total


def drc_count(text):
    """Number of violations in the detailed router's DRC report; an empty report has none."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if text.strip() and not count:
        raise ReportError("the DRC report holds text but no violation")
    return count


def route_metric(text):
    """The router's own count of DRC errors from its metrics file."""
    try:
        value = json.loads(text)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no DRC count in the route metrics ({error})") from None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"DRC count {value!r} in the route metrics is not a count")
    return value


def area(text):
    """Core area in um2, and standard cells placed by the flow, fill and taps aside."""
    try:
        metrics = json.loads(text)
        return (float(metrics["finish__design__core__area"]),
                int(metrics["finish__design__instance__count__stdcell"]))
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"no area in the final metrics ({error})") from None


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    reports = work / "reports" / PLACE
    logs = work / "logs" / PLACE
    finish = read(reports / "6_finish.rpt")
    found = corner_slacks(finish)
    setup, setup_corner = worst_slack(found, "max")
    hold, hold_corner = worst_slack(found, "min")

    violations = drc_count(read(reports / "5_route_drc.rpt"))
    counted = route_metric(read(logs / "5_2_route.json"))
    if counted != violations:
        raise ReportError(f"the DRC report lists {violations} violations, the router counted {counted}")

    electrical = electrical_violations(finish)
    core_area, cells = area(read(logs / "6_report.json"))
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"violations = {violations}",
        f"electrical_violations = {electrical}",
        f"core_area_um2 = {core_area:.1f}",
        f"cells = {cells}",
        f"worst setup at {setup_corner}, worst hold at {hold_corner}",
    ]


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        lines = figures(Path(argv[1]))
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
