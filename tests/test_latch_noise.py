import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import latch_noise  # noqa: E402

KELVIN = 300.15
SIGMA = 100e-6
OFFSET = -40e-6
LEVELS = OFFSET + SIGMA * np.linspace(-1.8, 1.8, 7)
DECISIONS = 200


def counts(sigma=SIGMA, offset=OFFSET, levels=LEVELS, seed=3):
    rng = np.random.default_rng(seed)
    probability = latch_noise.normal_cdf((levels - offset) / sigma)
    return rng.binomial(DECISIONS, probability)


# PROBIT FIT

def test_probit_recovers_sigma_and_offset():
    fit = latch_noise.probit(LEVELS, counts(), [DECISIONS] * LEVELS.size)
    assert abs(fit["sigma"] - SIGMA) < 2 * fit["sigma_err"]
    assert abs(fit["mu"] - OFFSET) < 2 * fit["mu_err"]
    assert 0.03 < fit["sigma_err"] / SIGMA < 0.15


def test_probit_exact_counts_give_exact_answer():
    probability = latch_noise.normal_cdf((LEVELS - OFFSET) / SIGMA)
    totals = np.full(LEVELS.size, 10 ** 6)
    fit = latch_noise.probit(LEVELS, np.round(totals * probability), totals)
    assert fit["sigma"] == pytest.approx(SIGMA, rel=1e-3)
    assert fit["mu"] == pytest.approx(OFFSET, abs=1e-3 * SIGMA)


def test_probit_catches_a_factor_of_two():
    fit = latch_noise.probit(LEVELS, counts(sigma=2 * SIGMA), [DECISIONS] * LEVELS.size)
    assert abs(fit["sigma"] - SIGMA) > 4 * fit["sigma_err"]
    assert fit["sigma"] == pytest.approx(2 * SIGMA, rel=0.25)


def test_probit_catches_an_offset_of_one_sigma_either_way():
    for shift in (SIGMA, -SIGMA):
        fit = latch_noise.probit(LEVELS, counts(offset=OFFSET + shift), [DECISIONS] * LEVELS.size)
        assert abs(fit["mu"] - OFFSET) > 4 * fit["mu_err"]
        assert fit["mu"] - OFFSET == pytest.approx(shift, abs=0.3 * SIGMA)


def test_probit_rejects_a_swapped_sign():
    ones = counts()
    with pytest.raises(ValueError, match="fall"):
        latch_noise.probit(LEVELS, DECISIONS - ones, [DECISIONS] * LEVELS.size)


def test_probit_rejects_too_few_or_garbled_points():
    totals = [DECISIONS] * LEVELS.size
    ones = counts()
    with pytest.raises(ValueError, match="levels"):
        latch_noise.probit(LEVELS[:3], ones[:3], totals[:3])
    with pytest.raises(ValueError):
        latch_noise.probit(LEVELS, ones[:-1], totals)
    garbled = ones.astype(float)
    garbled[2] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        latch_noise.probit(LEVELS, garbled, totals)
    with pytest.raises(ValueError, match="counts"):
        latch_noise.probit(LEVELS, ones + DECISIONS, totals)
    with pytest.raises(ValueError, match="counts"):
        latch_noise.probit(LEVELS, -ones - 1, totals)
    with pytest.raises(ValueError, match="one way"):
        latch_noise.probit(LEVELS, totals, totals)
    with pytest.raises(ValueError, match="repeats"):
        latch_noise.probit(np.full(LEVELS.size, OFFSET), ones, totals)


def test_probit_rejects_separated_points():
    ones = np.where(LEVELS > OFFSET, DECISIONS, 0)
    with pytest.raises(ValueError, match="separate|converge"):
        latch_noise.probit(LEVELS, ones, [DECISIONS] * LEVELS.size)


# NOISE SIZING

def test_conductance_by_kind():
    gm, gds = np.array([1e-4, 2e-4]), np.array([3e-6, 5e-4])
    assert latch_noise.conductance("saturated", gm, gds) == pytest.approx(latch_noise.GAMMA * gm)
    assert latch_noise.conductance("switch", gm, gds) == pytest.approx(gds)
    with pytest.raises(ValueError):
        latch_noise.conductance("triode", gm, gds)


def test_current_samples_have_the_thermal_density():
    conductance = 2e-4
    spacing = np.full(200001, 4e-12)
    values = latch_noise.current_samples(np.random.default_rng(1), np.full(spacing.size, conductance),
                                         spacing, KELVIN)
    expected = math.sqrt(4 * latch_noise.BOLTZMANN * KELVIN * conductance / (2 * 4e-12))
    assert values.std() == pytest.approx(expected, rel=0.01)
    assert values[0] == values[-1] == 0
    doubled = latch_noise.current_samples(np.random.default_rng(1), np.full(spacing.size, 2 * conductance),
                                          spacing, KELVIN)
    assert doubled.std() / values.std() == pytest.approx(math.sqrt(2), rel=0.01)


def test_current_samples_follow_the_spacing():
    spacing = np.concatenate([np.full(100000, 4e-12), np.full(100000, 25e-12)])
    values = latch_noise.current_samples(np.random.default_rng(2), np.full(spacing.size, 1e-4), spacing, KELVIN)
    assert values[:100000].std() / values[100000:].std() == pytest.approx(math.sqrt(25 / 4), rel=0.02)


