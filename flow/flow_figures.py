#!/usr/bin/env python3
"""Figures of the flow bench (flow/flow_bench.sh) from the reports of the kit's ORFS flow.

Prints, as "name = value" lines:
  violations           routing DRC + antenna nets + counted KLayout DRC markers
  route_drc            violations in 5_route_drc.rpt (the router's last count must agree)
  antenna_nets         nets that check_antennas finds after routing (its last count)
  klayout_drc          markers of the kit's KLayout DRC (run_drc.py, run without its density rules)
  slack_CORNER_ns      worst of setup-type and hold-type slack at the corner (OpenSTA, one corner)
  setup_CORNER_ns, hold_CORNER_ns   the two
  electrical_CORNER    slew, capacitance and fanout violations at the corner (Liberty's and the
                       SDC's limits; not part of violations, which the row names)
  cells, area_um2, die_area_um2     standard cells (fillers and taps aside), their area, the die
  netlist_equal        as passed in (1: the routed netlist is proven the synthesised one's logic)
  gates_failures, gates_reset_unknowns   tests/sar/sar_bench.sh's two figures on the routed netlist
A missing, empty-where-it-must-not-be or unreadable report is an error (exit 2), never a zero.
"""
import argparse
import json
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

# Beyond this, OpenSTA's worst slack means that no path of that kind was found (it gives 1e30 s).
NO_PATH_NS = 1e6


class ReportError(Exception):
    pass


def _read(path):
    p = Path(path)
    if not p.is_file():
        raise ReportError(f"missing report {path}")
    return p.read_text(errors="replace")


def route_drc(report, route_log):
    """Routing DRC violations: one 'violation type:' entry each in the router's report, which
    must match the last 'Number of violations = N' of the router's log."""
    text = _read(report)
    listed = sum(1 for line in text.splitlines() if line.startswith("violation type:"))
    counts = re.findall(r"Number of violations = (\d+)\.", _read(route_log))
    if not counts:
        raise ReportError(f"no 'Number of violations' line in {route_log}")
    last = int(counts[-1])
    if last != listed:
        raise ReportError(f"{report} lists {listed} violations, the router's log says {last}")
    if text.strip() and listed == 0:
        raise ReportError(f"{report} is not empty but lists no violation")
    return listed


def antenna_nets(antenna_report, route_log):
    """Antenna violations after routing: the last check_antennas count of nets in the router's log
    (check_antennas with -report_file comes last); its report file must exist."""
    _read(antenna_report)
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", _read(route_log))
    if not nets:
        raise ReportError(f"no antenna count (ANT-0002) in {route_log}")
    return int(nets[-1])


def klayout_drc(lyrdb):
    """Markers in a KLayout report database, each with its rule."""
    try:
        root = ET.fromstring(_read(lyrdb))
    except ET.ParseError as e:
        raise ReportError(f"unreadable KLayout report {lyrdb}: {e}") from e
    if root.tag != "report-database" or root.find("categories") is None:
        raise ReportError(f"{lyrdb} is not a KLayout report database")
    count = 0
    for item in root.iter("item"):
        if not (item.findtext("category") or "").strip().strip("'"):
            raise ReportError(f"a marker without a rule in {lyrdb}")
        count += 1
    return count


ELECTRICAL = ("max_slew_violations", "max_cap_violations", "max_fanout_violations")


