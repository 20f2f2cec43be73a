#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py    fujor_logic through the kit's OpenROAD flow
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
MEASURE = ROOT / "flow" / "measure.tcl"
EXTRACT = ROOT / "flow" / "extract.tcl"

PLATFORM = "asap7"
DESIGN = "fujor_logic"
CORES = 2

# Liberty lists of the platform for each corner of the measurement
CORNER_LIBS = {
    "slow":    "WC_NLDM_LIB_FILES",
    "fast":    "BC_NLDM_LIB_FILES",
    "typical": "TC_NLDM_LIB_FILES",
}

# Metric of the detailed router in its step's JSON
DRC_METRIC = "detailedroute__route__drc_errors"

# The rows need the routed block and its parasitics alone. The flow's final
# stage (density fill, reports, IR drop and the GDS) runs only for the layout
# plot.
ROUTED = "5_route.odb"
SPEF   = "5_route.spef"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

TIME_UNITS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def time_scale(text):
    """Picoseconds per time unit of the report, from report_units."""
    found = re.findall(r"^\s*time\s+(" + NUMBER + r")?\s*(fs|ps|ns|us)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("report has no single time unit line")
    factor, unit = found[0]
    return float(factor or 1.0) * TIME_UNITS[unit]


def worst_slack(text, kind):
    """Worst slack of kind max or min, in ps."""
    found = re.findall(r"^worst slack " + kind + r"\s+(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"report has no single worst slack {kind} line")
    if not re.fullmatch(NUMBER, found[0]):
        if found[0].upper() in ("INF", "-INF"):
            raise FlowError(f"worst slack {kind} is unconstrained ({found[0]})")
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}")
    return float(found[0]) * time_scale(text)


def total_power_mw(text):
    """Total power from report_power, in mW."""
    section = re.search(r"^measure power$(.*?)^measure end$", text, re.M | re.S)
    if section is None:
        raise FlowError("report has no power section")
    units = re.findall(r"\((Watts|mW|uW)\)", section.group(1))
    if len(units) != 1:
        raise FlowError("power table has no single unit")
    scale = {"Watts": 1e3, "mW": 1.0, "uW": 1e-3}[units[0]]
    rows = re.findall(r"^Total" + 4 * (r"\s+(" + NUMBER + r")") + r"\s+100\.0%\s*$", section.group(1), re.M)
    if len(rows) != 1:
        raise FlowError("power table has no single total row")
    return float(rows[0][3]) * scale


def parse_report(text, corner):
    """Figures of one corner's report from measure.tcl."""
    if f"measure corner {corner}" not in text:
        raise FlowError(f"report is not of the {corner} corner")
    if "measure end" not in text:
        raise FlowError(f"{corner} report is cut short")
    errors = re.findall(r"^\[ERROR .*$", text, re.M)
    if errors:
        raise FlowError(f"{corner} measurement: {errors[0]}")

    # A constraint that names nothing leaves its paths untimed, and a crossing
    # that no exception names is timed as synchronous, so both are errors.
    suspects = re.findall(r"^\[WARNING STA-\d+\].*(?:\bnot found\b|No common period).*$", text, re.M)
    if suspects:
        raise FlowError(f"{corner} SDC: {suspects[0]}")

    # check_setup: unclocked registers, unconstrained endpoints, missing
    # port delays, combinational loops
    unchecked = re.findall(r"^Warning: There (?:is|are) .*$", text, re.M)
    if unchecked:
        raise FlowError(f"{corner} timing setup: {unchecked[0]}")

    figures = {
        "setup_ps": worst_slack(text, "max"),
        "hold_ps":  worst_slack(text, "min"),
    }
    if corner == "typical":
        figures["power_mw"] = total_power_mw(text)
    return figures


def route_violations(metrics):
    """Detailed-route violations from the route step's metrics."""
    if DRC_METRIC not in metrics:
        raise FlowError(f"route metrics hold no {DRC_METRIC}")
    value = metrics[DRC_METRIC]
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"{DRC_METRIC} is not a count: {value!r}")
    return value


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def make_args(flow_home, work):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"FLOW_HOME={flow_home}",
            f"WORK_HOME={work}", f"NUM_CORES={CORES}"]


