#!/usr/bin/env python3
import argparse
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import latch_noise  # noqa: E402
import measure  # noqa: E402
import model_fit  # noqa: E402
import ramp_noise  # noqa: E402

NOISE_ROW = "benches/noise.sp"


def noise_row(folder, header, netlist):
    """The noise row's own deck at this corner: its total, its preamp term and its weakest level."""
    log = model_fit.run_spice(folder / "noise_row", model_fit.compose(NOISE_ROW, header, netlist), "noise row")
    total, preamp = measure.read_figures(log, ["total_uv", "preamp_uv"])
    return total, preamp, model_fit.lowest_gain_level(log)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="comparator_noise.py",
                                     description="Comparator noise with the latch's own term from an S-curve.")
    parser.parse_args(argv)
    try:
        folder, header, netlist, kelvin = model_fit.signoff_inputs()

        # The check and the noise row share two workers; the S-curve's four wait for the row's gains
        # and the check.
        with ThreadPoolExecutor(max_workers=2) as pool:
            check = pool.submit(latch_noise.ktc_check, folder, header, netlist, kelvin)
            row_uv, preamp_uv, level = noise_row(folder, header, netlist)
            latch = latch_noise.latch_term(folder, header, netlist, kelvin, level, workers=4, pending=check)
            ktc = check.result()

        # The converter's noise against level adds the ramp source's term and both kT/C terms, each
        # frozen for a conversion, to the comparator's noise without its kT/C.
        comparator_uv = math.hypot(preamp_uv, latch["latch_uv"])
        converter, _ = ramp_noise.figures(folder / "ramp_noise", header, netlist, kelvin, comparator_uv)
        cpu_s = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    except (OSError, RuntimeError, ValueError) as error:
        print(f"comparator_noise.py: {error}", file=sys.stderr)
        return 1

    start, switched, stop = latch["window_ns"]
    lines = [
        f"ktc_check_expected_uv = {ktc['expected_uv']:.4g}",
        f"ktc_check_measured_uv = {ktc['measured_uv']:.4g}",
        f"ktc_check_error_pct = {ktc['error_pct']:.3g}",
        f"level_mv = {round(level * 1000)}",
        f"preamp_gain = {latch['gain']:.4g}",
        f"preamp_pole_mhz = {latch['pole_hz'] / 1e6:.4g}",
        f"trip_uv = {latch['trip_v'] * 1e6:.4g}",
        f"window_start_ns = {start:.3g}",
        f"window_fine_ns = {switched:.3g}",
        f"window_stop_ns = {stop:.3g}",
    ]
    for index, (difference, ones) in enumerate(zip(latch["differences"], latch["ones"])):
        lines += [f"point{index}_uv = {difference * 1e6:.4g}", f"point{index}_ones = {ones}"]
    lines += [
        f"decisions = {latch_noise.DECISIONS * latch_noise.LEVELS}",
        f"offset_uv = {latch['fit']['mu'] * 1e6:.4g}",
        f"latch_uv = {latch['latch_uv']:.4g}",
        f"latch_uv_err = {latch['latch_uv_err']:.3g}",
        f"latch_input_uv = {latch['latch_input_uv']:.4g}",
        f"latch_input_uv_err = {latch['latch_input_uv_err']:.3g}",
        f"noise_row_uv = {row_uv:.4g}",
        f"preamp_uv = {preamp_uv:.4g}",
        f"total_uv = {math.hypot(row_uv, latch['latch_uv']):.4g}",
        f"total_uv_err = {latch['latch_uv'] * latch['latch_uv_err'] / math.hypot(row_uv, latch['latch_uv']):.3g}",
        f"cpu_minutes = {cpu_s / 60:.3g}",
    ]
    lines += converter
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
