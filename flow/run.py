#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "vicslope_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
WORST = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)
ROUTE_METRIC = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is not finite: {text!r}")
    return value


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


# REPORT PARSING
def worst_slack(path):
    found = {}
    for side, value in WORST.findall(read_report(path)):
        if side in found:
            raise FlowError(f"{path} gives the {side} slack twice")
        found[side] = number(value, f"{side} slack in {path}")
    missing = {"max", "min"} - found.keys()
    if missing:
        raise FlowError(f"{path} has no {' or '.join(sorted(missing))} slack")
    return min(found.values())


def route_violations(path):
    try:
        metrics = json.loads(read_report(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowError(f"{path} has no {ROUTE_METRIC}")
    value = metrics[ROUTE_METRIC]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{ROUTE_METRIC} in {path} is not a count: {value!r}")
    return value


# STOCK FLOW
def run_flow(folder, cores):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    for part in ["logs", "objects", "reports", "results"]:
        shutil.rmtree(folder / part, ignore_errors=True)

    # The Makefile is given by path and run from the work folder, so that a file a step
    # writes to its current folder lands there and never in the installed flow.
    command = ["make", "-j1", "-f", str(flow_home / "Makefile"),
               f"FLOW_HOME={flow_home}", f"WORK_HOME={folder}",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"NUM_CORES={cores}", "finish"]
    # Under a parallel make the stock flow would join its job server, and its steps then race.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(folder / "flow.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {folder / 'flow.log'}")


# SIGN-OFF TIMING
def time_corner(folder, corner, liberty):
    results = folder / "results" / PLATFORM / DESIGN / "base"
    netlist = results / "6_final.v"
    parasitics = results / "6_final.spef"
    for path in [liberty, netlist, parasitics]:
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    timing = folder / "timing"
    timing.mkdir(exist_ok=True)
    report = timing / f"{corner}.rpt"
    script = timing / f"{corner}.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        f"link_design {DESIGN}\n"
        f"read_spef {parasitics}\n"
        "set ::clock_tree_built 1\n"
        f"source {FLOW / 'constraint.sdc'}\n"
        # The SDC's derates are set once more here, so that no figure is printed without them.
        "set_timing_derate -early 0.95\n"
        "set_timing_derate -late 1.05\n"
        f"report_parasitic_annotation > {report}\n"
        f"report_checks -path_delay max -fields {{slew cap fanout}} -digits 3 >> {report}\n"
        f"report_checks -path_delay min -fields {{slew cap fanout}} -digits 3 >> {report}\n"
        f"report_check_types -max_slew -max_capacitance -max_fanout -violators >> {report}\n"
        f"report_worst_slack -max -digits 4 >> {report}\n"
        f"report_worst_slack -min -digits 4 >> {report}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            cwd=timing, capture_output=True, text=True)
    (timing / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        raise FlowError(f"OpenSTA failed at the {corner} corner, see {timing / (corner + '.log')}")
    return worst_slack(report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run.py", description="Control logic through the stock ORFS flow.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--no-flow", action="store_true", help="time the routed design already in --dir")
    args = parser.parse_args(argv)
    try:
        if not args.dir:
            raise FlowError("give --dir or set SIGNOFF_DIR")
        folder = Path(args.dir).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        if not args.no_flow:
            run_flow(folder, args.cores)

        libraries = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
        slack = {corner: time_corner(folder, corner, libraries / name) for corner, name in CORNERS.items()}
        violations = route_violations(folder / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json")
    except FlowError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
