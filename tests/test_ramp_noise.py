import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import ramp_noise  # noqa: E402

FREQUENCY = np.geomspace(1e3, 1e8, 201)
WHITE = 0.5e-12  # A/sqrt(Hz)
FLICKER = 37e-12  # A/sqrt(Hz) at 1 Hz
KELVIN = 300.0


def white_uv(density, farad, seconds, low_hz=1e3):
    # S T / (2 C^2), less the part below low_hz, where the weight is T^2
    return math.sqrt(density ** 2 * (seconds / 2 - seconds ** 2 * low_hz)) / farad * 1e6


# INTEGRATION
@pytest.mark.parametrize("farad, seconds", [(10.24e-12, 10e-6), (20.5e-12, 10e-6), (20.5e-12, 3e-6)])
def test_white_source_gives_s_t_over_2_c_squared(farad, seconds):
    # 0.5 pA/sqrt(Hz), 10 us into 20.5 pF: 54.0 uV
    density = np.full(FREQUENCY.size, WHITE)
    value = ramp_noise.ramp_term_v(FREQUENCY, density, farad, seconds) * 1e6
    assert value == pytest.approx(white_uv(WHITE, farad, seconds), rel=3e-3)
    if (farad, seconds) == (20.5e-12, 10e-6):
        assert value == pytest.approx(54.0, abs=0.2)


def test_flicker_source_against_the_closed_form():
    # K/f from 1 kHz: K T^2 / C^2 (ln(1 / u0) + 3/2 - gamma - ln 2 + u0^2 / 6), u0 = pi f0 T.
    # 37 pA/sqrt(Hz) at 1 Hz, 10 us, 20.5 pF: 3.690 in the bracket, 34.7 uV
    farad, seconds = 20.5e-12, 10e-6
    u0 = math.pi * 1e3 * seconds
    bracket = math.log(1 / u0) + 1.5 - np.euler_gamma - math.log(2) + u0 ** 2 / 6
    expected = FLICKER * seconds * math.sqrt(bracket) / farad * 1e6
    density = FLICKER / np.sqrt(FREQUENCY)
    value = ramp_noise.ramp_term_v(FREQUENCY, density, farad, seconds) * 1e6
    assert value == pytest.approx(expected, rel=3e-3)
    assert expected == pytest.approx(34.7, abs=0.1)


def test_lower_limit_counts():
    density = FLICKER / np.sqrt(FREQUENCY)
    from_1k = ramp_noise.ramp_term_v(FREQUENCY, density, 20.5e-12, 10e-6)
    from_10k = ramp_noise.ramp_term_v(FREQUENCY, density, 20.5e-12, 10e-6, low_hz=1e4)
    assert from_10k < 0.8 * from_1k


@pytest.mark.parametrize("change", ["nan", "falling", "negative", "short", "starts_late", "ends_early", "shape"])
def test_bad_spectrum_fails(change):
    frequency, density, seconds = FREQUENCY.copy(), np.full(FREQUENCY.size, WHITE), 10e-6
    if change == "nan":
        density[50] = np.nan
    elif change == "falling":
        frequency = frequency[::-1]
    elif change == "negative":
        density[10] = -WHITE
    elif change == "short":
        frequency, density = frequency[:5], density[:5]
    elif change == "starts_late":
        frequency = frequency * 2
    elif change == "ends_early":
        frequency, density = frequency[:60], density[:60]
    else:
        density = density[:-1]
    with pytest.raises(ValueError):
        ramp_noise.ramp_term_v(frequency, density, 20e-12, seconds)


def test_bad_capacitance_or_time_fails():
    density = np.full(FREQUENCY.size, WHITE)
    with pytest.raises(ValueError):
        ramp_noise.ramp_term_v(FREQUENCY, density, 0.0, 10e-6)
    with pytest.raises(ValueError):
        ramp_noise.ramp_term_v(FREQUENCY, density, 20e-12, -1e-6)


# RUN FOLDER
BANKS = {"1v0": 10e-12, "0v5": 20e-12}
HOLD = 8e-12


def write_run(folder, banks=BANKS, imbalance=0.0, skip=None):
    lines = []
    for label, levels in ramp_noise.LEVELS.items():
        for level in levels:
            if (label, level) == skip:
                continue
            lines.append(f"ramp {label} {level} {banks[label]:.6e} 1.000000e-06 {imbalance:.6e} {HOLD:.6e}")
            np.savetxt(folder / f"ramp_noise_{label}_{round(level * 1000)}",
                       np.column_stack([FREQUENCY, np.full(FREQUENCY.size, WHITE)]))
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_each_range_uses_its_own_bank(tmp_path):
    # 1 uA: 10 us to 1.2 V on 10 pF and to 0.7 V on 20 pF, so the 1.0 V range's term is twice the other
    rows = ramp_noise.evaluate(ramp_noise.read(write_run(tmp_path)), KELVIN)
    top = {row["range"]: row for row in rows if row["level"] in (1.2, 0.7)}
    assert top["1v0"]["seconds"] == pytest.approx(10e-6)
    assert top["0v5"]["seconds"] == pytest.approx(10e-6)
    assert top["1v0"]["ramp_uv"] == pytest.approx(white_uv(WHITE, 10e-12, 10e-6), rel=3e-3)
    assert top["0v5"]["ramp_uv"] == pytest.approx(white_uv(WHITE, 20e-12, 10e-6), rel=3e-3)
    assert top["1v0"]["bank_ktc_uv"] == pytest.approx(20.35, abs=0.01)  # sqrt(kT / 10 pF) at 300 K
    assert top["0v5"]["bank_ktc_uv"] == pytest.approx(14.39, abs=0.01)


