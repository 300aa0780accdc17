"""Figures of the controller's run through the stock flow, read from its own reports."""

import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
PLACE = Path("ihp-sg13g2/thermo_controller/base")

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"

# The kit's antenna cell is a diode to VDD as well as to VSS, and while VDDC is
# off a high input would drive it into VDDC, so none may sit on an input net.
INPUTS = ("clk", "comp", "mode", "rst_n", "por_n")
ANTENNA = re.compile(r"antenna", re.IGNORECASE)
PHYSICAL = re.compile(r"antenna|fill|decap|tap", re.IGNORECASE)
FLIP_FLOP = re.compile(r"^sg13g2_s?df")


class ReportError(ValueError):
    pass


def corner_slacks(text):
    """Worst slack of each (corner, check) section of 6_corners.rpt."""
    slacks = {}
    section = None
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("Group") or set(line) == {"-"}:
            continue
        header = re.fullmatch(r"corner (\w+) (setup|hold)", line)
        if header:
            section = (header.group(1), header.group(2))
            if section in slacks:
                raise ReportError(f"section {section} appears twice")
            slacks[section] = []
            continue
        row = re.fullmatch(rf"(\S+)\s+({NUMBER})", line)
        if section is None or row is None:
            raise ReportError(f"unread line in the slack report: {line!r}")
        slacks[section].append(float(row.group(2)))

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise ReportError(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def route_violations(drc_text, route_metrics):
    """Detailed router DRC violations plus nets that break the antenna rule."""
    listed = len(re.findall(r"^violation type:", drc_text, re.MULTILINE))
    try:
        counted = int(route_metrics["detailedroute__route__drc_errors"])
        antenna = int(route_metrics["detailedroute__antenna__violating__nets"])
    except KeyError as missing:
        raise ReportError(f"route metrics lack {missing}") from None
    if listed != counted:
        raise ReportError(f"the DRC report lists {listed} violations, the route metrics {counted}")
    return counted + antenna


def leakage_w(finish_text, corner):
    """Total leakage power of one corner from the power table of 6_finish.rpt."""
    # path reports above the power section name their corners too
    power = re.split(r"^\w+ report_power$", finish_text, flags=re.MULTILINE)
    if len(power) != 2:
        raise ReportError("the final report has no single report_power section")
    block = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |^=====|\Z)", power[1],
                      re.MULTILINE | re.DOTALL)
    if block is None:
        raise ReportError(f"no power table for the {corner} corner")
    total = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})",
                      block.group(1), re.MULTILINE)
    if total is None:
        raise ReportError(f"no Total row in the {corner} power table")
    return float(total.group(3))


def statements(verilog):
    """The routed netlist as input ports, assigns and instances (master, name, pins)."""
    text = re.sub(r"/\*.*?\*/|//[^\n]*", "", verilog, flags=re.DOTALL)
    text = re.sub(r"\bendmodule\b", ";", text)
    inputs, assigns, cells = [], [], []
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if not statement:
            continue
        word = statement.split()[0]
        if word == "module" or word in ("output", "inout", "wire"):
            continue
        if word == "input":
            declared = re.fullmatch(r"input (?:\[\d+:\d+\] )?([\w\\][^\s,]*)", statement)
            if declared is None:
                raise ReportError(f"unread input declaration in the netlist: {statement!r}")
            inputs.append(declared.group(1))
            continue
        if word == "assign":
            joined = re.fullmatch(r"assign (\S+) = (\S+)", statement)
            if joined is None:
                raise ReportError(f"unread assign in the netlist: {statement!r}")
            assigns.append((joined.group(1), joined.group(2)))
            continue
        instance = re.fullmatch(r"(\w+) (\\\S+ |\w+) ?\((.*)\)", statement)
        if instance is None:
            raise ReportError(f"unread statement in the netlist: {statement[:80]!r}")
        pins = dict(re.findall(r"\.(\w+)\s?\(\s?([^()]*?)\s?\)", instance.group(3)))
        cells.append((instance.group(1), instance.group(2).strip(), pins))
    return inputs, assigns, cells


def netlist_figures(verilog):
    """Logic cells, flip-flops and antenna cells on an input net of the routed netlist."""
    inputs, assigns, cells = statements(verilog)
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise ReportError(f"the netlist has no input {', '.join(missing)}")

    antennas = 0
    for name in inputs:
        # an input may reach other names through assigns
        names = {name}
        grown = True
        while grown:
            grown = False
            for left, right in assigns:
                if (left in names) != (right in names):
                    names |= {left, right}
                    grown = True
        masters = [master for master, _, pins in cells if names & set(pins.values())]
        if not masters:
            raise ReportError(f"no cell pin found on the input {name}")
        antennas += sum(1 for master in masters if ANTENNA.search(master))

    logic = [master for master, _, _ in cells if not PHYSICAL.search(master)]
    return {
        "cells": len(logic),
        "flip_flops": sum(1 for master in logic if FLIP_FLOP.search(master)),
        "input_antennas": antennas,
    }


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    reports = work / "reports" / PLACE
    logs = work / "logs" / PLACE
    results = work / "results" / PLACE

    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    try:
        route_metrics = json.loads(read(logs / "5_2_route.json"))
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    violations = route_violations(read(reports / "5_route_drc.rpt"), route_metrics)
    finish = read(reports / "6_finish.rpt")
    netlist = netlist_figures(read(results / "6_final.v"))

    return {
        "slack_ns": min(slacks.values()),
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
        "violations": violations + netlist["input_antennas"],
        "input_antennas": netlist["input_antennas"],
        "leakage_nw": leakage_w(finish, "fast") * 1e9,
        "leakage_slow_nw": leakage_w(finish, "slow") * 1e9,
        "cells": netlist["cells"],
        "flip_flops": netlist["flip_flops"],
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m thermo.flow_report BUILD_FLOW_FOLDER")
    try:
        found = figures(argv[1])
    except ReportError as error:
        sys.exit(f"flow report: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main(sys.argv)
