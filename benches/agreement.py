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

RANGE_PINS = {"1v0": 0, "0v5": 1}

# TRANSISTOR CONVERSIONS
# Three whole-circuit runs side by side, so the two near the top of their ranges do not wait behind the
# others. Each gives its range and its inputs in order; a run converts them back to back. The 1.15 V
# input takes about 1140 of the 1282 counts at ss_cold.
RUNS = {
    "top": ("0v5", [0.69]),
    "full": ("1v0", [1.15]),
    "low": ("0v5", [0.205, 0.45, 0.25]),
}
CODE = re.compile(r"^(code_\d+mv) = (\d+)\s*$", re.MULTILINE)


def name(vin):
    return f"code_{round(vin * 1000)}mv"


def conversion_deck(range_label, inputs, header, netlist):
    padded = inputs + [inputs[-1]] * (3 - len(inputs))
    count = 1 if len(inputs) == 1 else 3
    params = [f".param nconv={count} rng={RANGE_PINS[range_label]} vin1={padded[0]} vin2={padded[1]} vin3={padded[2]}",
              ".param t1=42n tstop=16u",
              ".control", f"set codes = ( {' '.join(name(vin) for vin in inputs)} )", ".endc"]
    return model_fit.compose("benches/model/agreement.sp", header, netlist, params)


def transistor_codes(folder, label, range_label, inputs, header, netlist):
    log = model_fit.run_spice(folder / label, conversion_deck(range_label, inputs, header, netlist),
                              f"{label} conversion")
    codes = dict((key, int(value)) for key, value in CODE.findall(log))
    wanted = [name(vin) for vin in inputs]
    if sorted(codes) != sorted(wanted) or len(CODE.findall(log)) != len(wanted):
        raise RuntimeError(f"the {label} conversion printed {sorted(codes)}, {wanted} wanted")
    if re.search(r"is an overflow", log):
        raise RuntimeError(f"a {label} conversion overflowed")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="agreement.py", description="Model against transistor codes, both ranges.")
    parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = model_fit.signoff_inputs()
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            runs = {label: pool.submit(transistor_codes, folder, label, range_label, inputs, header, netlist)
                    for label, (range_label, inputs) in RUNS.items()}
            # The block simulations follow the shortest conversion run, three at a time, while the two
            # long conversions go on.
            transistor = runs["low"].result()
            params = model_fit.fit_and_write(folder, header, netlist, kelvin, workers=3, latch=False)
            for label in RUNS:
                transistor.update(runs[label].result())

        binary = model_run.build(ROOT / "build" / "model")
        lines, worst = [], 0
        for range_label, inputs in RUNS.values():
            for vin in inputs:
                # ngspice transients are noiseless, so the model runs without its noise here.
                model, overflow = model_run.convert(binary, folder / "model.params", vin, RANGE_PINS[range_label],
                                                    noise=False)
                if overflow:
                    raise RuntimeError(f"the model overflowed at {vin} V")
                key = name(vin)
                lines += [f"transistor_{key} = {transistor[key]}", f"model_{key} = {model}"]
                worst = max(worst, abs(model - transistor[key]))

        # CPU time of each worker
        seconds = {label: model_fit.cpu_seconds(folder / label) for label in RUNS}
        seconds["low"] += model_fit.cpu_seconds(folder / "blocks")
        lines += [f"cpu_{label}_s = {value:.0f}" for label, value in seconds.items()]
    except (OSError, RuntimeError, ValueError) as error:
        print(f"agreement.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines + model_fit.figures(params)))
    print(f"code_diff_lsb = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
