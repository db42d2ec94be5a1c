#!/usr/bin/env python3
"""Figures of the routed sequencer, read from the flow's own reports."""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SETUP_LIBERTY = "sky130_fd_sc_hd__ss_100C_1v60.lib"
HOLD_LIBERTY = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
POWER_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{what}: {len(found)} matches where one was expected")
    return found[0]


def last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"{what}: not found")
    return found[-1]


def check_liberty(text, expected, what):
    liberty = only(r"^liberty (\S+)\s*$", text, f"{what} liberty")
    if liberty != expected:
        raise ReportError(f"{what}: timed with {liberty}, not {expected}")


def worst_slack(text, check, liberty):
    """Worst slack in ns from a report of flow/timing.tcl, for check max (setup) or min (hold)."""
    check_liberty(text, liberty, f"{check} timing")
    if only(r"^check (\w+)\s*$", text, f"{check} timing check") != check:
        raise ReportError(f"{check} timing: report is for another check")
    return float(only(rf"^worst slack {check} ({NUMBER})\s*$", text, f"worst {check} slack"))


def finished(log, what):
    if not re.search(r"^Elapsed time: ", log, re.MULTILINE):
        raise ReportError(f"{what}: the step did not finish")


def drc_count(report, log):
    """Violations left by detailed routing: the report's entries, which the log's last count must match."""
    finished(log, "detailed routing")
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    logged = int(last(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log, "detailed routing count"))
    if entries != logged:
        raise ReportError(f"detailed routing: {entries} violations in the report, {logged} in the log")
    return entries


def antenna_count(log):
    """Nets that break the antenna rule in the last check after detailed routing."""
    finished(log, "antenna check")
    return int(last(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "antenna check"))


def total_power_mw(text):
    """Total power in mW from OpenSTA's report_power."""
    check_liberty(text, POWER_LIBERTY, "power")
    annotated = int(only(r"^vcd\s+(\d+)\s*$", text, "pins annotated from the VCD"))
    unannotated = int(only(r"^unannotated\s+(\d+)\s*$", text, "pins without activity"))
    if annotated == 0 or unannotated > 0.01 * (annotated + unannotated):
        raise ReportError(f"power: {unannotated} of {annotated + unannotated} pins have no activity from the VCD")
    if not re.search(r"Power \(Watts\)", text):
        raise ReportError("power: no unit line")
    row = only(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%\s*$", text, "power total")
    internal, switching, leakage, total = (float(value) for value in row)
    if abs(internal + switching + leakage - total) > 0.01 * total:
        raise ReportError("power: total is not the sum of its parts")
    return total * 1e3


def figures(work):
    work = Path(work)
    reports = work / "reports/sky130hd/sequencer/base"
    logs = work / "logs/sky130hd/sequencer/base"
    route_log = read(logs / "5_2_route.log")
    read(reports / "drt_antennas.log")
    violations = drc_count(read(reports / "5_route_drc.rpt"), route_log) + antenna_count(route_log)
    return {
        "violations": violations,
        "setup_slack_ns": worst_slack(read(work / "timing_setup.rpt"), "max", SETUP_LIBERTY),
        "hold_slack_ns": worst_slack(read(work / "timing_hold.rpt"), "min", HOLD_LIBERTY),
        "sequencer_power_mw": total_power_mw(read(work / "power.rpt")),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: reports.py FLOW_WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"sequencer_power_mw = {values['sequencer_power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
