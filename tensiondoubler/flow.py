"""The kit's stock OpenROAD flow on range_ctrl through routing, then its slack at the slow and fast corners and its
routing and antenna violations."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time

CONFIG = "flow/config.mk"
REPORT = "flow/report.tcl"
WORK = os.path.join("build", "flow")
RESULTS = "results/ihp-sg13g2/range_ctrl/base"
ROUTE_METRICS = "logs/ihp-sg13g2/range_ctrl/base/5_2_route.json"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
LIBERTY = {"SLOW_LIB": "sg13g2_stdcell_slow_1p08V_125C.lib", "FAST_LIB": "sg13g2_stdcell_fast_1p32V_m40C.lib"}

FIGURE = re.compile(r"figure (\w+) (\S+)")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "antenna_nets")

# OpenSTA reports an unconstrained design as a slack of about 1e30
UNCONSTRAINED_NS = 1e6

# the whole flow takes about a minute on two cores
TIMEOUT = 1200


class FlowError(Exception):
    pass


def read_figures(text):
    """The 'figure NAME VALUE' lines of the report; each must be there once, finite, and a slack constrained."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.fullmatch(line.strip())
        if not found:
            continue
        name, value = found.groups()
        if name not in FIGURES:
            raise FlowError(f"unknown figure {name} in the report")
        if name in figures:
            raise FlowError(f"{name} is reported twice")
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(figures[name]):
            raise FlowError(f"{name} is {value}")
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise FlowError(f"the report has no {', '.join(missing)}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(figures[name]) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} is {figures[name]:g}: no path is constrained")
    if figures["antenna_nets"] < 0 or figures["antenna_nets"] != int(figures["antenna_nets"]):
        raise FlowError(f"antenna_nets is not a count: {figures['antenna_nets']:g}")
    return figures


def route_errors(text):
    """Detailed routing's DRC count from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"the routing metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"the routing metrics give no DRC count: {count!r}")
    return count


def run(command, log, environment):
    started = time.monotonic()
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                    env=environment, timeout=TIMEOUT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran longer than {TIMEOUT} s; see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit status {result.returncode}); see {log}")
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tensiondoubler.flow", description=__doc__)
    parser.parse_args(argv)

    try:
        flow_home, kit = os.environ.get("FLOW_HOME"), os.environ.get("PDK_ROOT")
        if not flow_home or not kit:
            raise FlowError("FLOW_HOME and PDK_ROOT must both be set")
        root, work = os.getcwd(), os.path.abspath(WORK)
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)
        cores = len(os.sched_getaffinity(0))

        # synthesis, floorplan, placement, clock tree and routing
        environment = dict(os.environ, NUM_CORES=str(cores))
        flow_seconds = run(["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(root, CONFIG)}",
                            f"WORK_HOME={work}", f"PROJECT_ROOT={root}", "route"],
                           os.path.join(work, "flow.log"), environment)

        # slack on the extracted wires at each corner, and antenna violations
        results = os.path.join(work, RESULTS)
        environment.update({name: os.path.join(kit, KIT_LIB, library) for name, library in LIBERTY.items()},
                           FLOW_RESULTS=results,
                           RCX_RULES=os.path.join(flow_home, "platforms/ihp-sg13g2/rcx_patterns.rules"))
        report_log = os.path.join(work, "report.log")
        report_seconds = run(["openroad", "-no_init", "-exit", os.path.join(root, REPORT)], report_log,
                             environment)

        with open(report_log, errors="replace") as handle:
            figures = read_figures(handle.read())
        with open(os.path.join(work, ROUTE_METRICS)) as handle:
            drc = route_errors(handle.read())
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"flow {flow_seconds:.0f} s and report {report_seconds:.0f} s on {cores} cores, in {WORK}")
    print(f"routing DRC errors {drc}, antenna violations {figures['antenna_nets']:.0f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {drc + int(figures['antenna_nets'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
