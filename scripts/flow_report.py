#!/usr/bin/env python3
"""Figures of the rf_bist flow run: routing and antenna violations, slack at each corner, derate."""

import argparse
import itertools
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RUN = Path("sky130hd/rf_bist/base")
TIME_UNITS = {"1ns": 1.0, "1ps": 1e-3}
AGREEMENT_NS = 2e-4

# what a set_timing_derate line can single out
SIDES = ("-early", "-late")
KINDS = ("-cell_delay", "-net_delay")
PATHS = ("-clock", "-data")
EDGES = ("-rise", "-fall")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
PATH_SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\w+)\s*$")


class ReportError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def sections(path):
    """{title: [lines]} of a corner report, split at its '== title' lines."""
    found, title = {}, None
    for line in read(path).splitlines():
        if line.startswith("== "):
            title = line[3:].strip()
            if title in found:
                raise ReportError(f"{path}: section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def section(found, title, path):
    if title not in found:
        raise ReportError(f"{path}: no '== {title}' section")
    return found[title]


def time_scale(lines, path):
    units = [line.split()[1] for line in lines if line.startswith("time ") and len(line.split()) == 2]
    if len(units) != 1 or units[0] not in TIME_UNITS:
        raise ReportError(f"{path}: no time unit that we know (1ns or 1ps) in the units section")
    return TIME_UNITS[units[0]]


def worst_slack(lines, side, path):
    """The worst slack of one side (max for setup, min for hold), in the report's time unit.

    The summary line of report_worst_slack must agree with the worst of the paths listed,
    and every path listed must be of the same side."""
    summary = [re.fullmatch(rf"worst slack {side} ({NUMBER})", line.strip()) for line in lines]
    summary = [float(match[1]) for match in summary if match]
    if len(summary) != 1:
        raise ReportError(f"{path}: expected one 'worst slack {side}' line, found {len(summary)}")

    types = [match[1] for match in map(PATH_TYPE.match, lines) if match]
    slacks = [float(match[1]) for match in map(PATH_SLACK.match, lines) if match]
    if not slacks:
        raise ReportError(f"{path}: no path with a slack under 'worst slack {side}'")
    if len(types) != len(slacks) or any(kind != side for kind in types):
        raise ReportError(f"{path}: the {side} paths are garbled ({len(types)} path types, {len(slacks)} slacks)")

    worst = min(slacks)
    if abs(worst - summary[0]) > AGREEMENT_NS:
        raise ReportError(f"{path}: worst slack {side} {summary[0]} disagrees with the worst path, {worst}")
    return worst


def margin(side, factor):
    return 100 * (factor - 1 if side == "-late" else 1 - factor)


def derate_pct(lines, path):
    """The smallest on-chip variation margin that the timer applied, early or late, to a cell or net delay.

    A delay that no global line covers is not derated at all. A line that names objects
    (instances or cells) derates only those, so it can lower the figure but covers nothing."""
    covered, margins = {}, []
    for line in filter(str.strip, lines):
        words = line.split()
        if words[0] != "set_timing_derate":
            raise ReportError(f"{path}: unexpected line in the derate section: {line.strip()}")
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        flags = {word for word in words[1:] if word.startswith("-") and word not in values}
        named = len(words) - 1 - len(values) - len(flags)
        if len(values) != 1:
            raise ReportError(f"{path}: no single factor in: {line.strip()}")
        if "-cell_check" in flags and not flags & set(KINDS):
            continue

        def chosen(options):
            return [option for option in options if option in flags] or options

        for key in itertools.product(chosen(SIDES), chosen(KINDS), chosen(PATHS), chosen(EDGES)):
            if named:
                margins.append(margin(key[0], float(values[0])))
            else:
                covered[key] = float(values[0])

    for key in itertools.product(SIDES, KINDS, PATHS, EDGES):
        margins.append(margin(key[0], covered[key]) if key in covered else 0.0)
    return round(min(margins), 6)


def read_corner(work, corner):
    path = work / "reports" / RUN / f"6_corner_{corner}.rpt"
    found = sections(path)
    first = read(path).splitlines()[:1]
    if first != [f"rf_bist at the {corner} corner"]:
        raise ReportError(f"{path}: its first line does not name the {corner} corner")
    scale = time_scale(section(found, "units", path), path)
    setup = worst_slack(section(found, "setup", path), "max", path) * scale
    hold = worst_slack(section(found, "hold", path), "min", path) * scale
    return setup, hold, derate_pct(section(found, "derate", path), path)


def violations(work):
    """Violations left after detailed routing, and nets that break the antenna rule."""
    reports, logs = work / "reports" / RUN, work / "logs" / RUN
    drc_report = reports / "5_route_drc.rpt"
    drc = len(DRC_ENTRY.findall(read(drc_report)))

    log_path = logs / "5_2_route.log"
    log = read(log_path)
    counted = DRC_COUNT.findall(log)
    if not counted:
        raise ReportError(f"{log_path}: the router never gave its number of violations")
    if int(counted[-1]) != drc:
        raise ReportError(f"{drc_report} lists {drc} violations, but the router's last count is {counted[-1]}")

    antenna_report = reports / "drt_antennas.log"
    listed = read(antenna_report).strip()
    antennas = ANTENNA_COUNT.findall(log)
    if not antennas:
        raise ReportError(f"{log_path}: no antenna check after routing")
    if int(antennas[-1]) and not listed:
        raise ReportError(f"{antenna_report} is empty, but the antenna check found {antennas[-1]} nets")
    return drc + int(antennas[-1])


def figures(work):
    found = {"violations": violations(work)}
    derates = []
    for corner in CORNERS:
        setup, hold, derate = read_corner(work, corner)
        found[f"setup_slack_{corner}_ns"] = setup
        found[f"hold_slack_{corner}_ns"] = hold
        derates.append(derate)
    found["derate_pct"] = min(derates)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME, build/flow")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
