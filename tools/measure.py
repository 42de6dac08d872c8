#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

CODES_PER_RANGE = 1024
OVERFLOW_CODE = 2047
FIGURE = re.compile(r"^[ \t]*(\w+)[ \t]*=[ \t]*(\S+)", re.MULTILINE)


# INPUT CHECKS

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite: {value!r}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name} must be positive, got {number:g}")
    return number


def _array(name, values, size=None, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional series")
    if size is not None and array.size != size:
        raise ValueError(f"{name} needs {size} values, got {array.size}")
    if array.size < minimum:
        raise ValueError(f"{name} needs at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _waveform(t, v):
    t = _array("t", t, minimum=2)
    v = _array("v", v, minimum=2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must rise strictly")
    return t, v


# MEASUREMENTS

def two_point(codes, inputs, full_scale, vstart=0.2):
    """Middle-code error after two-point correction, with offset and gain before it."""
    codes = _array("codes", codes, size=3)
    inputs = _array("inputs", inputs, size=3)
    full_scale = _positive("full_scale", full_scale)
    vstart = _number("vstart", vstart)
    if np.any(codes < 0) or np.any(codes >= OVERFLOW_CODE):
        raise ValueError(f"codes must lie from 0 to {OVERFLOW_CODE - 1}, since {OVERFLOW_CODE} means no decision")

    order = np.argsort(inputs)
    codes, inputs = codes[order], inputs[order]
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("the three inputs must differ")

    slope = (codes[2] - codes[0]) / (inputs[2] - inputs[0])
    if slope <= 0:
        raise ValueError("the outer codes do not rise with the input")
    lsb = full_scale / CODES_PER_RANGE
    middle_estimate = inputs[0] + (codes[1] - codes[0]) / slope

    return {
        "mid_error_lsb": float(abs(middle_estimate - inputs[1]) / lsb),
        "offset_lsb": float(codes[0] + slope * (vstart - inputs[0])),
        "gain_error_pct": float(100.0 * (slope * lsb - 1.0)),
    }


def crossing_time(t, v, level, edge="rise", after=None):
    """Interpolated time of the first crossing of level at or after the time after."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    start = t[0] if after is None else _number("after", after)
    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    index = np.nonzero(hits)[0]
    times = t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    times = times[times >= start]
    if times.size == 0:
        raise ValueError(f"v has no {edge} crossing of {level:g} at or after t = {start:g}")
    return float(times[0])


def endpoint_inl(t, v, v_lo, v_hi, lsb):
    """Largest deviation of a rising ramp from the line through its v_lo and v_hi crossings."""
    t, v = _waveform(t, v)
    v_lo = _number("v_lo", v_lo)
    v_hi = _number("v_hi", v_hi)
    lsb = _positive("lsb", lsb)
    if v_hi <= v_lo:
        raise ValueError("v_hi must lie above v_lo")

    t_lo = crossing_time(t, v, v_lo, "rise")
    t_hi = crossing_time(t, v, v_hi, "rise", after=t_lo)
    inside = (t > t_lo) & (t < t_hi)
    if np.count_nonzero(inside) < 3:
        raise ValueError("fewer than three samples lie between the endpoints")

    slope = (v_hi - v_lo) / (t_hi - t_lo)
    deviation = v[inside] - (v_lo + slope * (t[inside] - t_lo))
    return {"inl_lsb": float(np.max(np.abs(deviation)) / lsb), "slope": float(slope)}


def endpoint_deviation(x, y):
    """Largest deviation of y from the line through its first and last points, that line's slope, and
    each point's deviation in the order of x."""
    x = _array("x", x, minimum=3)
    y = _array("y", y, size=x.size)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise ValueError("the x values must differ")
    slope = (y[-1] - y[0]) / (x[-1] - x[0])
    deviation = y - (y[0] + slope * (x - x[0]))
    return {"deviation": float(np.max(np.abs(deviation))), "slope": float(slope), "x": x, "residual": deviation}


def late_decision(t_clock, clock, t_out, out, zero_crossing, threshold, margin=1e-9):
    """True when the output rises after a later clock edge than the first one at or after
    zero_crossing + margin."""
    expected = crossing_time(t_clock, clock, threshold, "rise", after=zero_crossing + margin)
    decision = crossing_time(t_out, out, threshold, "rise", after=zero_crossing - 20e-9)
    edges = []
    after = None
    while True:
        try:
            edge = crossing_time(t_clock, clock, threshold, "rise", after=after)
        except ValueError:
            break
        if edge > decision:
            break
        edges.append(edge)
        after = edge + 1e-12
    if not edges:
        raise ValueError("the output rises before any clock edge")
    return bool(edges[-1] > expected + 1e-12)


def delay_variation(delays):
    """Largest minus smallest delay."""
    delays = _array("delays", delays, minimum=2)
    return float(np.max(delays) - np.min(delays))


# SIMULATOR OUTPUT

def read_figures(text, names):
    """Values of the named 'name = number' lines of a simulator log, in the order asked."""
    wanted = set(names)
    found = {}
    for name, value in FIGURE.findall(text):
        if name not in wanted:
            continue
        number = _number(name, value)
        if name in found and found[name] != number:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"the log has no figure {', '.join(missing)}")
    return [found[name] for name in names]


def _resolve(tokens, log):
    names = []
    for token in tokens:
        try:
            float(token)
        except ValueError:
            names.append(token)
    if names and log is None:
        raise ValueError(f"{names[0]} is not a number, and no --log names it")
    figures = dict(zip(names, read_figures(log.read_text(), names))) if names else {}
    return [figures[token] if token in figures else float(token) for token in tokens]


def _read_wave(path, time_column, value_column):
    table = np.loadtxt(path, ndmin=2)
    if table.size == 0:
        raise ValueError(f"{path} holds no samples")
    if max(time_column, value_column) >= table.shape[1]:
        raise ValueError(f"{path} has {table.shape[1]} columns")
    return table[:, time_column], table[:, value_column]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.py", description="Figures of the converter's benches.")
    commands = parser.add_subparsers(dest="command", required=True)

    two = commands.add_parser("two-point", help="middle-code error, offset and gain of three conversions")
    two.add_argument("--codes", nargs=3, required=True, metavar="CODE",
                     help="codes at 3, 10 and 20%% of full scale, or their names in --log")
    two.add_argument("--inputs", nargs=3, required=True, metavar="VOLTS", help="the held inputs of those codes, or their names in --log")
    two.add_argument("--full-scale", required=True, type=float, metavar="VOLTS")
    two.add_argument("--vstart", default=0.2, type=float, metavar="VOLTS")
    two.add_argument("--log", type=Path, help="simulator log with 'name = number' lines")

    inl = commands.add_parser("endpoint-inl", help="ramp nonlinearity from a wrdata file")
    inl.add_argument("wave", type=Path, help="time and ramp voltage in columns, as wrdata writes them")
    inl.add_argument("--v-lo", required=True, type=float, metavar="VOLTS")
    inl.add_argument("--v-hi", required=True, type=float, metavar="VOLTS")
    inl.add_argument("--lsb", required=True, type=float, metavar="VOLTS")
    inl.add_argument("--time-column", default=0, type=int)
    inl.add_argument("--value-column", default=1, type=int)
    inl.add_argument("--label", default="", help="range label put into the figure names, such as 1v0")

    spread = commands.add_parser("delay-variation", help="spread of comparator delays")
    spread.add_argument("--delays", nargs="+", required=True, metavar="SECONDS",
                        help="delays in seconds, or their names in --log")
    spread.add_argument("--log", type=Path, help="simulator log with 'name = number' lines")

    args = parser.parse_args(argv)
    try:
        if args.command == "two-point":
            result = two_point(_resolve(args.codes, args.log), _resolve(args.inputs, args.log), args.full_scale, args.vstart)
            lines = [f"{name} = {value:.6g}" for name, value in result.items()]
        elif args.command == "endpoint-inl":
            t, v = _read_wave(args.wave, args.time_column, args.value_column)
            result = endpoint_inl(t, v, args.v_lo, args.v_hi, args.lsb)
            suffix = f"_{args.label}" if args.label else ""
            lines = [f"inl{suffix}_lsb = {result['inl_lsb']:.6g}",
                     f"slope{suffix}_mv_per_us = {result['slope'] * 1e-3:.6g}"]
        else:
            lines = [f"variation_ns = {delay_variation(_resolve(args.delays, args.log)) * 1e9:.6g}"]
    except (OSError, ValueError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
