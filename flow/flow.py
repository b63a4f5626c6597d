#!/usr/bin/env python3
"""The control logic through the kit's stock OpenROAD flow, with its slack, routing and power."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "bendiv_ctrl"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {name: work / name / tail for name in ("results", "reports", "logs")}


def run_flow(work, cores):
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the stock flow's Makefile")

    # yosys-abc hangs with a long TMPDIR, or with TERM unset or dumb
    terminal = os.environ.get("TERM", "")
    environment = dict(os.environ, TMPDIR="/tmp",
                       TERM=terminal if terminal not in ("", "dumb") else "xterm")
    command = [
        "make", "-f", str(Path(flow_home) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}", f"WORK_HOME={work}",
        f"NUM_CORES={cores}", "finish",
    ]
    log = work / "flow.log"
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError("the flow failed (exit %d), see %s:\n%s"
                        % (result.returncode, log, "\n".join(tail)))


def read_figures(text, names, source):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"{source}: {name} printed {len(found)} times")
        figures[name] = float(found[0])
    return figures


def run_report(work, corner, sdc):
    paths = folders(work)
    environment = dict(os.environ, FLOW_RESULTS=str(paths["results"]), FLOW_CORNER=corner,
                       FLOW_SDC=str(sdc))
    log = work / f"report_{corner}.log"
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "report.tcl")],
        cwd=work, env=environment, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise FlowError(f"the {corner} report failed (exit {result.returncode}), see {log}")
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"the {corner} report printed an error, see {log}")
    return text


def drc_markers(work):
    report = folders(work)["reports"] / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"no detailed-routing DRC report at {report}")
    text = report.read_text(errors="replace")
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))

    # the router's own count after its last iteration must agree
    log = folders(work)["logs"] / "5_2_route.log"
    counts = re.findall(r"Number of violations = (\d+)", log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"no violation count in {log}")
    if int(counts[-1]) != markers:
        raise FlowError(f"{report} holds {markers} markers, the router counted {counts[-1]}")
    return markers


def total_power_mw(text):
    rows = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})",
                      text, re.MULTILINE)
    if len(rows) != 1:
        raise FlowError(f"the power report has {len(rows)} total rows")
    return float(rows[0][3]) * 1e3


def design_area(text):
    found = re.findall(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", text,
                       re.MULTILINE)
    if len(found) != 1:
        raise FlowError("no design area in the slow report")
    return float(found[0][0]), float(found[0][1])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("NUM_CORES", "2")))
    parser.add_argument("--report-only", action="store_true",
                        help="read the reports of an earlier run in --work")
    parser.add_argument("--sdc", type=Path, default=FLOW_DIR / "constraint.sdc",
                        help="constraints for the timing report (the flow always uses its own)")
    arguments = parser.parse_args()
    work = arguments.work.resolve()
    if arguments.sdc.resolve() != (FLOW_DIR / "constraint.sdc") and not arguments.report_only:
        parser.error("--sdc times an earlier layout, so it needs --report-only")

    try:
        start = time.monotonic()
        if not arguments.report_only:
            run_flow(work, arguments.cores)
        flow_minutes = (time.monotonic() - start) / 60

        timing = {}
        for corner in ("slow", "fast"):
            text = run_report(work, corner, arguments.sdc.resolve())
            names = ["setup_slack_ns", "hold_slack_ns"]
            if corner == "slow":
                names += ["unrouted_nets", "antenna_nets", "cells", "undeclared_crossings"]
            timing[corner] = read_figures(text, names, f"{corner} report")
            if corner == "slow":
                area, utilisation = design_area(text)
                checked = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
                if checked != [f"{timing[corner]['antenna_nets']:.0f}"]:
                    raise FlowError("the antenna check's message and its count disagree")
        power = total_power_mw(run_report(work, "typ", arguments.sdc.resolve()))
        markers = drc_markers(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    slow = timing["slow"]
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.3f}")
    print(f"drc_markers = {markers}")
    print(f"antenna_nets = {slow['antenna_nets']:.0f}")
    print(f"unrouted_nets = {slow['unrouted_nets']:.0f}")
    print(f"undeclared_crossings = {slow['undeclared_crossings']:.0f}")
    print(f"cells = {slow['cells']:.0f}")
    print(f"area_um2 = {area:.0f}")
    print(f"utilisation_pct = {utilisation:.0f}")
    if not arguments.report_only:
        print(f"flow_minutes = {flow_minutes:.1f}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in timing.values()):.3f}")
    print(f"violations = {markers + slow['antenna_nets'] + slow['unrouted_nets']:.0f}")
    print(f"logic_power_mw = {power:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
