"""Slack and violation figures of the routed register and tuner, read from the flow's reports."""

import json
import os
import re
import sys


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def worst_slack(text, side):
    found = re.findall(rf"^worst slack {side} (-?\d+(?:\.\d+)?)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one 'worst slack {side}' line, found {len(found)}")
    return float(found[0])


def section(text, header, footer, name):
    """The lines between a report's header and end lines; either missing fails."""
    lines = text.splitlines()
    if header not in lines or footer not in lines:
        raise ReportError(f"{name} has no complete '{header}' section")
    start, end = lines.index(header), lines.index(footer)
    if end < start:
        raise ReportError(f"{name} ends before its '{header}' section starts")
    return [line for line in lines[start + 1:end] if line.strip()]


def constraint_findings(text):
    """Warnings of check_setup, one a line (an unconstrained port, a missing clock, a loop)."""
    return len(section(text, "check_setup -verbose", "end of check_setup", "7_check_setup.rpt"))


def electrical_violations(text):
    """Max slew, capacitance and fanout violations, counted by OpenSTA and listed after."""
    lines = section(text, "electrical checks", "end of electrical checks", "7_electrical.rpt")
    counts = {}
    for kind in ("slew", "capacitance", "fanout"):
        found = [line for line in lines if line.startswith(f"max {kind} violations ")]
        if len(found) != 1 or not re.fullmatch(rf"max {kind} violations \d+", found[0].strip()):
            raise ReportError(f"7_electrical.rpt has no count of max {kind} violations")
        counts[kind] = int(found[0].split()[-1])
    if "violators" not in lines:
        raise ReportError("7_electrical.rpt has no list of violators")
    listed = lines[lines.index("violators") + 1:]
    total = sum(counts.values())
    if total == 0 and listed:
        raise ReportError("7_electrical.rpt lists violators but counts none")
    return total


def metric(metrics, key, path):
    value = metrics.get(key)
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"{path} has no count {key}")
    return value


def main(work):
    base = os.path.join("sky130hd", "ola_logic", "base")
    reports = os.path.join(work, "reports", base)
    logs = os.path.join(work, "logs", base)

    # OpenSTA on the routed design, both corners in one session
    for corner in ("slow", "fast"):
        for kind in ("setup", "hold"):
            if "Corner: " + corner not in read(os.path.join(reports, f"7_{kind}_{corner}.rpt")):
                raise ReportError(f"7_{kind}_{corner}.rpt holds no path at the {corner} corner")
    slacks = read(os.path.join(reports, "7_worst_slack.rpt"))
    setup = worst_slack(slacks, "max")
    hold = worst_slack(slacks, "min")

    # detailed routing and antennas, from the route step's metrics
    read(os.path.join(reports, "5_route_drc.rpt"))
    route_path = os.path.join(logs, "5_2_route.json")
    try:
        route = json.loads(read(route_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{route_path} does not parse: {error}")
    routing = metric(route, "detailedroute__route__drc_errors", route_path)
    antenna = metric(route, "detailedroute__antenna__violating__nets", route_path)

    # KLayout's DRC deck on the final GDS
    read(os.path.join(reports, "6_drc.lyrdb"))
    count = read(os.path.join(reports, "6_drc_count.rpt")).strip()
    if not count.isdigit():
        raise ReportError(f"6_drc_count.rpt holds '{count}', not a count")
    drc = int(count)

    # constraints and electrical rules
    findings = constraint_findings(read(os.path.join(reports, "7_check_setup.rpt")))
    electrical = electrical_violations(read(os.path.join(reports, "7_electrical.rpt")))

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"violations = {routing + antenna + drc}")
    print(f"constraint_findings = {findings}")
    print(f"electrical_violations = {electrical}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: flow_figures.py FLOW_WORK_FOLDER")
    try:
        main(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
