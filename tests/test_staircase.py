import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import staircase  # noqa: E402


def test_inputs_step_a_quarter_lsb_over_eight_codes():
    values = staircase.inputs()
    assert len(values) == 32
    assert values[0] == pytest.approx(0.45)
    assert values[1] - values[0] == pytest.approx(0.5 / 1024 / 4)
    assert values[-1] - values[0] == pytest.approx(31 * 0.5 / 4096)


def test_groups_keep_every_step_once_in_order():
    grouped = staircase.groups([0.1, 0.2, 0.3, 0.4, 0.5])
    assert [[index for index, _ in group] for group in grouped] == [[0, 1, 2], [3, 4]]


def test_compare_takes_the_largest_difference_and_its_spread():
    transistor = {0: 100, 1: 100, 2: 101, 3: 102}
    model = {0: 101, 1: 100, 2: 99, 3: 102}
    assert staircase.compare(transistor, model) == (2, 3)
    assert staircase.compare(model, transistor) == (2, 3)


def test_compare_of_a_constant_offset_has_no_spread():
    transistor = {0: 10, 1: 11, 2: 11}
    model = {index: code + 1 for index, code in transistor.items()}
    assert staircase.compare(transistor, model) == (1, 0)


def test_compare_refuses_different_steps():
    with pytest.raises(ValueError):
        staircase.compare({0: 1, 1: 2}, {0: 1, 2: 2})
    with pytest.raises(ValueError):
        staircase.compare({}, {})
