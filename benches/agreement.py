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

# TRANSISTOR CONVERSIONS
# Two whole-circuit runs side by side, so the top of the range does not wait behind the others.
# Each names its inputs in order; a run converts them back to back.
RUNS = {
    "top": [0.69],
    "low": [0.205, 0.45, 0.25],
}
CODE = re.compile(r"^(code_\d+mv) = (\d+)\s*$", re.MULTILINE)


def name(vin):
    return f"code_{round(vin * 1000)}mv"


def conversion_deck(inputs, header, netlist):
    padded = inputs + [inputs[-1]] * (3 - len(inputs))
    count = 1 if len(inputs) == 1 else 3
    params = [f".param nconv={count} rng={RANGE} vin1={padded[0]} vin2={padded[1]} vin3={padded[2]}",
              ".param t1=42n tstop=16u",
              ".control", f"set codes = ( {' '.join(name(vin) for vin in inputs)} )", ".endc"]
    return model_fit.compose("benches/model/agreement.sp", header, netlist, params)


def transistor_codes(folder, label, inputs, header, netlist):
    log = model_fit.run_spice(folder / label, conversion_deck(inputs, header, netlist), f"{label} conversion")
    codes = dict((key, int(value)) for key, value in CODE.findall(log))
    wanted = [name(vin) for vin in inputs]
    if sorted(codes) != sorted(wanted) or len(CODE.findall(log)) != len(wanted):
        raise RuntimeError(f"the {label} conversion printed {sorted(codes)}, {wanted} wanted")
    if re.search(r"is an overflow", log):
        raise RuntimeError(f"a {label} conversion overflowed")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agreement.py", description="Model against transistor codes, 0.5 V range.")
    parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = model_fit.signoff_inputs()
        with ThreadPoolExecutor(max_workers=2) as pool:
            runs = {label: pool.submit(transistor_codes, folder, label, inputs, header, netlist)
                    for label, inputs in RUNS.items()}
            # The block simulations follow the shorter conversion run on its worker.
            transistor = runs["low"].result()
            params = model_fit.fit_and_write(folder, header, netlist, kelvin)
            transistor.update(runs["top"].result())

        binary = model_run.build(ROOT / "build" / "model")
        lines, worst = [], 0
        for vin in sorted(vin for inputs in RUNS.values() for vin in inputs):
            # ngspice transients are noiseless, so the model runs without its noise here.
            model, overflow = model_run.convert(binary, folder / "model.params", vin, RANGE, noise=False)
            if overflow:
                raise RuntimeError(f"the model overflowed at {vin} V")
            key = name(vin)
            lines += [f"transistor_{key} = {transistor[key]}", f"model_{key} = {model}"]
            worst = max(worst, abs(model - transistor[key]))
    except (OSError, RuntimeError, ValueError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + model_fit.figures(params)))
    print(f"code_diff_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