def test_current_samples_reject_garbled_envelopes():
    rng = np.random.default_rng(0)
    spacing = np.full(4, 4e-12)
    with pytest.raises(ValueError):
        latch_noise.current_samples(rng, [1e-4, -1e-4, 1e-4, 1e-4], spacing, KELVIN)
    with pytest.raises(ValueError):
        latch_noise.current_samples(rng, [1e-4, np.nan, 1e-4, 1e-4], spacing, KELVIN)
    with pytest.raises(ValueError):
        latch_noise.current_samples(rng, [1e-4] * 3, spacing, KELVIN)
    with pytest.raises(ValueError):
        latch_noise.current_samples(rng, [1e-4] * 4, [4e-12, 0, 4e-12, 4e-12], KELVIN)


def test_window_grid_is_fine_then_coarse():
    times, spacing = latch_noise.window_grid(0.4e-9, 0.8e-9, 2.2e-9)
    steps = np.diff(times)
    assert times[0] == pytest.approx(0.4e-9 + latch_noise.LATE_S)
    assert times[-1] >= 2.2e-9
    assert steps[:100] == pytest.approx(np.full(100, latch_noise.FINE_STEP_S))
    assert steps[-10:] == pytest.approx(np.full(10, latch_noise.COARSE_STEP_S))
    assert spacing.sum() == pytest.approx(times[-1] - times[0], rel=0.02)
    with pytest.raises(ValueError):
        latch_noise.window_grid(0.8e-9, 0.4e-9, 2.2e-9)


def test_sampled_variance_removes_each_cycle_mean():
    rng = np.random.default_rng(4)
    drift = np.linspace(-5e-3, 5e-3, 50)
    samples = drift + 300e-6 * rng.standard_normal((400, 50))
    assert math.sqrt(latch_noise.sampled_variance(samples)) == pytest.approx(300e-6, rel=0.02)
    with pytest.raises(ValueError):
        latch_noise.sampled_variance(samples[:1])
    samples[3, 3] = np.inf
    with pytest.raises(ValueError):
        latch_noise.sampled_variance(samples)


# PREAMP RESPONSE

def test_gain_and_pole_of_one_pole():
    frequency = np.logspace(3, 10, 281)
    magnitude = 4.3 / np.sqrt(1 + (frequency / 42e6) ** 2)
    gain, pole = latch_noise.gain_and_pole(frequency, magnitude)
    assert gain == pytest.approx(4.3, rel=1e-4)
    assert pole == pytest.approx(42e6, rel=0.01)
    with pytest.raises(RuntimeError):
        latch_noise.gain_and_pole(frequency, magnitude / 10)
    with pytest.raises(RuntimeError):
        latch_noise.gain_and_pole(frequency, np.full(frequency.size, 4.3))


# LATCH DEVICES

def test_latch_devices_in_the_schematic():
    devices = latch_noise.latch_devices((ROOT / "spice" / "latch.spice").read_text())
    assert devices == {group: [group] for group in latch_noise.GROUPS}


def test_latch_devices_in_an_extraction():
    devices = latch_noise.latch_devices((CASES / "latch_extracted.spice").read_text())
    assert sorted(devices["xinp"]) == ["x10", "x18", "x30", "x6"]
    assert sorted(devices["xn2b"]) == ["x38", "x8"]
    assert devices["xrfp"] == ["x17"]
    assert devices["xrfn"] == ["x5"]


def test_latch_devices_missing_a_switch():
    text = (CASES / "latch_extracted.spice").read_text().replace("X5 vss clkb fn", "X5 vss clk fn")
    with pytest.raises(ValueError, match="xrfn"):
        latch_noise.latch_devices(text)
    with pytest.raises(ValueError, match="no latch"):
        latch_noise.latch_devices("* empty\n")


# DECISIONS

def test_decisions_read_comp_before_each_edge(tmp_path):
    pattern = [1, 0, 0, 1]
    time = np.linspace(0, latch_noise.EDGE_S + latch_noise.PERIOD_S * len(pattern), 4001)
    cycle = np.clip(((time - latch_noise.EDGE_S) // latch_noise.PERIOD_S).astype(int), 0, len(pattern) - 1)
    level = 1.2 * np.array(pattern)[cycle] * (time > latch_noise.EDGE_S + 3e-9)
    np.savetxt(tmp_path / "comp.txt", np.column_stack([time, level]))
    made = latch_noise.decisions(tmp_path / "comp.txt", len(pattern), 1.2)
    assert made.tolist() == pattern
    level[cycle == 2] = 0.6
    np.savetxt(tmp_path / "comp.txt", np.column_stack([time, level]))
    with pytest.raises(RuntimeError, match="undecided"):
        latch_noise.decisions(tmp_path / "comp.txt", len(pattern), 1.2)
    np.savetxt(tmp_path / "comp.txt", np.column_stack([time, level])[:2000])
    with pytest.raises(RuntimeError, match="stopped"):
        latch_noise.decisions(tmp_path / "comp.txt", len(pattern), 1.2)
