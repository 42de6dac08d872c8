#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import linearity  # noqa: E402
import model_fit  # noqa: E402
import model_run  # noqa: E402

RANGES = {"1v0": (0, 1.0), "0v5": (1, 0.5)}
VRST = 0.2
# Inputs run a few LSB past each end of the range, so that the end codes and the stray hits
# that noise throws beyond them lie outside it.
OVERRUN_LSB = 4
MARGIN = 1.05


def span(full_scale):
    overrun = OVERRUN_LSB * full_scale / 1024
    return VRST - overrun, VRST + full_scale + overrun


def conversions(params, label, low, high):
    """Enough conversions for 256 hits in every code of the span at the corner's slope."""
    block = params["ranges"][label]
    codes = (high - low) / (block["slope_mv_per_ns"] * 1e-3 * model_fit.PERIOD_NS)
    return int(math.ceil(linearity.HITS_PER_CODE * codes * MARGIN))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="density.py", description="Model code density of both ranges.")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = model_fit.signoff_inputs()
        params = model_fit.fit_and_write(folder, header, netlist, kelvin, args.jobs)
        binary = model_run.build(ROOT / "build" / "model")
        seed = int(os.environ.get("SIGNOFF_SEED") or 1)

        lines = model_fit.figures(params)
        for label, (range_pin, full_scale) in RANGES.items():
            low, high = span(full_scale)
            count = conversions(params, label, low, high)
            hits = model_run.histogram(binary, folder / "model.params", range_pin, low, high, count, seed=seed)
            np.savetxt(folder / f"histogram_{label}.txt", np.column_stack([np.arange(hits.size), hits])[hits > 0],
                       fmt="%d")
            result = linearity.linearity(hits, VRST, VRST + full_scale, span=(low, high))
            np.savetxt(folder / f"linearity_{label}.txt",
                       np.column_stack([np.arange(result["first"], result["last"] + 1),
                                        result["inl"], result["dnl"]]),
                       fmt=["%d", "%.5f", "%.5f"], header="code inl_lsb dnl_lsb")
            ideal_lsb = full_scale / 1024
            lines += [
                f"inl_{label}_lsb = {result['inl_max']:.4g}",
                f"dnl_{label}_lsb = {result['dnl_max']:.4g}",
                f"missing_codes_{label} = {result['missing']}",
                f"offset_{label}_lsb = {(VRST - result['offset']) / result['lsb'] + result['first']:.4g}",
                f"gain_error_{label}_pct = {100 * (ideal_lsb / result['lsb'] - 1):.4g}",
                f"hits_{label} = {result['mean_hits']:.4g}",
            ]
    except (OSError, RuntimeError, ValueError) as error:
        print(f"density.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
