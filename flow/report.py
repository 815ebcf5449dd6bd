# gorkey sequencer report figures
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_cap_violations",
                  "max_fanout_violations", "antenna_violations", "placement_violations")
ELECTRICAL = ("max_slew_violations", "max_cap_violations", "max_fanout_violations")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# Raise on a missing, repeated or garbled figure, so that a report that was
# cut short can never read as a passing zero
class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path} not read: {error.strerror}") from error


def one_line(text, name, pattern, source):
    lines = [line for line in text.splitlines() if line.startswith(f"{name} =")]
    if len(lines) != 1:
        raise ReportError(f"{len(lines)} lines for {name} in {source}, not 1")
    found = re.fullmatch(rf"{re.escape(name)} = ({pattern})\s*", lines[0])
    if not found:
        raise ReportError(f"garbled line in {source}: {lines[0]!r}")
    return found.group(1)


def corner_figures(text, source="the timing log"):
    """Return the figures that sta.tcl printed for one corner."""
    figures = {}
    for name in CORNER_FIGURES:
        value = float(one_line(text, f"corner_{name}", NUMBER, source))
        if not math.isfinite(value):
            raise ReportError(f"corner_{name} in {source} is not finite")
        if name.endswith("_violations") and (value < 0 or value != int(value)):
            raise ReportError(f"corner_{name} in {source} is {value}, not a count")
        figures[name] = value
    return figures


def worst(corners, name):
    """Return the smallest value of a figure over the corners, which is the worst slack."""
    if not corners:
        raise ReportError(f"no corners for {name}")
    return min(figures[name] for figures in corners.values())


def worst_count(corners, name):
    """Return the largest count of a figure over the corners, for checks that no corner bears on."""
    if not corners:
        raise ReportError(f"no corners for {name}")
    return max(figures[name] for figures in corners.values())


def drc_count(report, route_log):
    """Return the router's last violation count, or the report's count where that is higher."""
    counts = re.findall(r"Number of violations = (\d+)", route_log)
    if not counts:
        raise ReportError("no violation count in the detailed routing log")
    reported = len(re.findall(r"violation type:", report))
    return max(reported, int(counts[-1])), int(counts[-1]), reported


def cell_count(netlist, source="the netlist"):
    """Return the number of kit cell instances in a gate-level netlist, fill and decap cells left out."""
    if not re.search(r"^\s*module\s+\w+", netlist, re.M) or not re.search(r"^\s*endmodule\b", netlist, re.M):
        raise ReportError(f"{source} holds no whole module")
    names = re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", netlist, re.M)
    cells = sum(not re.match(r"sg13g2_(fill|decap)_", name) for name in names)
    if cells == 0:
        raise ReportError(f"{source} holds no kit cells")
    return cells


def flow_figures(corners, report, route_log, synthesized, routed):
    """Combine the corners, the routing counts and the netlists into the flow's figures."""
    drc, router, reported = drc_count(report, route_log)
    electrical = sum(figures[name] for figures in corners.values() for name in ELECTRICAL)
    return {
        "setup_slack_ns": worst(corners, "setup_slack_ns"),
        "hold_slack_ns": worst(corners, "hold_slack_ns"),
        "violations": int(drc + electrical + worst_count(corners, "antenna_violations")
                          + worst_count(corners, "placement_violations")),
        "drc": drc,
        "router_drc": router,
        "report_drc": reported,
        "synthesized_cells": cell_count(synthesized, "the synthesized netlist"),
        "cells": cell_count(routed, "the routed netlist"),
    }


def bench_count(text, name, source="the simulation log"):
    """Return the one count NAME that a bench printed, failing on an error line."""
    for line in text.splitlines():
        if line.startswith("error:"):
            raise ReportError(f"{source} says {line!r}")
    return int(one_line(text, name, r"\d+", source))


def main(arguments):
    if len(arguments) == 3 and arguments[0] == "bench":
        log, name = arguments[1:]
        print(f"{name} = {bench_count(read_text(log), name, log)}")
        return
    if len(arguments) == 6 and arguments[0] == "flow":
        run, report, route_log, synthesized, routed = arguments[1:]
        corners = {}
        for corner in CORNERS:
            log = f"{run}/sta_{corner}.log"
            corners[corner] = corner_figures(read_text(log), log)
            for name, value in corners[corner].items():
                print(f"flow: {corner} {name} = {value:g}")
        figures = flow_figures(corners, read_text(report), read_text(route_log),
                               read_text(synthesized), read_text(routed))
        print(f"flow: routing DRC violations = {figures['drc']} "
              f"(router {figures['router_drc']}, report {figures['report_drc']})")
        print(f"flow: synthesized cells = {figures['synthesized_cells']}")
        print(f"flow: routed cells without fill = {figures['cells']}")
        print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
        print(f"violations = {figures['violations']}")
        return
    raise ReportError("usage: report.py bench LOG NAME | report.py flow RUN DRC_REPORT ROUTE_LOG "
                      "SYNTHESIZED ROUTED")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        sys.exit(f"error: {error}")