def openroad(script):
    return ["openroad", "-no_init", "-no_splash", "-threads", str(CORES), "-exit", str(script)]


def run_logged(command, log, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} failed ({result.returncode}), log {log}:\n" + "\n".join(tail))


def platform_variable(flow_home, work, name):
    result = subprocess.run(make_args(flow_home, work) + [f"print-{name}"], capture_output=True, text=True)
    found = re.findall(r"^" + name + r": (.*)$", result.stdout, re.M)
    if result.returncode != 0 or len(found) != 1 or not found[0].split():
        raise FlowError(f"platform variable {name} not found")
    return found[0].split()


def extract(flow_home, work, results):
    """Wire parasitics of the routed block, as the flow's own final step would
    write them, without its reports, IR drop analysis and GDS."""
    rules = platform_variable(flow_home, work, "RCX_RULES")
    env = dict(os.environ)
    env.update({
        "EXTRACT_ODB":   str(results / ROUTED),
        "EXTRACT_RULES": rules[0],
        "EXTRACT_SPEF":  str(results / SPEF),
    })
    log = work / "extract.log"
    run_logged(openroad(EXTRACT), log, env)
    if "extract end" not in log.read_text(errors="replace") or not (results / SPEF).is_file():
        raise FlowError(f"extraction left no {SPEF}, log {log}")


def measure(flow_home, work, results, corner):
    libraries = platform_variable(flow_home, work, CORNER_LIBS[corner])
    env = dict(os.environ)
    env.update({
        "MEASURE_CORNER": corner,
        "MEASURE_LIBS":   " ".join(libraries),
        "MEASURE_ODB":    str(results / ROUTED),
        "MEASURE_SPEF":   str(results / SPEF),
        "MEASURE_SDC":    str(SDC),
    })
    report = work / f"measure_{corner}.txt"
    run_logged(openroad(MEASURE), report, env)
    return parse_report(report.read_text(errors="replace"), corner)


def main():
    parser = argparse.ArgumentParser(description="Route fujor_logic with ORFS and print its slack, power and violations.")
    parser.add_argument("--work", type=Path, help="work folder (default: the run folder, else build/flow/work)")
    parser.add_argument("--measure-only", action="store_true", help="measure the routed block already in the work folder")
    parser.add_argument("--layout", action="store_true", help="also run the flow's final stage, which writes the GDS")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if args.work:
        work = args.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow" / "work"

    try:
        # The work folder is emptied, so it must lie outside the tracked tree
        if work == ROOT or ROOT.is_relative_to(work) or (
                work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build")):
            raise FlowError(f"work folder {work} would overwrite the project")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no ORFS flow at {flow_home}")
        if shutil.which("openroad") is None:
            raise FlowError("openroad not found")

        # Routed block
        if not args.measure_only:
            if work.exists():
                shutil.rmtree(work)
            work.mkdir(parents=True)
            start = time.time()
            run_logged(make_args(flow_home, work) + ["route"] + (["finish"] if args.layout else []),
                       work / "flow.log")
            used = os.times()
            print(f"flow: {time.time() - start:.0f} s wall, {used.children_user + used.children_system:.0f} s CPU",
                  file=sys.stderr)

        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        if not (results / ROUTED).is_file():
            raise FlowError(f"flow left no {ROUTED}")
        if args.layout and not (results / "6_final.gds").is_file():
            raise FlowError("flow left no 6_final.gds")
        route_json = logs / "5_2_route.json"
        if not route_json.is_file():
            raise FlowError(f"flow left no {route_json.name}")

        # Figures
        violations = route_violations(json.loads(route_json.read_text()))
        extract(flow_home, work, results)
        slow = measure(flow_home, work, results, "slow")
        fast = measure(flow_home, work, results, "fast")
        typical = measure(flow_home, work, results, "typical")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ps = {slow['setup_ps']:.2f}")
    print(f"hold_slack_slow_ps = {slow['hold_ps']:.2f}")
    print(f"setup_slack_fast_ps = {fast['setup_ps']:.2f}")
    print(f"hold_slack_fast_ps = {fast['hold_ps']:.2f}")
    print(f"power_mw = {typical['power_mw']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
