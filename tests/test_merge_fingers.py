import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import merge_fingers  # noqa: E402

NETLIST = """* pair, extracted by Magic
.subckt pair a b d s vdd
X0 d a s vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X1 s a d vdd sg13_hv_pmos ad=2p pd=6u as=1p ps=4u w=10u l=0.45u pre_layout=0
X2 d a s vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u l=0.45u pre_layout=0
X3 d b s vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=10u l=0.45u pre_layout=0
X4 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=3p ps=8u w=10u l=0.45u pre_layout=0
C0 d s 1.5e-15
.ends pair
"""


def merged_lines(tmp_path, text=NETLIST):
    source = tmp_path / "pair.spice"
    source.write_text(text)
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(source), str(out)]) == 0
    return out.read_text().splitlines()


def test_fingers_on_the_same_nets_merge(tmp_path):
    lines = merged_lines(tmp_path)
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 3
    # Three fingers of gate a, one of them turned round: its 2p drain lies on s
    assert devices[0] == ("XM0 d a s vdd sg13_hv_pmos w=30u l=0.45u ng=3 ad=3p pd=12u as=6p ps=18u "
                          "pre_layout=0")
    assert "w=10u l=0.45u ng=1" in devices[1]
    # A shorted dummy keeps its whole diffusion, split between its two ends
    assert "ad=2p pd=6u as=2p ps=6u" in devices[2]
    assert "C0 d s 1.5e-15" in lines
    assert lines.index(".subckt pair a b d s vdd") < lines.index(devices[0])
    assert lines[-1] == ".ends pair"


def test_unequal_fingers_fail(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(NETLIST.replace("X2 d a s vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=10u",
                                      "X2 d a s vdd sg13_hv_pmos ad=1p pd=4u as=2p ps=6u w=5u"))
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1


@pytest.mark.parametrize("text", ["", "* nothing here\n", NETLIST.replace("w=10u l=0.45u pre_layout=0\nX3",
                                                                          "w=ten l=0.45u pre_layout=0\nX3"),
                                  NETLIST + NETLIST.replace("pair", "other")])
def test_missing_or_garbled_netlist_fails(tmp_path, text):
    source = tmp_path / "pair.spice"
    source.write_text(text)
    assert merge_fingers.main([str(source), str(tmp_path / "out.spice")]) == 1
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1


def test_shorted_dummies_are_left_out_on_request(tmp_path):
    source = tmp_path / "pair.spice"
    source.write_text(NETLIST)
    out = tmp_path / "merged.spice"
    assert merge_fingers.main([str(source), str(out), "--drop-shorted"]) == 0
    lines = out.read_text().splitlines()
    assert "* 1 shorted dummies left out" in lines
    devices = [line for line in lines if line.startswith("XM")]
    assert len(devices) == 2
    assert not any(" vdd vdd vdd vdd " in line for line in devices)
    assert "C0 d s 1.5e-15" in lines