def sta_slacks(folder):
    """(setup-type slack, hold-type slack, electrical violations) at one corner from
    flow/sta_corner.tcl's slack.txt, slacks in ns; its checks.txt (check_setup) must be empty and
    all 15 registers clocked by rdy."""
    folder = Path(folder)
    checks = _read(folder / "checks.txt")
    if checks.strip():
        raise ReportError(f"check_setup is not clean in {folder}: {checks.strip()[:300]}")
    text = _read(folder / "slack.txt")
    vals = {}
    for name in ("max_slack_ns", "min_slack_ns", "rdy_registers") + ELECTRICAL:
        found = re.findall(rf"^{name} = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"no single '{name} = X' line in {folder / 'slack.txt'}")
        vals[name] = float(found[0])
    for name in ("max_slack_ns", "min_slack_ns"):
        if abs(vals[name]) >= NO_PATH_NS:
            raise ReportError(f"{name} = {vals[name]} in {folder}: no path of that kind")
    if vals["rdy_registers"] != 15:
        raise ReportError(f"{int(vals['rdy_registers'])} registers clocked by rdy in {folder}, not 15")
    for name in ELECTRICAL:
        if vals[name] < 0 or vals[name] != int(vals[name]):
            raise ReportError(f"{name} = {vals[name]} in {folder} is not a count")
    return vals["max_slack_ns"], vals["min_slack_ns"], int(sum(vals[n] for n in ELECTRICAL))


def design_metrics(report_json):
    try:
        d = json.loads(_read(report_json))
    except json.JSONDecodeError as e:
        raise ReportError(f"unreadable {report_json}: {e}") from e
    keys = {"cells": "finish__design__instance__count__stdcell",
            "area_um2": "finish__design__instance__area__stdcell",
            "die_area_um2": "finish__design__die__area"}
    out = {}
    for name, key in keys.items():
        if key not in d:
            raise ReportError(f"no {key} in {report_json}")
        out[name] = d[key]
    return out


def gate_bench(path):
    """(failures, reset_unknowns) from tests/sar/sar_bench.sh's output: one line of each."""
    text = _read(path)
    out = []
    for name in ("failures", "reset_unknowns"):
        found = re.findall(rf"^{name} = ([0-9]+)$", text, re.M)
        if len(found) != 1:
            raise ReportError(f"no single '{name} = N' line in {path}")
        out.append(int(found[0]))
    return tuple(out)


def figures(args):
    out = {}
    out["route_drc"] = route_drc(args.route_drc, args.route_log)
    out["antenna_nets"] = antenna_nets(args.antenna_report, args.route_log)
    out["klayout_drc"] = klayout_drc(args.klayout_drc)
    out["violations"] = out["route_drc"] + out["antenna_nets"] + out["klayout_drc"]
    corners = {}
    for spec in args.sta:
        name, _, folder = spec.partition("=")
        if not name or not folder:
            raise ReportError(f"--sta wants CORNER=FOLDER, not {spec}")
        corners[name] = sta_slacks(folder)
    for need in ("slow", "fast"):
        if need not in corners:
            raise ReportError(f"no STA folder for the {need} corner")
    for name, (setup, hold, electrical) in corners.items():
        out[f"slack_{name}_ns"] = min(setup, hold)
        out[f"setup_{name}_ns"] = setup
        out[f"hold_{name}_ns"] = hold
        out[f"electrical_{name}"] = electrical
    out.update(design_metrics(args.metrics))
    if args.netlist_equal not in ("0", "1"):
        raise ReportError(f"--netlist-equal wants 0 or 1, not {args.netlist_equal}")
    out["netlist_equal"] = int(args.netlist_equal)
    out["gates_failures"], out["gates_reset_unknowns"] = gate_bench(args.gates)
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--route-drc", required=True)
    ap.add_argument("--route-log", required=True)
    ap.add_argument("--antenna-report", required=True)
    ap.add_argument("--klayout-drc", required=True)
    ap.add_argument("--metrics", required=True)
    ap.add_argument("--sta", action="append", default=[], help="CORNER=FOLDER")
    ap.add_argument("--netlist-equal", required=True)
    ap.add_argument("--gates", required=True, help="tests/sar/sar_bench.sh's output on 6_final.v")
    args = ap.parse_args(argv)
    try:
        out = figures(args)
    except ReportError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    order = ["violations", "slack_slow_ns", "slack_fast_ns"]
    for name in order + sorted(k for k in out if k not in order):
        v = out[name]
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
