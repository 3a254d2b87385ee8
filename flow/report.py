#!/usr/bin/env python3
"""Command bench "flow": violations and slacks of the routed wake_seq.

violations is the sum of the detailed router's DRC violations (5_route_drc.rpt,
checked against the route log), check_antennas on 6_final.odb and the signal
nets of two or more pins that have no wire. slack_ns is printed four times:
worst setup and worst hold at the slow corner, then at the fast one, each in
its own openroad session with that corner's kit Liberty alone, the OpenRCX
SPEF of the flow's final step, propagated clocks and a 5% early/late derate.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build/flow/results/ihp-sg13g2/wake_seq/base"
LOGS = ROOT / "build/flow/logs/ihp-sg13g2/wake_seq/base"
REPORTS = ROOT / "build/flow/reports/ihp-sg13g2/wake_seq/base"
SDC = ROOT / "flow/wake_seq.sdc"
TCL = ROOT / "flow/report.tcl"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"flow bench: {message}", file=sys.stderr)
    sys.exit(1)


def need(path):
    if not path.is_file():
        fail(f"missing {path.relative_to(ROOT)}; run flow/run_flow.sh first")
    return path


def route_drc():
    """Violations left by the detailed router, from its report and its log."""
    markers = sum(
        line.startswith("violation type:")
        for line in need(REPORTS / "5_route_drc.rpt").read_text().splitlines()
    )
    log = need(LOGS / "5_2_route.log").read_text()
    if "[INFO DRT-0198] Complete detail routing." not in log:
        fail("5_2_route.log: detailed routing did not complete")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        fail("5_2_route.log: no DRT-0199 violation count")
    if int(counts[-1]) != markers:
        fail(f"route log says {counts[-1]} violations, 5_route_drc.rpt holds {markers}")
    return markers


def openroad(step, names, corner=None):
    """Runs report.tcl and returns its figures; any expected one missing fails."""
    env = dict(os.environ, FLOW_RESULTS=str(RESULTS), REPORT_STEP=step, REPORT_SDC=str(SDC))
    label = step
    if corner:
        env["REPORT_LIB"] = str(kit_liberty(corner))
        label = f"{step}_{corner}"
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(TCL)]
    run = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)
    log = ROOT / f"build/flow/report_{label}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        fail(f"openroad ({label}) exited {run.returncode}, see {log.relative_to(ROOT)}")
    figures = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(rf"(\w+) = ({NUMBER})", line.strip())
        if match and match[1] in names:
            if match[1] in figures:
                fail(f"openroad ({label}) printed {match[1]} twice")
            figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        fail(f"openroad ({label}) printed no {', '.join(missing)}, see {log.relative_to(ROOT)}")
    return figures


def kit_liberty(corner):
    if "PDK_ROOT" not in os.environ:
        fail("PDK_ROOT is not set")
    return need(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner])


def main():
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef"):
        need(RESULTS / name)

    drc = route_drc()
    layout = openroad("layout", ["antenna", "unrouted", "cells", "fill_cells", "area_um2", "die_um2"])
    timing = {corner: openroad("timing", ["setup", "hold", "unannotated"], corner) for corner in LIBERTY}
    for corner, figures in timing.items():
        if figures["unannotated"]:
            fail(f"{corner}: {figures['unannotated']:.0f} drivers have no parasitics from the SPEF")

    print(f"drc = {drc}")
    print(f"antenna = {layout['antenna']:.0f}")
    print(f"unrouted = {layout['unrouted']:.0f}")
    print(f"violations = {drc + layout['antenna'] + layout['unrouted']:.0f}")
    for corner, figures in timing.items():
        for check in ("setup", "hold"):
            print(f"{check}_{corner}_ns = {figures[check]:.4f}")
            print(f"slack_ns = {figures[check]:.4f}")
    print(f"cells = {layout['cells']:.0f}")
    print(f"fill_cells = {layout['fill_cells']:.0f}")
    print(f"area_um2 = {layout['area_um2']:.2f}")
    print(f"die_um2 = {layout['die_um2']:.2f}")


if __name__ == "__main__":
    main()
