#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import bench_post  # noqa: E402
import measure  # noqa: E402
import latch_noise  # noqa: E402
import ramp_noise  # noqa: E402

PERIOD_NS = 10.0
RELEASE_NS = 350.0
EARLIEST_CLOCKS = 2
BOLTZMANN = 1.380649e-23
LEVELS_ABOVE = ["spice/comparator.spice", "spice/vicslope.spice"]
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# BLOCK SIMULATIONS
# The crossing bench is the ramp rows' own deck, the delay and noise benches those of their rows.
BLOCKS = {
    "crossing": "benches/ramp.sp",
    "held": "benches/model/held.sp",
    "delay": "benches/delay.sp",
    "noise": "benches/noise.sp",
    "ramp_noise": "benches/ramp_noise.sp",
}

HELD = re.compile(r"^held\s+(1v0|0v5)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
NOISE_LEVELS_MV = ["200", "700", "1200"]
# The model's latch term takes half the decisions of the comparator_noise row's S-curve, about 14% of
# statistical error against 10%, to keep the density bench and its planted fault short.
LATCH_DECISIONS = 20


def spice_init(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set xtrtol=7"]
    for name in OSDI:
        if not (osdi / name).is_file():
            raise RuntimeError(f"no compiled model {osdi / name}")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inline(path):
    """A project file with its own includes written in, and leaf cells left to the corner's netlist."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1]).resolve()
            if not target.is_file():
                target = (ROOT / words[1]).resolve()
            name = target.relative_to(ROOT).as_posix()
            if name.startswith("spice/") and name not in LEVELS_ABOVE:
                continue
            lines += inline(target)
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def compose(deck, header, netlist, params=()):
    """The deck with the corner's header and cells, and everything it includes written in."""
    lines = inline(ROOT / deck)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *params, *lines[1:]]) + "\n"


def run_spice(run, text, label):
    """One ngspice run, one thread, in a folder of its own; fails on any error it reports."""
    run.mkdir(parents=True, exist_ok=True)
    spice_init(run)
    (run / "run.sp").write_text(text)
    environment = dict(os.environ, HOME=str(run))
    with open(run / "run.log", "w") as log:
        # Line-buffered, so that a note on stderr (gmin stepping) never lands inside a printed figure.
        process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    (run / "cpu_s").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
    log_text = (run / "run.log").read_text()
    if process.returncode != 0 or re.search(r"^\s*Error", log_text, re.MULTILINE | re.IGNORECASE):
        raise RuntimeError(f"the {label} simulation failed, see {run / 'run.log'}")
    return log_text


def cpu_seconds(run):
    """CPU time of the ngspice runs in run and the folders below it."""
    return sum(float(path.read_text()) for path in Path(run).rglob("cpu_s"))


def simulate(name, folder, header, netlist):
    run_spice(folder / name, compose(BLOCKS[name], header, netlist), name)
    return folder / name


def simulate_all(folder, header, netlist, workers=1):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {name: pool.submit(simulate, name, folder, header, netlist) for name in BLOCKS}
        return {name: future.result() for name, future in runs.items()}


# READING THE BLOCK SIMULATIONS

def _points(pattern, text, label, minimum):
    points = [[float(value) for value in row[1:]] for row in pattern.findall(text) if row[0] == label]
    if len(points) < minimum:
        raise ValueError(f"{len(points)} points on the {label} range, {minimum} wanted")
    points = np.array(sorted(points))
    if not np.all(np.isfinite(points)) or np.any(np.diff(points[:, 0]) <= 0):
        raise ValueError(f"the {label} points are not finite or repeat a level")
    return points


def delays(run):
    figures = dict(line.split(" = ") for line in bench_post.delay(run))
    table = []
    for level in bench_post.DELAY_LEVELS:
        key = f"delay_{bench_post.tag(level)}_ns"
        if key not in figures:
            raise ValueError(f"the delay bench gave no {key}")
        table.append((float(level), float(figures[key])))
    return np.array(table)


def preamp_noise(run):
    """The noise row's preamp term, the worst of its levels, without the kT/C terms."""
    return measure.read_figures((run / "run.log").read_text(), ["preamp_uv"])[0]


def lowest_gain_level(log):
    """The noise row's level in V at which the preamp's gain is lowest, where the latch weighs most."""
    names = [f"gain_cm{level}_db" for level in NOISE_LEVELS_MV]
    gains = dict(zip(NOISE_LEVELS_MV, measure.read_figures(log, names)))
    return int(min(gains, key=gains.get)) / 1000


def noise_tables(params, points, kelvin):
    """kT/C of the hold and bank and the ramp source's term against level, for each range.

    The ramp source's term is zero at the ramp's start, where no time has passed, and is taken at the
    ramp noise bench's levels with the time to the crossing from the fitted ramp.
    """
    ramps = {label: (block["slope_mv_per_ns"] * 1e6, block["start_v"]) for label, block in params["ranges"].items()}
    rows = ramp_noise.evaluate(points, kelvin, params["comparator_uv"], ramps)
    for label, block in params["ranges"].items():
        own = [row for row in rows if row["range"] == label]
        block["ktc_uv"] = math.hypot(own[-1]["hold_ktc_uv"], own[-1]["bank_ktc_uv"])
        block["ramp_noise"] = np.array([(block["start_v"], 0.0)] + [(row["level"], row["ramp_uv"]) for row in own])
        block["noise_top_uv"] = own[-1]["total_uv"]
    params["noise_uv"] = max(row["total_uv"] for row in rows)


