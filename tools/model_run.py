#!/usr/bin/env python3
import argparse
import fcntl
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/vicslope_ctrl.sv", ROOT / "model/vicslope_model.sv", ROOT / "tb/vicslope_model_run.sv"]
TOP = "vicslope_model_run"
CODES = 2048
FIGURE = re.compile(r"(\w+) = (-?\d+)")

# C++ at -O2 rather than Verilator's default -Os, under which a long histogram takes half as long again.
VERILATOR_FLAGS = ["--binary", "--timing", "--build-jobs", "1", "-MAKEFLAGS", "OPT_FAST=-O2 OPT_GLOBAL=-O2",
                   "--top-module", TOP, "-o", TOP]


def build(folder):
    folder = Path(folder).resolve()
    binary = folder / TOP
    newest = max(path.stat().st_mtime for path in SOURCES + [Path(__file__).resolve()])
    verilator = shutil.which("verilator")
    if not verilator:
        raise RuntimeError("verilator is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)

    # Benches that run side by side share one build folder, so the build is taken under a lock.
    with open(folder / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if binary.is_file() and binary.stat().st_mtime > newest:
            return binary
        result = subprocess.run([verilator, *VERILATOR_FLAGS, "-Mdir", str(folder), *map(str, SOURCES)],
                                capture_output=True, text=True)
        (folder / "build.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not binary.is_file():
            raise RuntimeError(f"Verilator build failed, see {folder / 'build.log'}")

        # Verilator leaves the binary alone when a touched source is unchanged, so it is stamped here.
        binary.touch()
        return binary


def model_arguments(params, range, seed, noise, offset_mv=None):
    if range not in (0, 1):
        raise RuntimeError(f"range must be 0 or 1, not {range!r}")
    arguments = [f"+params={Path(params).resolve()}", f"+range={range}", f"+seed={int(seed)}"]
    if not noise:
        arguments.append("+noise=0")
    if offset_mv is not None:
        arguments.append(f"+offset_mv={offset_mv:.6f}")
    return arguments


def run(binary, arguments):
    result = subprocess.run([str(binary), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"model run failed ({result.returncode}): {(result.stdout + result.stderr).strip()}")

    found = {}
    for line in result.stdout.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            if match[1] in found:
                raise RuntimeError(f"{match[1]} printed twice by the model run")
            found[match[1]] = int(match[2])
    return found


def convert(binary, params, vin, range, seed=1, noise=True, offset_mv=None):
    found = run(binary, model_arguments(params, range, seed, noise, offset_mv) + [f"+vin={vin:.9f}"])
    if "code" not in found or found.get("ovf") not in (0, 1):
        raise RuntimeError(f"model run printed no code and ovf: {found}")
    return found["code"], found["ovf"]


def read_histogram(path, count):
    hits = np.zeros(CODES, dtype=np.int64)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) != 2 or not all(word.isdigit() for word in words):
            raise RuntimeError(f"garbled histogram line {line!r} in {path}")
        code, number = int(words[0]), int(words[1])
        if code >= CODES or number == 0 or hits[code]:
            raise RuntimeError(f"bad histogram line {line!r} in {path}")
        hits[code] = number
    if hits.sum() != count:
        raise RuntimeError(f"histogram in {path} holds {hits.sum()} conversions, not {count}")
    return hits


def histogram(binary, params, range, vmin, vmax, count, seed=1):
    if count <= 0:
        raise RuntimeError("count must be positive")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "hist.txt"
        found = run(binary, model_arguments(params, range, seed, True) +
                    [f"+vmin={vmin:.9f}", f"+vmax={vmax:.9f}", f"+count={int(count)}", f"+hist={path}"])
        if found.get("conversions") != count:
            raise RuntimeError(f"model run reports {found.get('conversions')} conversions, not {count}")
        if not path.is_file():
            raise RuntimeError("model run wrote no histogram")
        return read_histogram(path, count)


def main():
    parser = argparse.ArgumentParser(description="Conversions of the control logic and the real-number model")
    parser.add_argument("--build", default=str(ROOT / "build/model"), help="folder of the Verilator build")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("build", help="build the Verilator binary")

    for name in ("convert", "histogram"):
        command = commands.add_parser(name)
        command.add_argument("--params", required=True)
        command.add_argument("--range", type=int, choices=(0, 1), required=True, help="0 for 1.0 V, 1 for 0.5 V")
        command.add_argument("--seed", type=int, default=1)
        if name == "convert":
            command.add_argument("--vin", type=float, required=True)
            command.add_argument("--no-noise", action="store_true")
        else:
            command.add_argument("--vmin", type=float, required=True)
            command.add_argument("--vmax", type=float, required=True)
            command.add_argument("--count", type=int, required=True)
            command.add_argument("--out", required=True, help="file of 'code hits' lines")
    # Accept --build after the command as well.
    for command in commands.choices.values():
        command.add_argument("--build", default=argparse.SUPPRESS)
    arguments = parser.parse_args()

    try:
        binary = build(arguments.build)
        if arguments.command == "build":
            print(binary)
        elif arguments.command == "convert":
            code, ovf = convert(binary, arguments.params, arguments.vin, arguments.range, arguments.seed,
                                not arguments.no_noise)
            print(f"code = {code}")
            print(f"ovf = {ovf}")
        else:
            hits = histogram(binary, arguments.params, arguments.range, arguments.vmin, arguments.vmax,
                             arguments.count, arguments.seed)
            lines = [f"{code} {number}" for code, number in enumerate(hits) if number]
            Path(arguments.out).write_text("\n".join(lines) + "\n")
            print(f"conversions = {hits.sum()}")
    except RuntimeError as error:
        sys.exit(f"model_run: {error}")


if __name__ == "__main__":
    main()
