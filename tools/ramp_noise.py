#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model_fit  # noqa: E402

DECK = "benches/ramp_noise.sp"
VRST = 0.2
LOW_HZ = 1e3
LEVELS = {"1v0": [0.3, 0.5, 0.85, 1.2], "0v5": [0.25, 0.35, 0.525, 0.7]}
MAX_IMBALANCE_V = 1e-3
MIN_POINTS = 20
RAMP = re.compile(r"^ramp\s+(1v0|0v5)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def tag(level):
    return f"{round(level * 1000)}mv"


# INTEGRATION

def ramp_term_v(frequency, density, farad, seconds, low_hz=LOW_HZ):
    """RMS voltage on the bank from a current noise density (A/sqrt(Hz)) integrated over seconds.

    The ramp's error at the crossing is the noise current's integral over the time from release, so
    its spectrum is weighted by sin^2(pi f T) / (pi f)^2. The density is interpolated in log-log on a
    grid that resolves that weight's ripple, and taken as flat past its last point.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < MIN_POINTS:
        raise ValueError(f"the spectrum needs two columns of at least {MIN_POINTS} points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("the spectrum holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise ValueError("the spectrum's frequencies must rise and its densities be positive")
    if not (farad > 0 and seconds > 0):
        raise ValueError(f"capacitance {farad} F and time {seconds} s must be positive")
    if frequency[0] > low_hz * (1 + 1e-6) or frequency[-1] < 10 / seconds:
        raise ValueError(f"the spectrum must span {low_hz:g} Hz to {10 / seconds:g} Hz")

    top = frequency[-1]
    grid = np.union1d(np.geomspace(low_hz, top, 4000), np.arange(low_hz, top, 1 / (32 * seconds)))
    power = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(density)))
    weight = np.sin(np.pi * grid * seconds) ** 2 / (np.pi * grid) ** 2
    variance = np.trapezoid(power * weight, grid) + power[-1] / (2 * np.pi ** 2 * top)
    return math.sqrt(variance) / farad


def ktc_v(farad, kelvin):
    return math.sqrt(model_fit.BOLTZMANN * kelvin / farad)


# SIMULATION AND READING

def simulate(folder, header, netlist):
    folder = Path(folder)
    model_fit.run_spice(folder, model_fit.compose(DECK, header, netlist), "ramp noise")
    return folder


def read(run):
    """Capacitances, ramp current and current noise spectrum at each level of both ranges."""
    run = Path(run)
    text = (run / "run.log").read_text()
    points = {}
    for label, *values in RAMP.findall(text):
        level, farad, ampere, imbalance, hold_farad = (float(value) for value in values)
        key = (label, round(level, 4))
        if key in points:
            raise ValueError(f"level {level} of the {label} range is printed twice")
        if not all(math.isfinite(value) for value in (farad, ampere, imbalance, hold_farad)):
            raise ValueError(f"the {label} range at {level} V gave values that are not finite")
        if abs(imbalance) > MAX_IMBALANCE_V:
            raise ValueError(f"the preamp is {imbalance * 1e3:.3g} mV off balance at {level} V, {label} range")
        spectrum = np.loadtxt(run / f"ramp_noise_{label}_{round(level * 1000)}", ndmin=2)
        if spectrum.shape[1] != 2:
            raise ValueError(f"the {label} spectrum at {level} V does not have two columns")
        points[key] = {"farad": farad, "ampere": ampere, "hold_farad": hold_farad,
                       "frequency": spectrum[:, 0], "density": spectrum[:, 1]}
    wanted = {(label, round(level, 4)) for label, levels in LEVELS.items() for level in levels}
    if set(points) != wanted:
        raise ValueError(f"the ramp noise run gave levels {sorted(points)}, {sorted(wanted)} wanted")
    return points


def ramp_seconds(point, level, start_v=VRST):
    """Time from release to the crossing, from the measured bank and current."""
    return (level - start_v) * point["farad"] / point["ampere"]


def evaluate(points, kelvin, comparator_uv=None, ramps=None):
    """Rows of the ramp term, the kT/C terms and, given the comparator's noise, the converter's noise.

    ramps maps a range to (slope in V/s, start in V) where a fitted ramp is at hand; otherwise the
    time to the crossing comes from the bank and the current, with the ramp starting at VRST.
    """
    rows = []
    for label, levels in LEVELS.items():
        for level in levels:
            point = points[(label, round(level, 4))]
            if ramps and label in ramps:
                slope, start = ramps[label]
                seconds = (level - start) / slope
            else:
                seconds = ramp_seconds(point, level)
            row = {"range": label, "level": level, "seconds": seconds, "bank_pf": point["farad"] * 1e12,
                   "ramp_uv": ramp_term_v(point["frequency"], point["density"], point["farad"], seconds) * 1e6,
                   "bank_ktc_uv": ktc_v(point["farad"], kelvin) * 1e6,
                   "hold_ktc_uv": ktc_v(point["hold_farad"], kelvin) * 1e6}
            if comparator_uv is not None:
                row["total_uv"] = math.sqrt(comparator_uv ** 2 + row["ramp_uv"] ** 2 + row["bank_ktc_uv"] ** 2 +
                                            row["hold_ktc_uv"] ** 2)
            rows.append(row)
    return rows


def figures(folder, header, netlist, kelvin, comparator_uv=None):
    """Simulate in folder and return the figure lines and the rows, for this bench or another."""
    rows = evaluate(read(simulate(folder, header, netlist)), kelvin, comparator_uv)
    return lines(rows), rows


def lines(rows):
    text = []
    for row in rows:
        name = f"{row['range']}_{tag(row['level'])}"
        text += [f"ramp_time_{name}_us = {row['seconds'] * 1e6:.4g}", f"ramp_source_{name}_uv = {row['ramp_uv']:.4g}"]
        if "total_uv" in row:
            text.append(f"converter_noise_{name}_uv = {row['total_uv']:.4g}")
    for label in LEVELS:
        top = [row for row in rows if row["range"] == label][-1]
        text += [f"bank_{label}_pf = {top['bank_pf']:.4g}", f"bank_ktc_{label}_uv = {top['bank_ktc_uv']:.4g}"]
    text.append(f"hold_ktc_uv = {rows[-1]['hold_ktc_uv']:.4g}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ramp_noise.py", description="Ramp source noise against level.")
    parser.add_argument("--comparator-uv", type=float, help="comparator noise in uV rms, for the converter's noise")
    parser.add_argument("--run", type=Path, help="read a finished run folder instead of simulating")
    parser.add_argument("--temp", type=float, help="temperature in C of that run")
    args = parser.parse_args(argv)
    try:
        if args.run:
            if args.temp is None:
                raise RuntimeError("--run needs --temp")
            text = lines(evaluate(read(args.run), args.temp + 273.15, args.comparator_uv))
        else:
            folder, header, netlist, kelvin = model_fit.signoff_inputs()
            text, _ = figures(folder / "ramp_noise", header, netlist, kelvin, args.comparator_uv)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"ramp_noise.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
