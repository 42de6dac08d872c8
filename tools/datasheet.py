#!/usr/bin/env python3
import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import bench_post  # noqa: E402
import density  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RANGES = {"1v0": 1.0, "0v5": 0.5}
HEADER = ".. Written by tools/datasheet.py from the sign-off run named below; do not edit by hand.\n\n"


def figures(path, names):
    if not path.is_file():
        raise ValueError(f"no {path}")
    return dict(zip(names, measure.read_figures(path.read_text(), names)))


def runs(spec, bench):
    folders = sorted(path for path in (spec / bench).iterdir() if path.is_dir())
    if not folders:
        raise ValueError(f"no runs of {bench} in {spec}")
    return folders


# PLOTS

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "figure.dpi": 90})
    return plt


def plot_density(spec, out):
    plt = pyplot()
    for label, full_scale in RANGES.items():
        figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=False)
        for corner in CORNERS:
            folder = spec / "density" / corner
            codes, inl, dnl = np.loadtxt(folder / f"linearity_{label}.txt", unpack=True)
            hist = np.loadtxt(folder / f"histogram_{label}.txt", dtype=int)
            hits = np.zeros(2048, dtype=int)
            hits[hist[:, 0]] = hist[:, 1]
            used = np.flatnonzero(hits)
            low, high = density.span(full_scale)
            edges = low + (high - low) * np.cumsum(hits)[used[:-1]] / hits.sum()
            axes[0].step(edges, used[1:], where="post", label=corner, linewidth=0.8)
            axes[1].plot(codes, inl, linewidth=0.6, label=corner)
            axes[2].plot(codes, dnl, linewidth=0.4, label=corner)
        axes[0].set(xlabel="input (V)", ylabel="raw code", title=f"{label[0]}.{label[2]} V range, model")
        axes[1].set(xlabel="raw code", ylabel="INL (LSB)")
        axes[2].set(xlabel="raw code", ylabel="DNL (LSB)")
        for axis in axes:
            axis.grid(alpha=0.3)
            axis.legend(loc="best", fontsize=7)
        figure.tight_layout()
        figure.savefig(out / f"model_{label}.png")
        plt.close(figure)


def plot_noise(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3.2))
    for run in ["tt_temp_125", "ff_hot_temp_125", "ss_cold_temp_-40"]:
        folder = spec / "noise" / run
        gains = figures(folder / "run.log", [f"gain_cm{level}_db" for level in model_fit.NOISE_LEVELS_MV])
        for level in model_fit.NOISE_LEVELS_MV:
            data = np.loadtxt(folder / f"noise_spectrum_{level}")
            gain = 10 ** (gains[f"gain_cm{level}_db"] / 20)
            axis.loglog(data[:, 0], data[:, 1] / gain * 1e9, linewidth=0.8,
                        label=f"{run.replace('_temp_', ', ')} C, {int(level) / 1000:g} V")
    axis.set(xlabel="frequency (Hz)", ylabel="output noise / DC gain (nV/rtHz)",
             title="preamp noise over its DC gain, loaded by the latch (.noise)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png")
    plt.close(figure)


def plot_delay(spec, out):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6, 3))
    levels = [float(level) for level in bench_post.DELAY_LEVELS]
    for folder in runs(spec, "delay"):
        delays = measure.read_figures((folder / "post.log").read_text(),
                                      [f"delay_{bench_post.tag(level)}_ns" for level in bench_post.DELAY_LEVELS])
        axis.plot(levels, delays, marker="o", markersize=3, linewidth=0.8,
                  label=folder.name.replace("_temp_", ", ") + " C")
    axis.set(xlabel="crossing level (V)", ylabel="delay (ns)", title="comparator delay at the 1.0 V range slope")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "delay.png")
    plt.close(figure)


