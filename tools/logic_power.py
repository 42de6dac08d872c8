#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [CELLS / "verilog/sg13g2_stdcell.v", CELLS / "verilog/sg13g2_udp.v"]
ROUTED = ROOT / "build/flow/results/ihp-sg13g2/vicslope_ctrl/base"
SDC = ROOT / "flow/constraint.sdc"
TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.MULTILINE)

# ACTIVITY BENCH
# Top module, sources and plusargs of the testbench, whose controller instance is dut
BENCH = ("vicslope_logic_tb", ["tb/vicslope_logic_tb.sv", "model/vicslope_model.sv"],
         [f"+params={ROOT / 'tests/cases/logic_bent.params'}", "+noise=0"])


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{Path(command[0]).name} failed, see {folder / log}")
    return result.stdout


def logic_power(folder, liberty=LIBERTY, routed=ROUTED, bench=BENCH):
    netlist = routed / "6_final.v"
    parasitics = routed / "6_final.spef"
    for path in [liberty, *CELL_MODELS]:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing")
    for path in [netlist, parasitics]:
        if not path.is_file():
            raise RuntimeError(f"{path} is missing, run 'make flow' first")
    top, sources, plusargs = bench

    # GATE-LEVEL SIMULATION
    # Every level under dut is dumped, because OpenSTA takes activity by cell pin.
    (folder / "dump.sv").write_text(
        "`timescale 1ns/1ps\n"
        "module activity_dump;\n"
        "  initial begin\n"
        "    $dumpfile(\"activity.vcd\");\n"
        f"    $dumpvars(0, {top}.dut);\n"
        "  end\n"
        "endmodule\n")
    run(["iverilog", "-g2012", "-o", "bench", *[str(ROOT / source) for source in sources],
         "dump.sv", str(netlist), *map(str, CELL_MODELS)], folder, "iverilog.log")
    output = run(["vvp", "-n", "bench", *plusargs], folder, "vvp.log")
    if not re.search(r"^failures = 0$", output, re.MULTILINE):
        raise RuntimeError(f"{top} on the routed netlist did not finish with failures = 0")

    # POWER AT TYPICAL
    script = folder / "power.tcl"
    script.write_text(
        f"read_liberty {liberty}\n"
        f"read_verilog {netlist}\n"
        "link_design vicslope_ctrl\n"
        f"read_spef {parasitics}\n"
        "set ::clock_tree_built 1\n"
        f"source {SDC}\n"
        f"read_vcd -scope {top}/dut activity.vcd\n"
        "report_activity_annotation\n"
        "report_power\n")
    report = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder, "sta.log")
    unannotated = UNANNOTATED.search(report)
    if not unannotated or int(unannotated.group(1)) != 0:
        raise RuntimeError(f"pins without activity from the bench, see {folder / 'sta.log'}")
    match = TOTAL.search(report)
    if not match:
        raise RuntimeError(f"no Total line in the power report, see {folder / 'sta.log'}")
    return float(match.group(4)) * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic_power.py", description="Control logic power from OpenSTA.")
    parser.add_argument("--dir", help="work folder (default: a new temporary one)")
    args = parser.parse_args(argv)
    folder = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix="logic_power_"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        milliwatts = logic_power(folder.resolve())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic_power.py: {error}", file=sys.stderr)
        return 1
    print(f"logic_mw = {milliwatts:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
