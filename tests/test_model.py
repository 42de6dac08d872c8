import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_run  # noqa: E402

RANGE_1V0, RANGE_0V5 = 0, 1


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def verilator_binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model_verilator"))


@pytest.fixture(scope="module")
def icarus_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model_icarus") / "vicslope_model_run"
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), *map(str, model_run.SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not (result.stdout + result.stderr).strip(), result.stdout + result.stderr
    return image


def icarus_convert(image, params, vin, range_, *extra):
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+params={params}", f"+vin={vin:.9f}",
                             f"+range={range_}", *extra], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    found = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return int(found["code"]), int(found["ovf"])


def icarus_histogram(image, params, range_, vmin, vmax, count, seed, folder):
    path = folder / f"icarus_{seed}.hist"
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+params={params}", f"+range={range_}", f"+seed={seed}",
                             f"+vmin={vmin:.9f}", f"+vmax={vmax:.9f}", f"+count={count}", f"+hist={path}"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"conversions = {count}" in result.stdout, result.stdout
    return model_run.read_histogram(path, count)


def both(verilator_binary, icarus_image, params, vin, range_, seed=1, offset_mv=None):
    extra = [f"+seed={seed}"] + ([f"+offset_mv={offset_mv}"] if offset_mv is not None else [])
    icarus = icarus_convert(icarus_image, CASES / params, vin, range_, *extra)
    verilator = model_run.convert(verilator_binary, CASES / params, vin, range_, seed, offset_mv=offset_mv)
    assert icarus == verilator, f"Icarus {icarus}, Verilator {verilator}"
    return verilator


# BUILD AND LINT
def test_model_lints_clean_in_verilator():
    # Edge processes keep their own state in blocking assignments (BLKSEQ), and the parameter
    # tables are numbered by int, of which an index uses three bits (UNUSEDSIGNAL).
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "-Wno-BLKSEQ", "-Wno-UNUSEDSIGNAL",
                             "--timing", "--top-module", model_run.TOP, *map(str, model_run.SOURCES)],
                            capture_output=True, text=True)
    assert result.returncode == 0 and "%Warning" not in result.stderr, result.stderr


def test_binary_is_reused(verilator_binary):
    stamp = verilator_binary.stat().st_mtime
    assert model_run.build(verilator_binary.parent) == verilator_binary
    assert verilator_binary.stat().st_mtime == stamp


# IDEAL RAMP
# The decision of edge m after release (t = 10 m ns) is taken with count m + 2, so a zero crossing
# at tz gives code floor(tz / 10) + 3. With start 0.195 V and a 2 ns delay, tz = (vin - 0.195) / slope + 2.
IDEAL = [
    (RANGE_1V0, 0.30, 110),  # 0.105 V / 97.7 uV/ns = 1074.72 ns, tz 1076.72
    (RANGE_1V0, 0.45, 264),  # 0.255 / 97.7u = 2610.03, tz 2612.03
    (RANGE_1V0, 1.00, 827),  # 0.805 / 97.7u = 8239.51, tz 8241.51
    (RANGE_0V5, 0.30, 218),  # 0.105 V / 48.8 uV/ns = 2151.64 ns, tz 2153.64
    (RANGE_0V5, 0.45, 525),  # 0.255 / 48.8u = 5225.41, tz 5227.41
    (RANGE_0V5, 0.65, 935),  # 0.455 / 48.8u = 9323.77, tz 9325.77
]


@pytest.mark.parametrize("range_, vin, code", IDEAL)
def test_ideal_ramp_codes(verilator_binary, icarus_image, range_, vin, code):
    assert both(verilator_binary, icarus_image, "ideal.params", vin, range_) == (code, 0)


@pytest.mark.parametrize("params, range_, vin, code", [
    ("held.params", RANGE_1V0, 0.45, 274),  # held 0.01 V, Vh 0.46: 0.265 / 97.7u = 2712.38, tz 2714.38
    ("held.params", RANGE_0V5, 0.45, 546),  # held 0.01 V, Vh 0.46: 0.265 / 48.8u = 5430.33, tz 5432.33
    ("delay.params", RANGE_1V0, 0.45, 269),  # delay 2 + 0.25 * 200 = 52 ns, tz 2662.03
    ("delay.params", RANGE_0V5, 0.45, 530),  # tz 5225.41 + 52 = 5277.41
    ("delay.params", RANGE_1V0, 1.30, 1154),  # past the table, 202 ns: 1.105 / 97.7u = 11310.13, tz 11512.13
    ("shape.params", RANGE_0V5, 0.45, 530),  # shape 50 ns: tz 5225.41 + 50 + 2 = 5277.41
    ("shape.params", RANGE_1V0, 0.45, 264),  # the 1.0 V range keeps its flat shape
])
def test_held_error_delay_and_shape_move_the_code(verilator_binary, icarus_image, params, range_, vin, code):
    assert both(verilator_binary, icarus_image, params, vin, range_) == (code, 0)


