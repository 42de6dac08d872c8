import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "vicslope_ctrl.sv"
OUTPUTS = {"smp": 1, "sel": 1, "ramp_rst": 1, "c2_on": 1, "code": 11, "done": 1, "ovf": 1}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def bench_log(tmp_path_factory):
    folder = tmp_path_factory.mktemp("logic")
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py"), "--dir", str(folder)],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_rtl_compiles_without_warnings(tmp_path):
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "ctrl"), str(RTL)],
                           capture_output=True, text=True)
    assert build.returncode == 0 and not build.stdout.strip() and not build.stderr.strip(), build.stderr


def test_logic_bench_finds_no_mismatch(bench_log):
    assert "failures = 0" in bench_log.splitlines(), bench_log


def test_no_unknown_output_after_reset(bench_log):
    assert "reset_unknowns = 0" in bench_log.splitlines(), bench_log


def test_outputs_come_from_flip_flops(tmp_path):
    netlist = tmp_path / "ctrl.json"
    script = f"read_slang {RTL}; synth -top vicslope_ctrl; write_json {netlist}"
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    module = json.loads(netlist.read_text())["modules"]["vicslope_ctrl"]
    cells = module["cells"].values()
    assert not [cell["type"] for cell in cells if "LATCH" in cell["type"].upper()]
    flop_outputs = {bit for cell in cells if cell["type"].startswith(("$_DFF", "$_SDFF", "$_ALDFF"))
                    for bit in cell["connections"]["Q"]}
    for name, width in OUTPUTS.items():
        bits = module["ports"][name]["bits"]
        assert len(bits) == width
        assert all(bit in flop_outputs for bit in bits), f"{name} is not driven straight from a flip-flop"
