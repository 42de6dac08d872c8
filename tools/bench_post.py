#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import logic_power  # noqa: E402
import measure  # noqa: E402

DELAY_LEVELS = ["0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]
POINT = re.compile(r"^coupling_point\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


def run_folder(args):
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        raise ValueError(f"no run folder: {folder}")
    return folder


def table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3 or data.shape[1] != columns:
        raise ValueError(f"{path} has {data.shape} samples and columns, {columns} columns wanted")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    return data


def tag(level):
    return level.replace(".", "v")


# RAMP
CROSSING = re.compile(r"^crossing\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
RANGES = {"1v0": 1.0, "0v5": 0.5}
MIN_LEVELS = 15
# The pair is fully steered at the start sample for inputs this far above VRST, so their ramp starts
# differ only by what landed on the ramp before release.
STEERED_LEVEL = 0.45


def ramp(folder):
    rows = CROSSING.findall((folder / "run.log").read_text())
    lines = []
    for label, full_scale in RANGES.items():
        points = [[float(value) for value in row[1:]] for row in rows if row[0] == label]
        if len(points) < MIN_LEVELS:
            raise ValueError(f"run.log holds {len(points)} crossings on the {label} range, {MIN_LEVELS} wanted")
        level, crossing, start = (np.array(column) for column in zip(*points))
        order = np.argsort(level)
        level, crossing, start = level[order], crossing[order], start[order]
        if np.any(np.diff(crossing) <= 0):
            raise ValueError(f"the {label} crossing times do not rise with the held level")

        # Endpoint INL of the crossing times, in LSB of the range
        lsb = full_scale / 1024
        fit = measure.endpoint_deviation(level, crossing)
        lines.append(f"inl_{label}_lsb = {fit['deviation'] / fit['slope'] / lsb:.4g}")
        lines.append(f"slope_{label}_mv_per_us = {1e-3 / fit['slope']:.5g}")

        steered = start[level >= STEERED_LEVEL]
        if steered.size < 2:
            raise ValueError(f"fewer than two {label} levels lie at or above {STEERED_LEVEL} V")
        lines.append(f"start_shift_{label}_lsb = {(np.max(steered) - np.min(steered)) / lsb:.4g}")
    return lines


# RANGE CHANGE
RAMP_RELEASE = 300e-9
CHANGED_RELEASE = 11.03e-6
CHANGE_LEVELS = [0.3, 0.5, 0.7, 0.9, 1.1]


def range_change(folder):
    data = table(folder / "ramp_wave.txt", 4)
    fresh = {level: measure.crossing_time(data[:, 0], data[:, 1], level, "rise", after=RAMP_RELEASE) - RAMP_RELEASE
             for level in CHANGE_LEVELS}
    low, high = CHANGE_LEVELS[0], CHANGE_LEVELS[-1]
    slope = (high - low) / (fresh[high] - fresh[low])

    # 1.0 V ramp after a 0.5 V range conversion, against a fresh one, in LSB of the 1.0 V range
    worst = 0.0
    for level in CHANGE_LEVELS:
        changed = measure.crossing_time(data[:, 2], data[:, 3], level, "rise", after=CHANGED_RELEASE) - CHANGED_RELEASE
        worst = max(worst, abs(changed - fresh[level]) * slope * 1024)
    return [f"range_change_lsb = {worst:.4g}"]


# DELAY
def delay(folder):
    lines = []
    delays = []
    late = 0
    for level in DELAY_LEVELS:
        data = table(folder / f"delay_{level}", 8)
        t = data[:, 0]
        crossing = measure.crossing_time(t, data[:, 1] - data[:, 3], 0.0, "rise", after=50e-9)
        zero = measure.crossing_time(t, data[:, 5] - data[:, 7], 0.0, "rise", after=crossing - 20e-9)
        delays.append(zero - crossing)
        lines.append(f"delay_{tag(level)}_ns = {(zero - crossing) * 1e9:.4g}")

        clocked = table(folder / f"clocked_{level}", 4)
        threshold = 0.5 * np.max(clocked[:, 1])
        late += measure.late_decision(clocked[:, 0], clocked[:, 1], clocked[:, 2], clocked[:, 3],
                                      zero, threshold)
    lines.append(f"variation_ns = {measure.delay_variation(delays) * 1e9:.4g}")
    lines.append(f"late_decisions = {late}")
    return lines


# HELD-NODE COUPLING
def coupling(folder):
    points = POINT.findall((folder / "run.log").read_text())
    if len(points) < 3:
        raise ValueError(f"run.log holds {len(points)} coupling points, at least 3 wanted")
    vin, held, crossed, ramp_start = (np.array([float(value) for value in column]) for column in zip(*points))
    lsb = 0.5 / 1024
    shift = measure.endpoint_deviation(crossed - ramp_start, crossed - held)
    error = measure.endpoint_deviation(vin, crossed - vin)
    return [
        f"k_pct = {100 * shift['slope']:.4g}",
        f"shift_max_lsb = {np.max(np.abs(crossed - held)) / lsb:.4g}",
        f"held_error_lsb = {np.max(np.abs(crossed - vin)) / lsb:.4g}",
        f"held_curvature_lsb = {error['deviation'] / lsb:.4g}",
    ]


# CONVERSION
def convert(folder, full_scale, inputs):
    names = ["code_3pct", "code_10pct", "code_20pct"]
    codes = measure.read_figures((folder / "run.log").read_text(), names)
    result = measure.two_point(codes, inputs, full_scale)
    return [f"{name} = {value:.4g}" for name, value in result.items()]


# POWER
def power(folder):
    analog, cells = measure.read_figures((folder / "run.log").read_text(), ["analog_mw", "cells_mw"])
    if analog <= 0 or cells < 0:
        raise ValueError(f"supply power of {analog:g} and {cells:g} mW cannot be right")
    work = (folder / "logic_power").resolve()
    work.mkdir(exist_ok=True)
    try:
        logic = logic_power.logic_power(work)
    except RuntimeError as error:
        raise ValueError(f"logic power failed: {error}") from error
    return [f"logic_mw = {logic:.4g}", f"total_mw = {analog + cells + logic:.4g}"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench_post.py", description="Figures from a bench's run folder.")
    parser.add_argument("bench", choices=["ramp", "range_change", "delay", "coupling", "convert_1v0", "convert_0v5", "power"])
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        folder = run_folder(args)
        if args.bench == "ramp":
            lines = ramp(folder)
        elif args.bench == "range_change":
            lines = range_change(folder)
        elif args.bench == "delay":
            lines = delay(folder)
        elif args.bench == "coupling":
            lines = coupling(folder)
        elif args.bench == "power":
            lines = power(folder)
        elif args.bench == "convert_1v0":
            lines = convert(folder, 1.0, [0.23, 0.30, 0.40])
        else:
            lines = convert(folder, 0.5, [0.215, 0.25, 0.30])
    except (OSError, ValueError) as error:
        print(f"bench_post.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