def plot_ramp(spec, out):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(7, 3))
    for folder in runs(spec, "ramp"):
        rows = bench_post.CROSSING.findall((folder / "run.log").read_text())
        for axis, (label, full_scale) in zip(axes, RANGES.items()):
            level, crossing = np.array([[float(row[1]), float(row[2])] for row in rows if row[0] == label]).T
            fit = measure.endpoint_deviation(level, crossing)
            axis.plot(fit["x"], fit["residual"] / fit["slope"] / (full_scale / 1024), marker="o", markersize=2, linewidth=0.8,
                      label=folder.name.replace("_temp_", ", ") + " C")
            axis.set(xlabel="held level (V)", ylabel="INL at the crossing (LSB)",
                     title=f"{label[0]}.{label[2]} V range")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out / "ramp_inl.png")
    plt.close(figure)


def plot_power(spec, out):
    plt = pyplot()
    folder = spec / "power" / "tt"
    values = {**figures(folder / "run.log", ["analog_mw", "cells_mw"]),
              **figures(folder / "post.log", ["logic_mw", "total_mw"])}
    parts = {"analog (vdda)": values["analog_mw"], "boundary cells": values["cells_mw"],
             "logic (routed)": values["logic_mw"]}
    figure, axis = plt.subplots(figsize=(5, 2.2))
    axis.barh(list(parts), list(parts.values()), color=["tab:blue", "tab:gray", "tab:orange"])
    for position, value in enumerate(parts.values()):
        axis.text(value, position, f" {value:.3f} mW", va="center", fontsize=7)
    axis.set(xlabel="power (mW)", title=f"power at tt, 3.3 V, 27 C: {values['total_mw']:.3g} mW in all")
    axis.set_xlim(0, max(parts.values()) * 1.4)
    figure.tight_layout()
    figure.savefig(out / "power.png")
    plt.close(figure)


# CHARACTERISTICS TABLE

def simple_table(rows):
    """An RST simple table of string rows, the first of them the header."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    lines.append(rule)
    return "\n".join(lines) + "\n"


SOURCES = {
    "density": "model",
    "model_agreement": "model and transistors",
    "logic": "RTL",
    "flow": "routed netlist",
}


def source(row):
    for prefix, name in SOURCES.items():
        if row.startswith(prefix):
            return name
    return "transistors, extracted"


def limits():
    """Each row's limit as written in the configuration and the locked limits it includes."""
    found = {}
    for path in [ROOT / "signoff/vicslope.limits.toml", ROOT / "signoff/vicslope.toml"]:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            bounds = [f"at least {row['min']:g}"] if "min" in row else []
            bounds += [f"at most {row['max']:g}"] if "max" in row else []
            found[row["name"]] = ", ".join(bounds) + (" (stretch)" if row.get("stretch") else "")
    return found


def characteristics(folder, run):
    spec = folder / "spec"
    table = {}
    with open(spec / "values.csv") as values:
        for line in csv.DictReader(values):
            table.setdefault(line["row"], []).append(line)
    bounds = limits()
    rows = [("Row", "Min", "Typ (tt)", "Max", "Limit", "Unit", "Source")]
    for name, lines in table.items():
        numbers = [float(line["value"]) for line in lines]
        typical = [float(line["value"]) for line in lines if line["where"].split()[0] == "tt"]
        if len(typical) > 1:
            typical_text = f"{min(typical):.4g} to {max(typical):.4g}"
        else:
            typical_text = f"{typical[0]:.4g}" if typical else ""
        rows.append((name, f"{min(numbers):.4g}", typical_text, f"{max(numbers):.4g}", bounds[name],
                     lines[0]["unit"], source(name)))

    # Offset and gain error before the two-point correction
    for corner in CORNERS:
        values = figures(spec / "density" / corner / "command.log",
                         [f"{kind}_{label}_{unit}" for label in RANGES
                          for kind, unit in [("offset", "lsb"), ("gain_error", "pct")]] + ["model_noise_uv"])
        for label in RANGES:
            rows.append((f"offset, {label[0]}.{label[2]} V range, {corner}", "",
                         f"{values[f'offset_{label}_lsb']:.4g}", "", "", "LSB", "model"))
            rows.append((f"gain error, {label[0]}.{label[2]} V range, {corner}", "",
                         f"{values[f'gain_error_{label}_pct']:.4g}", "", "", "%", "model"))
        rows.append((f"converter noise at the top of the 1.0 V range, {corner}", "",
                     f"{values['model_noise_uv']:.4g}", "", "", "uV rms", "model"))

    return HEADER + f"Figures of {run}.\n\n" + simple_table(rows)