@pytest.mark.parametrize("offset_mv, code", [
    (20, 90),  # 20 mV / 97.7 uV/ns = 204.71 ns early, tz 872.01
    (-5, 115),  # 51.18 ns late, tz 1127.90
])
def test_offset_override(verilator_binary, icarus_image, offset_mv, code):
    assert both(verilator_binary, icarus_image, "ideal.params", 0.30, RANGE_1V0, offset_mv=offset_mv) == (code, 0)


# ENDS OF THE WINDOW
@pytest.mark.parametrize("range_, vin, offset_mv, code", [
    (RANGE_1V0, 0.19, None, 3),  # tz -49.18 ns, the first edge decides
    (RANGE_1V0, 0.1951, None, 3),  # tz 3.02 ns
    (RANGE_1V0, 0.196, None, 4),  # tz 12.24 ns, the second edge decides
    (RANGE_0V5, 0.19, None, 3),
    (RANGE_1V0, 0.19, 20, 3),  # tripped during tracking, which the logic ignores
])
def test_input_below_the_ramp_start_reads_the_lowest_code(verilator_binary, icarus_image, range_, vin, offset_mv,
                                                          code):
    assert both(verilator_binary, icarus_image, "ideal.params", vin, range_, offset_mv=offset_mv) == (code, 0)


@pytest.mark.parametrize("range_, vin, result", [
    (RANGE_1V0, 1.4448761, (1282, 0)),  # tz 12795 ns, edge 1280 decides with count 1282
    (RANGE_1V0, 1.4458531, (2047, 1)),  # tz 12805 ns, past edge 1280
    (RANGE_1V0, 1.5, (2047, 1)),
    (RANGE_0V5, 0.85, (2047, 1)),  # tz 13424 ns
])
def test_input_above_the_window_overflows(verilator_binary, icarus_image, range_, vin, result):
    assert both(verilator_binary, icarus_image, "ideal.params", vin, range_) == result


# NOISE
def test_seed_repeats_in_both_simulators(verilator_binary, icarus_image, tmp_path):
    params = CASES / "noisy.params"
    first = model_run.histogram(verilator_binary, params, RANGE_1V0, 0.3, 0.35, 40, seed=5)
    again = model_run.histogram(verilator_binary, params, RANGE_1V0, 0.3, 0.35, 40, seed=5)
    other = model_run.histogram(verilator_binary, params, RANGE_1V0, 0.3, 0.35, 40, seed=6)
    icarus = icarus_histogram(icarus_image, params, RANGE_1V0, 0.3, 0.35, 40, 5, tmp_path)
    assert np.array_equal(first, again)
    assert np.array_equal(first, icarus)
    assert not np.array_equal(first, other)


def first_passage(vin, slope_mv_per_ns, sigma_mv):
    # Edge m decides with probability Phi(slope (10 m - tz) / sigma) if no edge before it did.
    zero_ns = (vin - 0.195) / (slope_mv_per_ns * 1e-3) + 2.0
    codes = np.arange(1, 1281) + 2
    margin = slope_mv_per_ns * (10.0 * (codes - 2) - zero_ns) / sigma_mv
    trip = np.array([0.5 * (1.0 + math.erf(value / math.sqrt(2.0))) for value in margin])
    survive = np.concatenate(([1.0], np.cumprod(1.0 - trip)[:-1]))
    probability = survive * trip
    mean = np.sum(codes * probability)
    return mean, math.sqrt(np.sum((codes - mean) ** 2 * probability))


@pytest.mark.parametrize("range_, slope", [(RANGE_1V0, 0.0977), (RANGE_0V5, 0.0488)])
def test_noise_spreads_codes_as_its_sigma(verilator_binary, range_, slope):
    # 1 mV rms gives a mean of 263.46 and a spread of 0.91 codes at 0.45 V on the 1.0 V range,
    # against 262.67 and 1.55 at 2 mV and 263.68 and 0.56 at 0.5 mV.
    count = 4000
    hits = model_run.histogram(verilator_binary, CASES / "noisy.params", range_, 0.45, 0.45, count, seed=3)
    codes = np.arange(model_run.CODES)
    mean = np.sum(codes * hits) / count
    spread = math.sqrt(np.sum((codes - mean) ** 2 * hits) / count)
    expected_mean, expected_spread = first_passage(0.45, slope, 1.0)
    assert abs(mean - expected_mean) < 5 * expected_spread / math.sqrt(count)
    assert abs(spread / expected_spread - 1.0) < 0.1


def frozen_spread(vin, slope_mv_per_ns, sigma_mv):
    # Noise X drawn once at release gives code floor((tz - X / slope) / 10) + 3.
    zero_ns = (vin - 0.195) / (slope_mv_per_ns * 1e-3) + 2.0
    codes = np.arange(3, 1283)

    def earlier(time_ns):
        return 0.5 * (1.0 - math.erf(slope_mv_per_ns * (zero_ns - time_ns) / (sigma_mv * math.sqrt(2.0))))

    probability = np.array([earlier(10.0 * (code - 2)) - earlier(10.0 * (code - 3)) for code in codes])
    mean = np.sum(codes * probability)
    return mean, math.sqrt(np.sum((codes - mean) ** 2 * probability))


