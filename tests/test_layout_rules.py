import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"

sys.path.insert(0, str(SCRIPT.parent))

import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(tmp_path, boxes, name="block"):
    library = gdstk.Library()
    cell = library.new_cell(name)
    for (layer, datatype), corner, opposite in boxes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


@pytest.fixture
def run(capsys):
    def measure(*paths):
        status = rules.main([str(path) for path in paths])
        return status, capsys.readouterr().out
    return measure


def figure(text, rule):
    match = re.search(rf"^\S+ {re.escape(rule)} .*?(?:worst|:) (none|[\d.]+ um)", text, re.MULTILINE)
    assert match, text
    return None if match.group(1) == "none" else float(match.group(1).split()[0])


def tie(x0, y0, x1, y1):
    return [(ACTIV, (x0, y0), (x1, y1)), (PSD, (x0, y0), (x1, y1))]


# LU.b

def test_latchup_straight_breach(tmp_path, run):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (2, 0), (28.3, 1))])
    status, text = run(path)
    assert figure(text, "LU.b") == pytest.approx(27.3, abs=1e-3)
    assert status == 1 and text.rstrip().endswith("RULES FAIL")


def test_latchup_diagonal_breach(tmp_path, run):
    path = draw(tmp_path, tie(0, 0, 1, 1) + [(ACTIV, (1, 1.5), (19, 25))])
    status, text = run(path)
    assert figure(text, "LU.b") == pytest.approx(math.hypot(18, 24), abs=1e-3)
    assert status == 1


def test_latchup_worst_point_between_ties(tmp_path, run):
    path = draw(tmp_path, tie(0, 0, 1, 1) + tie(43.6, 0, 44.6, 1) + [(ACTIV, (1.5, 0), (43.1, 1))])
    status, text = run(path)
    assert figure(text, "LU.b") == pytest.approx(21.3, abs=1e-3)
    assert status == 1


def test_latchup_just_passes(tmp_path, run):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0), (20.995, 1))]
    boxes += [(ACTIV, (60, 0), (80, 1)), (NWELL, (59, -1), (81, 2))]  # N+ in a well is a well tie
    status, text = run(draw(tmp_path, boxes))
    assert figure(text, "LU.b") == pytest.approx(19.995, abs=1e-3)
    assert status == 0 and text.rstrip().endswith("RULES PASS")


def test_latchup_split_active(tmp_path, run):
    boxes = [(ACTIV, (0, 0), (30, 1)), (PSD, (-0.5, -0.5), (1, 1.5))]
    status, text = run(draw(tmp_path, boxes))
    assert figure(text, "LU.b") == pytest.approx(29.0, abs=1e-3)
    assert status == 1


def test_latchup_skips_blocked_areas(tmp_path, run):
    boxes = tie(0, 0, 1, 1) + [(ACTIV, (2, 0), (10, 1))]
    boxes += [(ACTIV, (40, 0), (50, 1)), ((7, 21), (39, 0), (51, 1))]  # nSD block
    boxes += [(ACTIV, (0, 40), (10, 50)), ((46, 21), (-1, 39), (11, 51))]  # PWell block
    status, text = run(draw(tmp_path, boxes))
    assert figure(text, "LU.b") == pytest.approx(9.0, abs=1e-3)
    assert status == 0


def test_latchup_without_tie_fails(tmp_path, run):
    status, text = run(draw(tmp_path, [(ACTIV, (0, 0), (1, 1))]))
    assert "no ptap" in text and status == 1


# WIDE-LINE SPACES

def pair(layer, width, space, run, neighbour=0.2):
    return [(layer, (0, 0), (width, run)), (layer, (width + space, 0), (width + space + neighbour, run))]


def test_metal1_wide_space_breach(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL1, 0.5, 0.2, 5)))
    assert figure(text, "M1.e") == pytest.approx(0.2, abs=1e-3)
    assert figure(text, "M1.f") is None
    assert status == 1


def test_metal1_wide_space_just_passes(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL1, 0.5, 0.22, 5)))
    assert figure(text, "M1.e") == pytest.approx(0.22, abs=1e-3)
    assert status == 0


def test_metal1_narrow_or_short_is_not_wide(tmp_path, run):
    boxes = pair(METAL1, 0.3, 0.2, 5)
    boxes += [(METAL1, (10, 0), (10.5, 1)), (METAL1, (10.7, 0), (10.9, 1))]
    status, text = run(draw(tmp_path, boxes))
    assert figure(text, "M1.e") is None
    assert status == 0