def test_term_grows_with_the_level(tmp_path):
    rows = ramp_noise.evaluate(ramp_noise.read(write_run(tmp_path)), KELVIN)
    for label in ramp_noise.LEVELS:
        terms = [row["ramp_uv"] for row in rows if row["range"] == label]
        assert all(later > earlier for earlier, later in zip(terms, terms[1:]))


def test_fitted_ramp_sets_the_time(tmp_path):
    # 0.1 mV/ns from 0.19 V reaches 1.2 V in 10.1 us
    rows = ramp_noise.evaluate(ramp_noise.read(write_run(tmp_path)), KELVIN, ramps={"1v0": (1e5, 0.19)})
    top = [row for row in rows if row["range"] == "1v0"][-1]
    assert top["seconds"] == pytest.approx(10.1e-6)


def test_converter_noise_is_the_root_sum_square(tmp_path):
    # 110 uV, 110.7 uV of ramp source, 20.35 uV of bank and 22.75 uV of hold kT/C: 159.0 uV
    rows = ramp_noise.evaluate(ramp_noise.read(write_run(tmp_path)), KELVIN, comparator_uv=110.0)
    top = [row for row in rows if row["range"] == "1v0"][-1]
    assert top["hold_ktc_uv"] == pytest.approx(22.75, abs=0.01)
    assert top["total_uv"] == pytest.approx(159.0, abs=0.3)
    assert "total_uv" not in ramp_noise.evaluate(ramp_noise.read(tmp_path), KELVIN)[0]


def test_missing_level_fails(tmp_path):
    with pytest.raises(ValueError):
        ramp_noise.read(write_run(tmp_path, skip=("0v5", 0.7)))


def test_unbalanced_preamp_fails(tmp_path):
    with pytest.raises(ValueError):
        ramp_noise.read(write_run(tmp_path, imbalance=2e-3))


def test_garbled_spectrum_file_fails(tmp_path):
    write_run(tmp_path)
    shutil.copy(CASES / "ramp_noise_garbled.txt", tmp_path / "ramp_noise_1v0_850")
    with pytest.raises(ValueError):
        ramp_noise.evaluate(ramp_noise.read(tmp_path), KELVIN)


def test_missing_spectrum_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "ramp_noise_0v5_350").unlink()
    with pytest.raises(OSError):
        ramp_noise.read(tmp_path)


# MODEL TABLES
def test_model_fit_tables_start_at_zero_and_follow_the_fitted_ramp(tmp_path):
    # 0.1 mV/ns from 0.19 V on both ranges: 10.1 us to 1.2 V on 10 pF, 5.1 us to 0.7 V on 20 pF
    import model_fit

    params = {"comparator_uv": 110.0, "delay": np.array([(0.2, 2.0), (1.2, 2.0)]), "ranges": {}}
    for label in ("1v0", "0v5"):
        params["ranges"][label] = {"slope_mv_per_ns": 0.1, "start_v": 0.19, "shape": np.array([(0.2, 0.0), (1.2, 0.0)]),
                                   "held": np.array([(0.2, 0.0), (1.2, 0.0)])}
    model_fit.noise_tables(params, ramp_noise.read(write_run(tmp_path)), KELVIN)
    full, half = params["ranges"]["1v0"], params["ranges"]["0v5"]
    assert tuple(full["ramp_noise"][0]) == (0.19, 0.0)
    assert [level for level, _ in full["ramp_noise"][1:]] == ramp_noise.LEVELS["1v0"]
    assert full["ramp_noise"][-1][1] == pytest.approx(white_uv(WHITE, 10e-12, 10.1e-6), rel=3e-3)
    assert half["ramp_noise"][-1][1] == pytest.approx(white_uv(WHITE, 20e-12, 5.1e-6), rel=3e-3)
    assert full["ktc_uv"] == pytest.approx(math.hypot(20.35, 22.75), abs=0.02)
    assert params["noise_uv"] == pytest.approx(full["noise_top_uv"])

    model_fit.write(params, tmp_path / "model.params")
    text = (tmp_path / "model.params").read_text()
    assert "comparator_uv 110" in text and "noise_uv" not in text.replace("comparator_uv", "")
    assert text.count("ramp_noise ") == 10 and text.count("ktc_uv ") == 2
