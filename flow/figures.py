import argparse
import math
import re
import sys

CORNERS = ("slow", "fast", "slow_cold")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RULE = re.compile(r"^=+$")
DASHES = re.compile(r"^-+$")
GROUP_ROW = re.compile(rf"^(\S+)\s+({NUMBER})$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+\S+%?\s*$")
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$")


class FigureError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' is not a finite number")
    return value


# REPORT SECTIONS
def sections(text):
    """Sections of a report written as a rule of '=', a title and a rule of '-'."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if (RULE.match(lines[index].strip()) and index + 2 < len(lines)
                and DASHES.match(lines[index + 2].strip())):
            title = lines[index + 1].strip()
            if title in found:
                raise FigureError(f"section '{title}' appears twice")
            body = []
            index += 3
            while index < len(lines) and not RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            found[title] = body
        else:
            index += 1
    return found


def section(found, title):
    if title not in found:
        raise FigureError(f"section '{title}' missing")
    return found[title]


# SLACK
def group_slacks(body, title):
    """Slack of each path group from a 'Group  Slack' table."""
    for start, line in enumerate(body):
        if line.split() == ["Group", "Slack"]:
            break
    else:
        raise FigureError(f"section '{title}': no 'Group Slack' table")
    if start + 1 >= len(body) or not DASHES.match(body[start + 1].strip()):
        raise FigureError(f"section '{title}': table has no rule under its heading")

    slacks = {}
    for line in body[start + 2:]:
        if not line.strip():
            break
        row = GROUP_ROW.match(line.strip())
        if not row:
            raise FigureError(f"section '{title}': unreadable row '{line.strip()}'")
        slacks[row.group(1)] = number(row.group(2), f"section '{title}'")
    if not slacks:
        raise FigureError(f"section '{title}': table has no rows")
    return slacks


def corner_slacks(found, check, corners=CORNERS):
    """Worst slack over the path groups at each corner, for 'setup' or 'hold'."""
    worst = {}
    for corner in corners:
        title = f"{corner} {check}"
        worst[corner] = min(group_slacks(section(found, title), title).values())
    return worst


def worst_slack(found, check, corners=CORNERS):
    """Worst slack of every path group over the corners, for 'setup' or 'hold'."""
    return min(corner_slacks(found, check, corners).values())


# DESIGN
def design(found):
    body = section(found, "design")
    cells = area = None
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0] == "cells":
            if not words[1].isdigit():
                raise FigureError(f"section 'design': cell count '{words[1]}' is not a count")
            cells = int(words[1])
        elif len(words) == 4 and words[:2] == ["core", "area"] and words[3] == "um2":
            area = number(words[2], "section 'design'")
    if cells is None:
        raise FigureError("section 'design': no cell count")
    if area is None:
        raise FigureError("section 'design': no core area")
    return cells, area


# ROUTING
def route_violations(log):
    """Violations left by the last detailed-routing iteration of a finished route."""
    counts = []
    done = False
    for line in log.splitlines():
        match = VIOLATIONS.search(line)
        if match:
            counts.append(int(match.group(1)))
        elif "Number of violations" in line:
            raise FigureError(f"route log: unreadable line '{line.strip()}'")
        if line.strip() == ROUTE_DONE:
            done = True
    if not counts:
        raise FigureError("route log: no violation count")
    if not done:
        raise FigureError("route log: detailed routing did not complete")
    return counts[-1]


# POWER
def power(report):
    """Total power in uW and the pins annotated from the VCD and left unannotated."""
    total = None
    annotated = {}
    for line in report.splitlines():
        stripped = line.strip()
        if stripped.startswith("Total"):
            match = POWER_TOTAL.match(stripped)
            if not match:
                raise FigureError(f"power report: unreadable total '{stripped}'")
            if total is not None:
                raise FigureError("power report: two totals")
            total = number(match.group(4), "power report") * 1e6
        match = ANNOTATION.match(stripped)
        if match:
            annotated[match.group(1)] = int(match.group(2))
    if total is None:
        raise FigureError("power report: no total")
    for key in ("vcd", "unannotated"):
        if key not in annotated:
            raise FigureError(f"power report: no '{key}' count in the activity annotation")
    if annotated["vcd"] == 0:
        raise FigureError("power report: no pin was annotated from the VCD")
    return total, annotated["vcd"], annotated["unannotated"]


# FIGURES
def figures(timing_text, route_text, power_text):
    found = sections(timing_text)
    setup = corner_slacks(found, "setup")
    hold = corner_slacks(found, "hold")
    cells, area = design(found)
    total, from_vcd, unannotated = power(power_text)
    remarks = [f"# power_uw: activity of {from_vcd} pins from the VCD of the flow's netlist in "
               f"Icarus, {unannotated} pins unannotated"]
    for check, slacks in (("setup", setup), ("hold", hold)):
        remarks.append(f"# {check} slack by corner, ns: "
                       + ", ".join(f"{corner} {value:.4f}" for corner, value in slacks.items()))
    return {
        "setup_slack_ns": f"{min(setup.values()):.4f}",
        "hold_slack_ns": f"{min(hold.values()):.4f}",
        "route_violations": str(route_violations(route_text)),
        "power_uw": f"{total:.2f}",
        "cell_count": str(cells),
        "core_area_um2": f"{area:.2f}",
    }, remarks


def read(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the phase generator's flow run.")
    parser.add_argument("--timing", required=True, help="the flow's 6_phasegen.rpt")
    parser.add_argument("--route", required=True, help="the flow's 5_2_route.log")
    parser.add_argument("--power", required=True, help="OpenSTA's power report")
    args = parser.parse_args(argv)
    try:
        values, remarks = figures(read(args.timing), read(args.route), read(args.power))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for line in remarks:
        print(line)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
