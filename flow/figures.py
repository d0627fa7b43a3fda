"""Figures of the routed controller"""
import json
import math
import os
import re
import sys

SLACK_CORNERS = ("slow", "fast")
POWER_CORNER = "typical"
LEAKAGE_CORNERS = ("typical", "fast", "fast_hot")
ROUTE_METRIC = "detailedroute__route__drc_errors"
STAGE = os.path.join("sky130hd", "inulo_ctrl", "base")

# slack beyond this means the timer found no constrained path
SLACK_BOUND_NS = 1e6


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{where}: '{text}' is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text} is not finite")
    return value


def read_route_violations(metrics_path, drc_path):
    """Detailed-route DRC count from the route metrics, checked against the router's DRC report."""
    try:
        metrics = json.loads(read_text(metrics_path))
    except ValueError as error:
        raise ReportError(f"{metrics_path}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise ReportError(f"{metrics_path}: no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{metrics_path}: {ROUTE_METRIC} is {count!r}, not a count")

    # The router writes its report even when it is clean, so a missing one means a route that did not finish.
    listed = len(re.findall(r"^violation type:", read_text(drc_path), re.MULTILINE))
    if listed != count:
        raise ReportError(f"{drc_path}: lists {listed} violations, the metrics say {count}")
    return count


def read_timing_log(path):
    """Figures of one timing session: slacks, cells, area, the Liberty's supply, and total and leakage power in W."""
    text = read_text(path)

    # Refuse incomplete constraints
    found = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ReportError(f"{path}: no constraint check")
    if found.group(1).strip():
        raise ReportError(f"{path}: constraint check reports {found.group(1).strip().splitlines()[0]}")

    # Collect the figure lines
    figures = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("figure "):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ReportError(f"{path}:{line_number}: unparsed line '{line}'")
        key, value = fields[1], fields[2]
        if key in figures:
            raise ReportError(f"{path}:{line_number}: {key} given twice")
        figures[key] = value if key == "corner" else number(value, f"{path}:{line_number}")
    for key in ("corner", "supply_v", "setup_slack_ns", "hold_slack_ns", "cells", "area_um2"):
        if key not in figures:
            raise ReportError(f"{path}: no {key}")
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[key]) > SLACK_BOUND_NS:
            raise ReportError(f"{path}: {key} is {figures[key]:g}, no constrained path")
    if figures["cells"] < 1 or figures["area_um2"] <= 0:
        raise ReportError(f"{path}: no cells")
    if figures["supply_v"] <= 0:
        raise ReportError(f"{path}: supply {figures['supply_v']:g} V")

    # Take the total of the power table
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1 or len(rows[0]) != 6 or rows[0][5] != "100.0%":
        raise ReportError(f"{path}: no single power total")
    figures["power_w"] = number(rows[0][4], f"{path}: power total")
    if figures["power_w"] <= 0:
        raise ReportError(f"{path}: power total {figures['power_w']:g} W")
    figures["leakage_w"] = number(rows[0][3], f"{path}: leakage total")
    if not 0 < figures["leakage_w"] <= figures["power_w"]:
        raise ReportError(f"{path}: leakage {figures['leakage_w']:g} W against a total of {figures['power_w']:g} W")
    return figures


def collect(work):
    """Bench figures from a flow's work folder."""
    route = read_route_violations(
        os.path.join(work, "logs", STAGE, "5_2_route.json"),
        os.path.join(work, "reports", STAGE, "5_route_drc.rpt"),
    )

    sessions = {}
    for corner in dict.fromkeys(SLACK_CORNERS + (POWER_CORNER,) + LEAKAGE_CORNERS):
        log = read_timing_log(os.path.join(work, "timing", f"{corner}.log"))
        if log["corner"] != corner:
            raise ReportError(f"{corner}.log: timed at {log['corner']}")
        sessions[corner] = log

    # Same netlist in every session
    for key in ("cells", "area_um2"):
        values = {sessions[corner][key] for corner in sessions}
        if len(values) != 1:
            raise ReportError(f"{key} differs between the timing sessions: {sorted(values)}")

    typical = sessions[POWER_CORNER]
    leakage = {f"leakage_{corner}_ua": sessions[corner]["leakage_w"] / sessions[corner]["supply_v"] * 1e6
               for corner in LEAKAGE_CORNERS}
    return leakage | {
        "route_violations": route,
        "setup_slack_ns": min(sessions[corner]["setup_slack_ns"] for corner in SLACK_CORNERS),
        "hold_slack_ns": min(sessions[corner]["hold_slack_ns"] for corner in SLACK_CORNERS),
        "cells": int(typical["cells"]),
        "area_um2": typical["area_um2"],
        "power_uw": typical["power_w"] * 1e6,
    }, sessions


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, sessions = collect(argv[1])
    except ReportError as error:
        print(f"flow: report unreadable: {error}", file=sys.stderr)
        return 1

    for corner in SLACK_CORNERS:
        print(f"flow: {corner} Liberty, setup slack {sessions[corner]['setup_slack_ns']:.3f} ns, "
              f"hold slack {sessions[corner]['hold_slack_ns']:.3f} ns")
    print(f"flow: power is an estimate at the {POWER_CORNER} Liberty, "
          "with 0.1 transitions per clock period on each input but the clock, load and code_in")
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    print(f"power_uw = {figures['power_uw']:.3f}")
    print("flow: leakage is the power report's leakage over the Liberty's supply, typical, fast at -40 C and fast "
          "at 100 C")
    for corner in LEAKAGE_CORNERS:
        print(f"leakage_{corner}_ua = {figures[f'leakage_{corner}_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
