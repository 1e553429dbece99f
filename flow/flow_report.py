#!/usr/bin/env python3
# ==================================================================================================
# flow_report.py   Violations and slack of the sequencer's routed block
# ==================================================================================================

import argparse
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

# The kit's global and 800 um window density rules. They apply to the assembled chip after its
# fill, not to a 120 um block, so their markers are counted apart.
DENSITY_RULES = {
    "AFil.g/g1", "AFil.g2/g3", "GFil.g",
    "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
    "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k",
    "TM1.c/d", "TM2.c/d",
}

ELECTRICAL_COUNTS = {
    "max_slew_violation_count":   "max slew violation count",
    "max_fanout_violation_count": "max fanout violation count",
    "max_cap_violation_count":    "max cap violation count",
}

RULE = "=" * 74
NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise FlowReportError(f"{path} is missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def sections(text):
    """Splits a report in the flow's style into {title: body}."""
    found = {}
    parts = text.split(RULE)
    for part in parts[1:]:
        lines = part.strip("\n").split("\n")
        if len(lines) < 2 or not re.fullmatch(r"-{20,}", lines[1].strip()):
            raise FlowReportError(f"section without a title rule: {lines[0][:60]!r}")
        title = lines[0].strip()
        if title in found:
            raise FlowReportError(f"section {title!r} appears twice")
        found[title] = "\n".join(lines[2:])
    return found


# ---- Detailed routing ----------------------------------------------------------------------------

def route_violations(report_path, log_path):
    """Violations listed by the detailed router, checked against its last count in the log."""
    listed = 0
    for number, line in enumerate(read(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowReportError(f"{report_path}:{number}: cannot read {line[:60]!r}")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", read(log_path))
    if not counts:
        raise FlowReportError(f"{log_path} has no final violation count of the detailed router")
    logged = int(counts[-1])
    if logged != listed:
        raise FlowReportError(
            f"{report_path} lists {listed} routing violations and {log_path} counts {logged}")
    return listed


# ---- Antennas ------------------------------------------------------------------------------------

def antenna_violations(log_path, report_path):
    """Pins over the antenna ratio in the check after detailed routing."""
    log = read(log_path)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise FlowReportError(f"{log_path} has no antenna check")
    if (int(nets[-1]) == 0) != (int(pins[-1]) == 0):
        raise FlowReportError(f"{log_path}: net and pin counts of the antenna check disagree")
    count = int(pins[-1])
    if (count == 0) != (not read(report_path).strip()):
        raise FlowReportError(f"{report_path} and the count of {count} in {log_path} disagree")
    return count


# ---- Electrical rules ----------------------------------------------------------------------------

def electrical_violations(report_path):
    """Slew, capacitance and fanout violations of the final report, by name."""
    found = sections(read(report_path))
    counts = {}
    for name, label in ELECTRICAL_COUNTS.items():
        title = f"finish {name}"
        if title not in found:
            raise FlowReportError(f"{report_path} has no section {title!r}")
        match = re.fullmatch(rf"\s*{label} (\d+)\s*", found[title])
        if not match:
            raise FlowReportError(f"{report_path}: cannot read section {title!r}")
        counts[name] = int(match.group(1))
    return counts


# ---- Layout rules --------------------------------------------------------------------------------

def drc_violations(lyrdb_path):
    """Markers of the kit's DRC deck as (rule violations, density markers)."""
    text = read(lyrdb_path)
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{lyrdb_path} is not a report database: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowReportError(f"{lyrdb_path} is not a report database")
    items = root.find("items")
    if items is None:
        raise FlowReportError(f"{lyrdb_path} has no item list")

    names = {category.findtext("name") for category in root.find("categories").iter("category")}
    rules = density = 0
    for item in items.findall("item"):
        category = (item.findtext("category") or "").strip("'")
        if category not in names:
            raise FlowReportError(f"{lyrdb_path} has an item of unknown rule {category!r}")
        values = item.find("values")
        if values is None or len(values) == 0:
            raise FlowReportError(f"{lyrdb_path} has an item of {category} without a marker")
        multiplicity = item.findtext("multiplicity") or "1"
        if not multiplicity.strip().isdigit():
            raise FlowReportError(f"{lyrdb_path}: cannot read multiplicity {multiplicity!r}")
        if category in DENSITY_RULES:
            density += int(multiplicity)
        else:
            rules += int(multiplicity)
    return rules, density


# ---- Slack at each corner ------------------------------------------------------------------------

def corner_slacks(report_path, corners):
    """Worst setup and hold slack of every corner, from the per-corner report."""
    found = sections(read(report_path))
    if "parasitics" not in found:
        raise FlowReportError(f"{report_path} has no section 'parasitics'")
    for kind in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {kind} drivers\.$", found["parasitics"], re.MULTILINE)
        if not match:
            raise FlowReportError(f"{report_path} has no count of {kind} drivers")
        if int(match.group(1)):
            raise FlowReportError(f"{report_path}: {match.group(1)} {kind} drivers, so the "
                                  f"slack is not that of the extracted layout")
    slacks = {}
    for corner in corners:
        slacks[corner] = {}
        for check, path_type in (("setup", "max"), ("hold", "min")):
            title = f"corner {corner} {check}"
            if title not in found:
                raise FlowReportError(f"{report_path} has no section {title!r}")
            body = found[title]
            if re.search(r"^\s*slack \(", body, re.MULTILINE) or "No paths found" in body:
                raise FlowReportError(f"{report_path}: section {title!r} has an unreadable path")
            values = re.findall(rf"^\s*({NUMBER})\s+slack \((?:MET|VIOLATED)\)\s*$", body,
                                re.MULTILINE)
            paths = re.findall(r"^Path Type: (\w+)\s*$", body, re.MULTILINE)
            labels = re.findall(r"^Corner: (\S+)\s*$", body, re.MULTILINE)
            if not values:
                raise FlowReportError(f"{report_path}: section {title!r} has no slack")
            if len(paths) != len(values) or len(labels) != len(values):
                raise FlowReportError(f"{report_path}: section {title!r} has an incomplete path")
            if set(paths) != {path_type} or set(labels) != {corner}:
                raise FlowReportError(
                    f"{report_path}: section {title!r} holds paths of {sorted(set(labels))} "
                    f"{sorted(set(paths))}")
            slacks[corner][check] = min(float(value) for value in values)
    return slacks


def worst_slacks(slacks):
    setup = min(values["setup"] for values in slacks.values())
    hold = min(values["hold"] for values in slacks.values())
    return setup, hold


# ---- Command -------------------------------------------------------------------------------------

def figures(work, corners, platform="ihp-sg13g2", design="seq", variant="base"):
    reports = os.path.join(work, "reports", platform, design, variant)
    logs = os.path.join(work, "logs", platform, design, variant)
    route_log = os.path.join(logs, "5_2_route.log")

    route = route_violations(os.path.join(reports, "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log, os.path.join(reports, "drt_antennas.log"))
    electrical = electrical_violations(os.path.join(reports, "6_finish.rpt"))
    rules, density = drc_violations(os.path.join(reports, "6_drc.lyrdb"))
    slacks = corner_slacks(os.path.join(reports, "6_corners.rpt"), corners)
    setup, hold = worst_slacks(slacks)

    result = {
        "violations":           route + antenna + sum(electrical.values()) + rules,
        "setup_slack_ns":       setup,
        "hold_slack_ns":        hold,
        "route_violations":     route,
        "antenna_violations":   antenna,
        "drc_violations":       rules,
        "density_markers":      density,
    }
    result.update(electrical)
    for corner in corners:
        result[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and slack of a routed block")
    parser.add_argument("work", help="the flow's WORK_HOME")
    parser.add_argument("--corners", default="slow,fast", help="comma-separated corner names")
    parser.add_argument("--platform", default="ihp-sg13g2")
    parser.add_argument("--design", default="seq")
    arguments = parser.parse_args(argv)

    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        if not corners:
            raise FlowReportError("no corner given")
        result = figures(arguments.work, corners, arguments.platform, arguments.design)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        text = f"{value:.4f}" if isinstance(value, float) else str(value)
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
