import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))

import bench_post  # noqa: E402


def run(args):
    return bench_post.main(args)


LEVELS = {
    "1v0": [0.2, 0.21, 0.225, 0.25, 0.275, 0.3, 0.35, 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2],
    "0v5": [0.2, 0.21, 0.225, 0.25, 0.275, 0.3, 0.325, 0.35, 0.375, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7],
}
SLOPES = {"1v0": 97.7e3, "0v5": 48.8e3}


def write_crossings(folder, bow_lsb, start_step=0.0, levels=LEVELS):
    lines = ["Note: a line that is no crossing"]
    for label, full_scale in (("1v0", 1.0), ("0v5", 0.5)):
        lsb = full_scale / 1024
        for level in levels[label]:
            span = (level - 0.2) / full_scale
            # A parabolic bow of bow_lsb at mid-range, in time
            crossing = 350e-9 + (level - 0.195 + bow_lsb * lsb * 4 * span * (1 - span)) / SLOPES[label]
            start = 0.19 + (start_step * lsb if level >= 0.7 else 0.0)
            lines.append(f"crossing {label} {level} {crossing:.9e} {start:.9f}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())


def test_ramp_known_bow(tmp_path, capsys):
    write_crossings(tmp_path, 0.6, start_step=0.25)
    assert run(["ramp", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    assert float(figures["inl_1v0_lsb"]) == pytest.approx(0.6, rel=1e-3)
    assert float(figures["inl_0v5_lsb"]) == pytest.approx(0.6, rel=1e-3)
    assert float(figures["slope_1v0_mv_per_us"]) == pytest.approx(97.7, rel=1e-3)
    assert float(figures["slope_0v5_mv_per_us"]) == pytest.approx(48.8, rel=1e-3)
    assert float(figures["start_shift_1v0_lsb"]) == pytest.approx(0.25, rel=1e-3)
    assert float(figures["start_shift_0v5_lsb"]) == pytest.approx(0.25, rel=1e-3)


def test_ramp_straight(tmp_path, capsys):
    write_crossings(tmp_path, 0.0)
    assert run(["ramp", "--dir", str(tmp_path)]) == 0
    figures = figures_of(capsys)
    assert float(figures["inl_1v0_lsb"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["start_shift_0v5_lsb"]) == pytest.approx(0.0, abs=1e-6)


def test_ramp_too_few_levels(tmp_path):
    short = {label: levels[:14] for label, levels in LEVELS.items()}
    write_crossings(tmp_path, 0.0, levels=short)
    assert run(["ramp", "--dir", str(tmp_path)]) == 1


def test_ramp_crossing_out_of_order(tmp_path):
    write_crossings(tmp_path, 0.0)
    text = (tmp_path / "run.log").read_text().splitlines()
    fields = text[5].split()
    fields[3] = "1e-7"
    text[5] = " ".join(fields)
    (tmp_path / "run.log").write_text("\n".join(text) + "\n")
    assert run(["ramp", "--dir", str(tmp_path)]) == 1


def test_ramp_garbled_or_missing(tmp_path):
    assert run(["ramp", "--dir", str(tmp_path)]) == 1
    write_crossings(tmp_path, 0.0)
    (tmp_path / "run.log").write_text((tmp_path / "run.log").read_text().replace("e-0", "x-0", 1))
    assert run(["ramp", "--dir", str(tmp_path)]) == 1


def write_range_change(folder, late=5e-9):
    t = np.linspace(0, 22e-6, 20001)
    ramps = []
    for release in (300e-9, 11.03e-6 + late):
        ramps.append(np.where(t < release, 0.2, 0.195 + 97.7e3 * (t - release)))
    np.savetxt(folder / "ramp_wave.txt", np.column_stack([t, ramps[0], t, ramps[1]]))


def test_range_change_known_lag(tmp_path, capsys):
    write_range_change(tmp_path)
    assert run(["range_change", "--dir", str(tmp_path)]) == 0
    # 5 ns behind at 97.7 mV/us is 0.5 LSB of the 1.0 V range
    assert float(figures_of(capsys)["range_change_lsb"]) == pytest.approx(0.5, rel=0.05)


def test_range_change_garbled_or_missing(tmp_path):
    assert run(["range_change", "--dir", str(tmp_path)]) == 1
    (tmp_path / "ramp_wave.txt").write_text("0 0.2 0 0.2\n1e-9 nan 1e-9 0.2\n2e-9 0.2 2e-9 0.2\n")
    assert run(["range_change", "--dir", str(tmp_path)]) == 1


def test_convert_needs_every_code(tmp_path, capsys):
    (tmp_path / "run.log").write_text("code_3pct = 40\ncode_10pct = 112\n")
    assert run(["convert_0v5", "--dir", str(tmp_path)]) == 1
    # 175 codes over 85 mV put 114 at 0.250943 V, 1.931 LSB above the 0.25 V input
    (tmp_path / "run.log").write_text("code_3pct = 40\ncode_10pct = 114\ncode_20pct = 215\n")
    assert run(["convert_0v5", "--dir", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert float(figures["mid_error_lsb"]) == pytest.approx(1.931, rel=1e-3)


def test_coupling_needs_points(tmp_path):
    (tmp_path / "run.log").write_text("coupling_point 0.2 0.2 0.2 0.2\n")
    assert run(["coupling", "--dir", str(tmp_path)]) == 1


def test_missing_run_folder(tmp_path):
    assert run(["delay", "--dir", str(tmp_path / "none")]) == 1
