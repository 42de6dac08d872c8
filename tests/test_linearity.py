import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import linearity  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VMIN, VMAX = 0.2, 1.2


def quantise(transitions, first_code, count):
    """Histogram of count inputs spread evenly over VMIN..VMAX through the given transitions."""
    inputs = VMIN + (VMAX - VMIN) * (np.arange(count) + 0.5) / count
    codes = first_code + np.searchsorted(transitions, inputs, side="right")
    return np.bincount(codes, minlength=linearity.CODES)


def ideal(lsb=1.0 / 1000, start=0.1997):
    """Transitions of an ideal converter whose first code ends a little above VMIN."""
    return start + lsb * np.arange(1, int((VMAX - start) / lsb) + 2)


def test_ideal_ramp_gives_zero_error_and_its_lsb():
    lsb = 1.0 / 1000
    hits = quantise(ideal(lsb), 30, 300 * 1000)
    result = linearity.linearity(hits, VMIN, VMAX)
    assert result["lsb"] == pytest.approx(lsb, rel=1e-3)
    assert result["inl_max"] < 0.01
    assert result["dnl_max"] < 0.01
    assert result["missing"] == 0


@pytest.mark.parametrize("shift, sign", [(0.5, 1), (-0.5, -1)])
def test_one_moved_transition_gives_half_lsb_in_both_orders(shift, sign):
    # Moving transition 500 by half an LSB widens one code to 1.5 LSB and narrows the next to
    # 0.5 LSB (or the reverse), so DNL is +-0.5 on the two and INL 0.5 at the moved transition.
    lsb = 1.0 / 1000
    transitions = ideal(lsb)
    transitions[500] += shift * lsb
    hits = quantise(transitions, 30, 300 * 1000)
    result = linearity.linearity(hits, VMIN, VMAX)
    assert result["dnl_max"] == pytest.approx(0.5, abs=0.01)
    assert result["inl_max"] == pytest.approx(0.5, abs=0.01)
    worst = int(np.argmax(np.abs(result["inl"])))
    assert np.sign(result["inl"][worst]) == sign


def test_missing_code_reads_dnl_of_minus_one():
    lsb = 1.0 / 1000
    transitions = ideal(lsb)
    transitions[400] = transitions[401]
    hits = quantise(transitions, 30, 300 * 1000)
    result = linearity.linearity(hits, VMIN, VMAX)
    assert result["missing"] == 1
    assert np.min(result["dnl"]) == pytest.approx(-1.0, abs=0.01)
    assert result["dnl_max"] == pytest.approx(1.0, abs=0.01)


def test_too_few_hits_fail():
    hits = quantise(ideal(), 30, 100 * 1000)
    with pytest.raises(ValueError, match="hits a code"):
        linearity.linearity(hits, VMIN, VMAX)


def test_overflow_inside_the_range_reads_as_missing_codes():
    # The top 50 LSB of the range overflow, so codes from the last count up to 2046 are missing.
    hits = quantise(ideal(), 30, 300 * 1000)
    used = np.flatnonzero(hits)
    top = used[-1] - 50
    hits[linearity.OVERFLOW_CODE] = hits[top:].sum()
    hits[top:linearity.OVERFLOW_CODE] = 0
    result = linearity.linearity(hits, VMIN, VMAX)
    assert result["missing"] == linearity.OVERFLOW_CODE - top
    assert np.min(result["dnl"]) == pytest.approx(-1.0)
    assert result["inl_max"] > 100


@pytest.mark.parametrize("bad", [np.zeros(100, dtype=int), -np.ones(linearity.CODES, dtype=int),
                                 np.full(linearity.CODES, 0.5)])
def test_malformed_histogram_fails(bad):
    with pytest.raises(ValueError):
        linearity.linearity(bad, VMIN, VMAX)


def test_histogram_file_reads_back(tmp_path):
    hits = quantise(ideal(), 30, 300 * 1000)
    path = tmp_path / "hist.txt"
    path.write_text("".join(f"{code} {count}\n" for code, count in enumerate(hits) if count))
    assert np.array_equal(linearity.read_histogram(path), hits)


def test_garbled_histogram_file_fails():
    with pytest.raises(ValueError, match="not two integers"):
        linearity.read_histogram(CASES / "histogram_garbled.txt")


def test_repeated_code_fails(tmp_path):
    path = tmp_path / "hist.txt"
    path.write_text("40 300\n41 300\n40 5\n")
    with pytest.raises(ValueError, match="twice"):
        linearity.read_histogram(path)


def test_stray_hits_beyond_the_range_take_no_part():
    # Inputs run 4 LSB past each end of the range, and noise throws a few hits two codes further out.
    lsb = 1.0 / 1000
    transitions = 0.1961 + lsb * np.arange(1, 1012)
    low, high = VMIN - 4 * lsb, VMAX + 4 * lsb
    inputs = low + (high - low) * (np.arange(300 * 1008) + 0.5) / (300 * 1008)
    hits = np.bincount(30 + np.searchsorted(transitions, inputs, side="right"), minlength=linearity.CODES)
    used = np.flatnonzero(hits)
    hits[used[0] - 2] += 2
    hits[used[-1] + 2] += 2
    result = linearity.linearity(hits, VMIN, VMAX, span=(low, high))
    assert result["inl_max"] < 0.02
    assert result["dnl_max"] < 0.02
    assert result["lsb"] == pytest.approx(lsb, rel=1e-3)


def test_range_outside_the_span_fails():
    hits = quantise(ideal(), 30, 300 * 1000)
    with pytest.raises(ValueError, match="within the input span"):
        linearity.linearity(hits, VMIN - 0.01, VMAX, span=(VMIN, VMAX))
