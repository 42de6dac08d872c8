#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
from logic_power import run  # noqa: E402

RTL = ROOT / "rtl/vicslope_ctrl.sv"
MODEL = ROOT / "model/vicslope_model.sv"
LOGIC_BENCH = ROOT / "tb/vicslope_logic_tb.sv"
RESET_BENCH = ROOT / "tb/vicslope_reset_tb.sv"
CASES = ROOT / "tests/cases"

LOGIC_CONVERSIONS = 46
RESET_CONVERSIONS = 4

# LOGIC BENCH RUNS
# Parameter file and plusargs of each run. Only the last has noise, and its codes are checked within
# one count.
RUNS = {
    "ideal": ("logic_ideal.params", ["+noise=0"]),
    "bent": ("logic_bent.params", ["+noise=0"]),
    "offset_up": ("logic_bent.params", ["+noise=0", "+offset_mv=4"]),
    "offset_down": ("logic_bent.params", ["+noise=0", "+offset_mv=-4"]),
    "noise": ("logic_bent.params", ["+seed=11"]),
}

FIGURE_NAMES = ("failures", "conversions", "reset_unknowns")
FIGURE_START = re.compile(r"\s*(%s)\b" % "|".join(FIGURE_NAMES))
FIGURE = re.compile(r"(\w+) = (\d+)")


def figures(text, names):
    """Figures printed once each as 'name = N'; a line that starts like one and is not one is an error."""
    found = {}
    for line in text.splitlines():
        if not FIGURE_START.match(line):
            continue
        match = FIGURE.fullmatch(line.strip())
        if not match:
            raise ValueError(f"garbled figure line: {line.strip()!r}")
        name = match[1]
        if name in found:
            raise ValueError(f"{name} printed twice")
        found[name] = int(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no {' or '.join(missing)} printed")
    return {name: found[name] for name in names}


def read_run(text, names, conversions_wanted):
    found = figures(text, list(names) + ["conversions"])
    if found["conversions"] < conversions_wanted:
        raise ValueError(f"{found['conversions']} conversions, {conversions_wanted} wanted")
    return found


def logic(folder):
    # BUILD
    run(["iverilog", "-g2012", "-Wall", "-o", "logic", str(RTL), str(MODEL), str(LOGIC_BENCH)],
        folder, "logic_build.log")
    run(["iverilog", "-g2012", "-Wall", "-o", "reset", str(RTL), str(RESET_BENCH)], folder, "reset_build.log")

    # LOGIC BENCH
    failures = 0
    summary = []
    for name, (parameters, plusargs) in RUNS.items():
        path = CASES / parameters
        if not path.is_file():
            raise RuntimeError(f"no parameter file {path}")
        output = run(["vvp", "-n", "logic", f"+params={path}", *plusargs], folder, f"logic_{name}.log")
        try:
            found = read_run(output, ["failures"], LOGIC_CONVERSIONS)
        except ValueError as error:
            raise ValueError(f"run {name}: {error}, see {folder / f'logic_{name}.log'}") from None
        failures += found["failures"]
        summary.append(f"{name:12s} {parameters:18s} {' '.join(plusargs):24s} "
                       f"conversions {found['conversions']:3d}  failures {found['failures']}")

    # RESET TEST
    output = run(["vvp", "-n", "reset"], folder, "reset.log")
    try:
        reset_unknowns = read_run(output, ["reset_unknowns"], RESET_CONVERSIONS)["reset_unknowns"]
    except ValueError as error:
        raise ValueError(f"reset test: {error}, see {folder / 'reset.log'}") from None
    summary.append(f"reset test   reset_unknowns {reset_unknowns}")

    (folder / "logic_summary.txt").write_text("\n".join(summary) + "\n")
    return failures, reset_unknowns


def main(argv=None):
    parser = argparse.ArgumentParser(prog="logic.py",
                                     description="Logic bench around the model and reset test in Icarus.")
    parser.add_argument("--dir", help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder_name = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder_name:
        print("logic.py: give --dir or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = Path(folder_name).resolve()
    try:
        folder.mkdir(parents=True, exist_ok=True)
        failures, reset_unknowns = logic(folder)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"logic.py: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"reset_unknowns = {reset_unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
