import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import logic_power  # noqa: E402


@pytest.mark.skipif(not (logic_power.ROUTED / "6_final.v").is_file(), reason="no routed netlist, run 'make flow'")
def test_logic_power_is_plausible(tmp_path):
    milliwatts = logic_power.logic_power(tmp_path)
    # 35 flip-flops and their clock tree at 100 MHz on the typical 1.2 V library
    assert 0.05 < milliwatts < 1.0
    assert "Total" in (tmp_path / "sta.log").read_text()


def test_logic_power_needs_the_routed_netlist(tmp_path):
    with pytest.raises(RuntimeError, match="6_final.v is missing"):
        logic_power.logic_power(tmp_path, routed=tmp_path / "no_flow")


def test_logic_power_needs_its_liberty(tmp_path):
    with pytest.raises(RuntimeError, match="nokit.lib is missing"):
        logic_power.logic_power(tmp_path, liberty=tmp_path / "nokit.lib")