def test_metal2_wide_space_breach(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL2, 0.4, 0.23, 2)))
    assert figure(text, "M2.e") == pytest.approx(0.23, abs=1e-3)
    assert figure(text, "M1.e") is None
    assert status == 1


def test_metal2_wide_space_just_passes(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL2, 0.4, 0.24, 2)))
    assert figure(text, "M2.e") == pytest.approx(0.24, abs=1e-3)
    assert status == 0


def test_metal1_very_wide_space_breach(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL1, 12, 0.5, 12)))
    assert figure(text, "M1.f") == pytest.approx(0.5, abs=1e-3)
    assert figure(text, "M1.e") == pytest.approx(0.5, abs=1e-3)
    assert status == 1


def test_metal1_very_wide_space_just_passes(tmp_path, run):
    status, text = run(draw(tmp_path, pair(METAL1, 12, 0.6, 12)))
    assert figure(text, "M1.f") == pytest.approx(0.6, abs=1e-3)
    assert status == 0


def test_topmetal2_wide_space_breach(tmp_path, run):
    status, text = run(draw(tmp_path, pair(TOPMETAL2, 6, 4, 60, neighbour=2)))
    assert figure(text, "TM2.bR") == pytest.approx(4.0, abs=1e-3)
    assert status == 1


def test_topmetal2_wide_space_just_passes(tmp_path, run):
    status, text = run(draw(tmp_path, pair(TOPMETAL2, 6, 5, 60, neighbour=2)))
    assert figure(text, "TM2.bR") == pytest.approx(5.0, abs=1e-3)
    assert status == 0


def test_ring_edges_join_across_the_hole_cut(tmp_path, run):
    ring = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((2, 2), (8, 8)), "not")
    edges = rules.boundary(ring)
    assert len(edges) == 8
    assert sorted(edge[3] - edge[2] for edge in edges) == pytest.approx([6] * 4 + [10] * 4)

    boxes = [(METAL1, (0, 0), (10, 2)), (METAL1, (0, 8), (10, 10)), (METAL1, (0, 0), (2, 10)), (METAL1, (8, 0), (10, 10))]
    boxes += [(METAL1, (-0.41, 1.2), (-0.21, 2.8))]
    status, text = run(draw(tmp_path, boxes))
    assert figure(text, "M1.e") == pytest.approx(0.21, abs=1e-3)
    assert status == 1


# BAD INPUT

def test_missing_file_fails(tmp_path, run):
    status, text = run(tmp_path / "absent.gds")
    assert "no such file" in text and status == 1
    assert text.rstrip().endswith("RULES FAIL")


def test_garbled_file_fails(tmp_path, run):
    good = draw(tmp_path, pair(METAL1, 0.5, 0.22, 5))
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:100])
    junk = tmp_path / "junk.gds"
    junk.write_bytes(b"not a stream file\n" * 20)
    for path in (garbled, junk):
        status, text = run(path)
        assert "unreadable" in text and status == 1


def test_file_without_top_cell_fails(tmp_path, run):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    status, text = run(path)
    assert "no top cell" in text and status == 1


def test_no_file_given_fails(run):
    status, text = run()
    assert status == 1 and "RULES FAIL" in text


def test_script_exit_status(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent.gds")], capture_output=True, text=True)
    assert result.returncode == 1 and "RULES FAIL" in result.stdout


def test_one_bad_file_fails_the_run(tmp_path, run):
    good = draw(tmp_path, pair(METAL1, 0.5, 0.22, 5))
    status, text = run(good, tmp_path / "absent.gds")
    assert status == 1 and text.rstrip().endswith("RULES FAIL")


# AGREEMENT WITH THE KIT DECK

@pytest.mark.skipif(not DECK.is_dir(), reason="IHP SG13G2 kit not installed")
def test_layers_and_values_match_the_deck():
    text = (DECK / "layers_def.drc").read_text()
    deck_layers = {name: (int(layer), int(datatype))
                   for name, layer, datatype in re.findall(r"^(\w+) = get_polygons\((\d+), (\d+)\)", text, re.MULTILINE)}
    for name, numbers in rules.LAYERS.items():
        assert deck_layers[name] == numbers, name

    values = json.loads((DECK / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert values["LU_b"] == rules.LU_B
    for rule, _layer, space, width, run_length in rules.SPACE_RULES:
        key = rule.replace(".", "_") if rule.startswith(("M1", "TM2")) else "Mn_" + rule[-1]
        assert (values[key], values[key + "_w"], values[key + "_cr"]) == (space, width, run_length), rule