# NOISE TERMS
# Each column of the noise table and the comparator_noise figures that fill it.
NOISE_COLUMNS = [
    ("preamp", "preamp_uv"),
    ("latch", "latch_uv"),
    ("noise row", "noise_row_uv"),
    ("comparator", "total_uv"),
    ("hold kT/C", "hold_ktc_uv"),
    ("bank kT/C, 0.5 V", "bank_ktc_0v5_uv"),
    ("bank kT/C, 1.0 V", "bank_ktc_1v0_uv"),
    ("ramp source, 0.7 V", "ramp_source_0v5_700mv_uv"),
    ("ramp source, 1.2 V", "ramp_source_1v0_1200mv_uv"),
    ("converter, 0.7 V", "converter_noise_0v5_700mv_uv"),
    ("converter, 1.2 V", "converter_noise_1v0_1200mv_uv"),
]


def noise_terms(folder, run):
    """The comparator's and the converter's noise terms at each corner, in uV rms."""
    names = [name for _, name in NOISE_COLUMNS] + ["latch_uv_err"]
    rows = [("corner", *(title for title, _ in NOISE_COLUMNS))]
    for corner in CORNERS:
        values = figures(folder / "spec" / "comparator_noise" / corner / "command.log", names)
        cells = [f"{values[name]:.3g}" for _, name in NOISE_COLUMNS]
        cells[1] += f" +- {values['latch_uv_err']:.2g}"
        rows.append((corner, *cells))
    return HEADER + f"Noise terms in uV rms, from the comparator_noise bench of {run}.\n\n" + simple_table(rows)


# LAYOUT
# The drawn blocks, in the order of the converter's signal path.
BLOCKS = [
    ("sample_hold", "sample-and-hold"),
    ("ramp", "ramp and capacitor bank"),
    ("bias", "bias"),
    ("preamp", "preamplifier"),
    ("latch", "latch"),
    ("downshift", "down-shifter"),
    ("upshift", "up-shifter (one of five)"),
]


def layout_areas(folder, run):
    """Each drawn block's area and extracted wiring capacitance, from the report of its own sign-off run,
    which lies beside the converter's folder."""
    rows = [("block", "area (um2)", "wiring (fF)")]
    for cell, title in BLOCKS:
        report = folder.parent / cell / "report.json"
        if not report.is_file():
            raise ValueError(f"no {report}")
        found = json.loads(report.read_text())["figures"]
        rows.append((title, f"{found[f'{cell}.area_um2']:.0f}", f"{found[f'{cell}.wiring_fF']:.1f}"))
    return HEADER + f"Drawn blocks, from the layout figures of {run}.\n\n" + simple_table(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet.py", description="Datasheet plots and table from a sign-off run.")
    parser.add_argument("folder", help="signoff's output folder of vicslope (build/signoff/vicslope)")
    parser.add_argument("--run", required=True, help="name of the run, for the table's caption")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    folder, out = Path(args.folder), Path(args.out)
    try:
        spec = folder / "spec"
        plot_density(spec, out)
        plot_noise(spec, out)
        plot_delay(spec, out)
        plot_ramp(spec, out)
        plot_power(spec, out)
        (out / "characteristics.rst").write_text(characteristics(folder, args.run))
        (out / "noise_terms.rst").write_text(noise_terms(folder, args.run))
        (out / "layout_areas.rst").write_text(layout_areas(folder, args.run))
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