@pytest.mark.parametrize("vin, sigma_mv", [
    (0.70, 1.0),  # ramp term 1.6 mV x 0.5 / 1.0 = 0.8 mV with 0.6 mV of kT/C: mean 519.59, spread 1.063
    (0.45, 0.7211),  # ramp term 0.4 mV: sqrt(0.36 + 0.16) mV, mean 263.70, spread 0.793
])
def test_frozen_noise_grows_with_the_level(verilator_binary, vin, sigma_mv):
    count = 4000
    hits = model_run.histogram(verilator_binary, CASES / "ramp.params", RANGE_1V0, vin, vin, count, seed=7)
    codes = np.arange(model_run.CODES)
    mean = np.sum(codes * hits) / count
    spread = math.sqrt(np.sum((codes - mean) ** 2 * hits) / count)
    expected_mean, expected_spread = frozen_spread(vin, 0.0977, sigma_mv)
    assert abs(mean - expected_mean) < 5 * expected_spread / math.sqrt(count)
    assert abs(spread / expected_spread - 1.0) < 0.1


def test_ramp_noise_table_belongs_to_its_range(verilator_binary, icarus_image):
    # The 0.5 V range of ramp.params has no noise, so every seed gives the ideal code.
    for seed in (1, 2, 3, 4):
        assert both(verilator_binary, icarus_image, "ramp.params", 0.45, RANGE_0V5, seed=seed) == (525, 0)
    noisy = {model_run.convert(verilator_binary, CASES / "ramp.params", 0.45, RANGE_1V0, seed)[0]
             for seed in range(1, 9)}
    assert len(noisy) > 1


def test_noise_off_gives_the_ideal_code(verilator_binary, icarus_image):
    params = CASES / "noisy.params"
    for seed in (1, 2, 3):
        assert model_run.convert(verilator_binary, params, 0.45, RANGE_1V0, seed, noise=False) == (264, 0)
        assert icarus_convert(icarus_image, params, 0.45, RANGE_1V0, f"+seed={seed}", "+noise=0") == (264, 0)
    noisy = {model_run.convert(verilator_binary, params, 0.45, RANGE_1V0, seed)[0] for seed in range(1, 9)}
    assert len(noisy) > 1


# BAD PARAMETER FILES
@pytest.mark.parametrize("params", ["missing.params", "bad_number.params", "bad_suffix.params", "bad_key.params",
                                    "bad_order.params", "bad_repeat.params", "bad_missing.params",
                                    "bad_ramp_noise.params", "bad_old_noise.params", "bad_ktc.params"])
def test_bad_parameter_file_fails(verilator_binary, icarus_image, params):
    assert not (params == "missing.params" and (CASES / params).exists())
    with pytest.raises(RuntimeError):
        model_run.convert(verilator_binary, CASES / params, 0.45, RANGE_1V0)
    with pytest.raises(RuntimeError):
        icarus_convert(icarus_image, CASES / params, 0.45, RANGE_1V0)


def test_garbled_histogram_file_fails(tmp_path):
    path = tmp_path / "hist.txt"
    path.write_text("264 3\n265 x\n")
    with pytest.raises(RuntimeError):
        model_run.read_histogram(path, 3)
    path.write_text("264 3\n265 1\n")
    with pytest.raises(RuntimeError):
        model_run.read_histogram(path, 3)
    assert model_run.read_histogram(path, 4)[264] == 3


# CODE DENSITY
@pytest.mark.parametrize("range_, vmin, vmax, count", [
    (RANGE_1V0, 0.25, 0.75, 8188),  # 0.5 V / 0.977 mV = 511.8 codes, 16 hits each
    (RANGE_0V5, 0.25, 0.50, 8196),  # 0.25 V / 0.488 mV = 512.3 codes
])
def test_ideal_ramp_fills_codes_evenly(verilator_binary, range_, vmin, vmax, count):
    hits = model_run.histogram(verilator_binary, CASES / "ideal.params", range_, vmin, vmax, count)
    used = np.flatnonzero(hits)
    inner = hits[used[0] + 1:used[-1]]
    assert used[-1] - used[0] + 1 == len(used), "missing code"
    assert inner.min() >= 15 and inner.max() - inner.min() <= 1, inner


# COMMAND LINE
def test_command_line_convert(verilator_binary):
    result = subprocess.run([sys.executable, str(ROOT / "tools/model_run.py"), "convert", "--params",
                             str(CASES / "ideal.params"), "--vin", "0.45", "--range", "1", "--build",
                             str(verilator_binary.parent)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "code = 525"
