#!/usr/bin/env python3
"""Figures of the control logic's ORFS flow, from build/flow (make flow).

Prints, one a line:
    setup_slack_ns = X     worst setup slack of 6_final.odb over the slow and fast Liberty
    hold_slack_ns = Y      worst hold slack over the same two corners
    recovery_slack_ns = R  worst recovery slack at the pins of the synchronised reset
    removal_slack_ns = M   worst removal slack at the same pins
    violations = N         routing violations of the detailed route report plus the DRC
                           markers of the kit's deck on 6_final.gds

Each corner is timed in an openroad session of its own (flow/figures.tcl), with the SDC
and its 5% derate. The netlist of brevflight_ctrl_gates that signoff hands over
($SIGNOFF_NETLIST, else build/flow/brevflight_ctrl_gates.spice) must hold the layout's cells,
kind by kind, so the power bench simulates the layout that was timed. A missing report or
database, a number that can't be read, a failed openroad session, a reset pin without its
recovery or removal check or a netlist that is not the layout's ends it with a non-zero exit
and no figure.
"""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

RESULTS = Path("build/flow/results/ihp-sg13g2/brevflight_ctrl/base")
REPORTS = Path("build/flow/reports/ihp-sg13g2/brevflight_ctrl/base")
DRC_REPORT = Path("build/flow/drc/6_final_brevflight_ctrl_full.lyrdb")
GATES = Path("build/flow/brevflight_ctrl_gates.spice")
SUBCIRCUIT = "brevflight_ctrl_gates"
SDC = Path("flow/brevflight_ctrl.sdc")
TCL = Path("flow/figures.tcl")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
CHECKS = ("setup", "hold", "recovery", "removal")


class FigureError(Exception):
    pass


def corner_slacks(text):
    """{check: slack in ns} for setup, hold, recovery and removal from the output of flow/figures.tcl."""
    found = {}
    for name in CHECKS:
        values = re.findall(rf"^corner_{name}_slack_ns {NUMBER}\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FigureError(f"{len(values)} {name} slack lines in the timer's output, not one")
        found[name] = float(values[0])
    return found


def layout_cells(text):
    """{cell: count} from the 'layout_cells' lines of flow/figures.tcl."""
    cells = {}
    for cell, count in re.findall(r"^layout_cells (\S+) (\d+)\s*$", text, re.MULTILINE):
        cells[cell] = cells.get(cell, 0) + int(count)
    if not cells:
        raise FigureError("no cells of the layout in the timer's output")
    return cells


def netlist_cells(path, subcircuit=SUBCIRCUIT):
    """{cell: count} of the instances in one subcircuit of a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = None
    inside = False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == subcircuit:
            if cells is not None:
                raise FigureError(f"{path}: {subcircuit} is defined twice")
            cells = {}
            inside = True
        elif keyword == ".ends" and cells is not None and inside:
            inside = False
        elif cells is not None and inside and keyword.startswith("x"):
            cells[fields[-1]] = cells.get(fields[-1], 0) + 1
    if cells is None:
        raise FigureError(f"{path}: no subcircuit {subcircuit}")
    if inside:
        raise FigureError(f"{path}: {subcircuit} has no .ends")
    return cells


def compare_cells(layout, netlist):
    """Raise unless the netlist holds the layout's cells, kind by kind."""
    differ = sorted(cell for cell in set(layout) | set(netlist) if layout.get(cell, 0) != netlist.get(cell, 0))
    if differ:
        shown = ", ".join(f"{cell} {layout.get(cell, 0)} in the layout, {netlist.get(cell, 0)} in the netlist"
                          for cell in differ[:5])
        raise FigureError(f"the netlist of {SUBCIRCUIT} is not the final layout's: {shown}")


def worst_slacks(corners):
    """{check: worst slack} over {corner: {check: slack}}; every corner and check must be there."""
    missing = sorted(set(LIBERTY) - set(corners))
    if missing:
        raise FigureError(f"no slack at corner {', '.join(missing)}")
    worst = {}
    for name in CHECKS:
        values = [slacks[name] for slacks in corners.values() if name in slacks]
        if len(values) != len(corners):
            raise FigureError(f"no {name} slack at some corner")
        worst[name] = min(values)
    return worst


def route_violations(path):
    """Violations in the detailed router's report: one 'violation type:' entry each."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no detailed route report")
    text = path.read_text()
    kinds = re.findall(r"^\s*violation type:", text, re.MULTILINE)
    places = re.findall(r"^\s*bbox\s*=", text, re.MULTILINE)
    if len(kinds) != len(places) or (text.strip() and not kinds):
        raise FigureError(f"{path}: {len(kinds)} violations with {len(places)} places; not a route report")
    return len(kinds)


def drc_markers(path):
    """Markers in a KLayout report database: one <item> each."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FigureError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FigureError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def time_corner(corner, liberty_dir, openroad):
    """Run flow/figures.tcl at one corner; returns ({check: slack in ns}, {cell: count})."""
    env = dict(os.environ,
               FIGURES_LIB=str(Path(liberty_dir) / LIBERTY[corner]),
               FIGURES_ODB=str(RESULTS / "6_final.odb"),
               FIGURES_SPEF=str(RESULTS / "6_final.spef"),
               FIGURES_SDC=str(SDC))
    run = subprocess.run([openroad, "-no_init", "-no_splash", "-exit", str(TCL)],
                         env=env, capture_output=True, text=True)
    if run.returncode != 0:
        sys.stderr.write(run.stdout[-3000:] + run.stderr[-3000:])
        raise FigureError(f"openroad failed at the {corner} corner (exit {run.returncode})")
    for line in run.stdout.splitlines():
        if line.startswith(("latch borrows:", "worst ", "reset pin exempt:")):
            print(f"{corner}: {line}", file=sys.stderr)
    return corner_slacks(run.stdout), layout_cells(run.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        if not flow_home:
            raise FigureError("FLOW_HOME is not set")
        for needed in (RESULTS / "6_final.odb", RESULTS / "6_final.spef", RESULTS / "6_final.gds", SDC, TCL):
            if not needed.is_file():
                raise FigureError(f"{needed} is missing: run make flow")
        if DRC_REPORT.is_file() and DRC_REPORT.stat().st_mtime < (RESULTS / "6_final.gds").stat().st_mtime:
            raise FigureError(f"{DRC_REPORT} is older than 6_final.gds: run make flow")
        liberty_dir = Path(flow_home) / "platforms/ihp-sg13g2/lib"
        corners = {}
        for corner in LIBERTY:
            corners[corner], layout = time_corner(corner, liberty_dir, args.openroad)
        netlist = os.environ.get("SIGNOFF_NETLIST") or GATES
        compare_cells(layout, netlist_cells(netlist))
        worst = worst_slacks(corners)
        routing = route_violations(REPORTS / "5_route_drc.rpt")
        drc = drc_markers(DRC_REPORT)
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for corner, slacks in corners.items():
        print(f"{corner}: " + ", ".join(f"{name} slack {slacks[name]:.4f} ns" for name in CHECKS), file=sys.stderr)
    print(f"routing violations {routing}, DRC markers {drc}", file=sys.stderr)
    print(f"netlist {netlist}: the layout's {sum(layout.values())} cells", file=sys.stderr)
    for name in CHECKS:
        print(f"{name}_slack_ns = {worst[name]:.4f}")
    print(f"violations = {routing + drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
