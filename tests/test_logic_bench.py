import importlib.util
import os
import stat
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "logic.py"

spec = importlib.util.spec_from_file_location("logic_bench", SCRIPT)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


def text(name):
    return (CASES / name).read_text()


# PARSING
def test_good_run_gives_its_figures():
    found = logic.read_run(text("logic_run_good.txt"), ["failures"], logic.LOGIC_CONVERSIONS)
    assert found == {"failures": 2, "conversions": 46}


def test_good_reset_run_gives_its_figure():
    found = logic.read_run(text("reset_run_good.txt"), ["reset_unknowns"], logic.RESET_CONVERSIONS)
    assert found == {"reset_unknowns": 1, "conversions": 4}


@pytest.mark.parametrize("name, message", [
    ("logic_run_missing.txt", "no failures printed"),
    ("logic_run_twice.txt", "printed twice"),
    ("logic_run_garbled.txt", "garbled"),
    ("logic_run_short.txt", "45 conversions, 46 wanted"),
])
def test_bad_run_fails(name, message):
    with pytest.raises(ValueError, match=message):
        logic.read_run(text(name), ["failures"], logic.LOGIC_CONVERSIONS)


@pytest.mark.parametrize("line", ["failures = -1", "failures=0", "failures = 1.0", "failures =",
                                  "conversions = 4x6"])
def test_malformed_figure_is_garbled(line):
    with pytest.raises(ValueError, match="garbled"):
        logic.figures(f"{line}\nconversions = 46\nfailures = 0\n", ["failures", "conversions"])


def test_other_words_are_not_figures():
    found = logic.figures("failuresome = 3\nFAIL at 10 ns: failures\nfailures = 0\n", ["failures"])
    assert found == {"failures": 0}


# EXIT STATUS, WITH STAND-IN TOOLS
@pytest.fixture
def tools(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    scripts = {
        "iverilog": "#!/bin/sh\nexit ${FAKE_BUILD_STATUS:-0}\n",
        "vvp": '#!/bin/sh\ncase "$2" in\n  logic) cat "$FAKE_LOGIC" ;;\n'
               '  reset) cat "$FAKE_RESET" ;;\nesac\n',
    }
    for name, body in scripts.items():
        path = folder / name
        path.write_text(body)
        path.chmod(path.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def bench(folder, logic_log, reset_log, build_status=0):
    environment = dict(os.environ, FAKE_LOGIC=str(CASES / logic_log), FAKE_RESET=str(CASES / reset_log),
                       FAKE_BUILD_STATUS=str(build_status))
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder / "run")],
                          capture_output=True, text=True, env=environment)


def test_bench_prints_exactly_two_figures(tools):
    result = bench(tools, "logic_run_good.txt", "reset_run_good.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"failures = {2 * len(logic.RUNS)}\nreset_unknowns = 1\n"


@pytest.mark.parametrize("logic_log, reset_log", [
    ("logic_run_missing.txt", "reset_run_good.txt"),
    ("logic_run_twice.txt", "reset_run_good.txt"),
    ("logic_run_garbled.txt", "reset_run_good.txt"),
    ("logic_run_short.txt", "reset_run_good.txt"),
    ("logic_run_good.txt", "logic_run_good.txt"),
])
def test_bench_fails_without_its_figures(tools, logic_log, reset_log):
    result = bench(tools, logic_log, reset_log)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_fails_when_the_build_fails(tools):
    result = bench(tools, "logic_run_good.txt", "reset_run_good.txt", build_status=1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_bench_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main([]) != 0
