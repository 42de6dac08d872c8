#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402
import model_run  # noqa: E402

RANGE = 1
LSB_V = 0.5 / 1024
BASE_V = 0.45
STEPS = 32
STEP_V = LSB_V / 4
PER_RUN = 3
CODE = re.compile(r"^(step\d+) = (\d+)\s*$", re.MULTILINE)


def inputs():
    return [BASE_V + index * STEP_V for index in range(STEPS)]


def groups(values):
    """Consecutive steps, PER_RUN to a whole-circuit run, each step with its index."""
    indexed = list(enumerate(values))
    return [indexed[start:start + PER_RUN] for start in range(0, len(indexed), PER_RUN)]


def conversion_deck(group, header, netlist):
    levels = [vin for _, vin in group]
    padded = levels + [levels[-1]] * (3 - len(levels))
    count = 1 if len(levels) == 1 else 3
    names = " ".join(f"step{index}" for index, _ in group)
    params = [f".param nconv={count} rng={RANGE} vin1={padded[0]:.7f} vin2={padded[1]:.7f} vin3={padded[2]:.7f}",
              ".param t1=42n tstop=20u",
              ".control", f"set codes = ( {names} )", ".endc"]
    return model_fit.compose("benches/model/agreement.sp", header, netlist, params)


def transistor_codes(folder, group, header, netlist):
    label = f"run{group[0][0]:02d}"
    log = model_fit.run_spice(folder / label, conversion_deck(group, header, netlist), f"{label} conversion")
    found = CODE.findall(log)
    wanted = [f"step{index}" for index, _ in group]
    if sorted(key for key, _ in found) != sorted(wanted):
        raise RuntimeError(f"the {label} conversion printed {[key for key, _ in found]}, {wanted} wanted")
    if re.search(r"is an overflow", log):
        raise RuntimeError(f"a {label} conversion overflowed")
    return {int(key[4:]): int(value) for key, value in found}


def compare(transistor, model):
    """Largest code difference, and its spread once the mean difference is taken out."""
    if sorted(transistor) != sorted(model) or not transistor:
        raise ValueError("the transistor and model codes name different steps")
    differences = [model[index] - transistor[index] for index in sorted(transistor)]
    return max(abs(value) for value in differences), max(differences) - min(differences)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="staircase.py",
                                     description="Transistor and model codes over a quarter-LSB staircase.")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = model_fit.signoff_inputs()
        values = inputs()
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(transistor_codes, folder, group, header, netlist) for group in groups(values)]
            params = model_fit.fit_and_write(folder, header, netlist, kelvin, latch=False)
            transistor = {}
            for run in runs:
                transistor.update(run.result())

        binary = model_run.build(ROOT / "build" / "model")
        model, lines = {}, []
        for index, vin in enumerate(values):
            # ngspice transients are noiseless, so the model runs without its noise here.
            code, overflow = model_run.convert(binary, folder / "model.params", vin, RANGE, noise=False)
            if overflow:
                raise RuntimeError(f"the model overflowed at {vin} V")
            model[index] = code
            lines.append(f"step{index:02d} vin {vin:.7f} transistor {transistor[index]} model {code}")
        worst, spread = compare(transistor, model)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"staircase.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(f"code_diff_lsb = {worst}")
    print(f"code_diff_spread_lsb = {spread}")
    print(f"transistor_span_codes = {transistor[STEPS - 1] - transistor[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