def fit_range(crossing, held, delay):
    """Slope, start and residual shape of the ramp as the comparator sees it, from the crossing times.

    The crossing bench times the preamp's zero crossing, which already holds the held-input error
    and the comparator delay. These are taken back out, so that the model can add them again.
    """
    # A crossing within two clocks of release is the comparator tripping as the ramp connects, not
    # the ramp passing the held level, so it tells nothing of the ramp's shape.
    level, tc, _ = crossing[crossing[:, 1] * 1e9 - RELEASE_NS >= EARLIEST_CLOCKS * PERIOD_NS].T
    if level.size < 5:
        raise ValueError(f"only {level.size} crossing levels come later than {EARLIEST_CLOCKS} clocks after release")
    vh = level + np.interp(level, held[:, 0], held[:, 1])
    ramp_ns = (tc * 1e9 - RELEASE_NS) - np.interp(vh, delay[:, 0], delay[:, 1])
    slope = (vh[-1] - vh[0]) / (ramp_ns[-1] - ramp_ns[0])
    start = vh[0] - slope * ramp_ns[0]
    shape = ramp_ns - (vh - start) / slope
    return {"slope_mv_per_ns": slope * 1e3, "start_v": start, "shape": np.column_stack([vh, shape])}


def fit(folder, header, netlist, kelvin, workers=1, latch=True):
    """Model parameters at one corner.

    The comparator's noise is the noise row's preamp term with the latch's own term from an S-curve of
    the whole comparator at the same corner. The kT/C terms are drawn once a conversion in the model,
    so they stay out of it. Without latch the S-curve is not run, the comparator term is the preamp's
    alone and figures() prints no noise figures, for benches that run the model noiseless.
    """
    folder = Path(folder)
    runs = simulate_all(folder, header, netlist, workers)
    crossing_log = (runs["crossing"] / "run.log").read_text()
    held_log = (runs["held"] / "run.log").read_text()
    delay = delays(runs["delay"])

    preamp_uv = preamp_noise(runs["noise"])
    latch_uv = None
    if latch:
        level = lowest_gain_level((runs["noise"] / "run.log").read_text())
        latch_uv = latch_noise.latch_term(folder, header, netlist, kelvin, level, workers,
                                          decisions=LATCH_DECISIONS)["latch_uv"]
    comparator_uv = preamp_uv if latch_uv is None else math.hypot(preamp_uv, latch_uv)
    params = {"comparator_uv": comparator_uv, "preamp_uv": preamp_uv, "latch_uv": latch_uv, "delay": delay,
              "ranges": {}}
    for label in ("1v0", "0v5"):
        crossing = _points(bench_post.CROSSING, crossing_log, label, bench_post.MIN_LEVELS)
        held = _points(HELD, held_log, label, 6)
        held[:, 1] -= held[:, 0]
        params["ranges"][label] = dict(fit_range(crossing, held, delay), held=held)
    noise_tables(params, ramp_noise.read(runs["ramp_noise"]), kelvin)
    return params


def fit_and_write(folder, header, netlist, kelvin, workers=1, latch=True):
    """Fit in folder/blocks and write folder/model.params."""
    params = fit(folder / "blocks", header, netlist, kelvin, workers, latch)
    write(params, folder / "model.params")
    return params


def write(params, path):
    lines = ["# written by tools/model_fit.py from block simulations of one corner",
             f"period_ns {PERIOD_NS:g}",
             f"comparator_uv {params['comparator_uv']:.6g}",
             "offset_mv 0"]
    lines += [f"delay {level:.6g} {value:.6g}" for level, value in params["delay"]]
    for label, block in params["ranges"].items():
        lines += [f"range {label}",
                  f"slope_mv_per_ns {block['slope_mv_per_ns']:.8g}",
                  f"start_v {block['start_v']:.8g}"]
        lines += [f"shape {level:.8g} {value:.6g}" for level, value in block["shape"]]
        lines += [f"held {level:.8g} {value:.6g}" for level, value in block["held"]]
        lines.append(f"ktc_uv {block['ktc_uv']:.6g}")
        lines += [f"ramp_noise {level:.8g} {value:.6g}" for level, value in block["ramp_noise"]]
    Path(path).write_text("\n".join(lines) + "\n")


def figures(params):
    lines = []
    for label, block in params["ranges"].items():
        lines.append(f"slope_{label}_mv_per_us = {block['slope_mv_per_ns'] * 1e3:.5g}")
        lines.append(f"start_{label}_mv = {block['start_v'] * 1e3:.5g}")
        lines.append(f"ramp_source_{label}_top_uv = {block['ramp_noise'][-1][1]:.4g}")
    if params["latch_uv"] is None:
        return lines
    lines += [f"model_preamp_noise_uv = {params['preamp_uv']:.4g}", f"model_latch_noise_uv = {params['latch_uv']:.4g}",
              f"model_comparator_noise_uv = {params['comparator_uv']:.4g}", f"model_noise_uv = {params['noise_uv']:.4g}"]
    lines += [f"model_noise_{label}_top_uv = {block['noise_top_uv']:.4g}" for label, block in params["ranges"].items()]
    return lines


def signoff_inputs():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not set: {' '.join(missing)}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_TEMP"]) + 273.15)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model_fit.py", description="Model parameters from block simulations.")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = signoff_inputs()
        params = fit_and_write(folder, header, netlist, kelvin, args.jobs)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"model_fit.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(figures(params)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
