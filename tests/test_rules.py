import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rules.py"
SPEC = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)

LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}


def draw(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x, y, contact=True):
    shapes = [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contact:
        shapes.append(("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def check(tmp_path, shapes, name="case.gds"):
    _, found = rules.check_file(draw(tmp_path / name, shapes))
    return {result.rule: result for result in found}


def run(*args, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                          capture_output=True, text=True, env=env)


# layer map

def test_kit_layer_map_numbers():
    assert rules.read_layer_map(rules.default_layer_map()) == LAYERS


def test_layer_map_missing_layer(tmp_path):
    lyp = tmp_path / "short.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                   "<source>1/0</source></properties></layer-properties>\n")
    with pytest.raises(rules.RuleError, match="pSD"):
        rules.read_layer_map(lyp)
    gds = draw(tmp_path / "empty.gds", [])
    assert run(gds, "--layers", lyp).returncode == 2


def test_layer_map_garbled(tmp_path):
    lyp = tmp_path / "garbled.lyp"
    lyp.write_text("<layer-properties><properties><name>Activ\n")
    gds = draw(tmp_path / "empty.gds", [])
    assert run(gds, "--layers", lyp).returncode == 2


def test_layer_map_wrong_kit(tmp_path):
    gds = draw(tmp_path / "empty.gds", [])
    outcome = run(gds, PDK_ROOT=str(tmp_path / "nokit"))
    assert outcome.returncode == 2
    assert "layer map not found" in outcome.stderr


# LU.b

def test_latchup_19um_passes(tmp_path):
    result = check(tmp_path, tie(0, 0) + nplus(18, 0, 20, 1))["LU.b"]
    assert result.violations == []
    assert result.value == pytest.approx(19.0, abs=0.002)


def test_latchup_21um_fails(tmp_path):
    result = check(tmp_path, tie(0, 0) + nplus(20, 0, 22, 1))["LU.b"]
    assert len(result.violations) == 1
    assert result.value == pytest.approx(21.0, abs=0.002)
    assert result.violations[0].x == pytest.approx(22.0, abs=0.01)


def test_latchup_diagonal_is_euclidean(tmp_path):
    inside = check(tmp_path, tie(0, 0) + nplus(13, 13, 15, 15), "inside.gds")["LU.b"]
    assert inside.violations == []
    assert inside.value == pytest.approx(14 * 2 ** 0.5, abs=0.002)
    outside = check(tmp_path, tie(0, 0) + nplus(14, 14, 16, 16), "outside.gds")["LU.b"]
    assert len(outside.violations) == 1
    assert outside.value == pytest.approx(15 * 2 ** 0.5, abs=0.002)


def test_latchup_farthest_point_between_ties(tmp_path):
    short = check(tmp_path, tie(0, 0) + tie(40, 0) + nplus(2, 0, 39, 1), "short.gds")["LU.b"]
    assert short.violations == []
    assert short.value == pytest.approx(19.5, abs=0.002)
    long = check(tmp_path, tie(0, 0) + tie(43, 0) + nplus(2, 0, 42, 1), "long.gds")["LU.b"]
    assert len(long.violations) == 1
    assert long.value == pytest.approx(21.0, abs=0.002)
    assert long.violations[0].x == pytest.approx(22.0, abs=0.05)


def test_latchup_every_part_of_a_shape_counts(tmp_path):
    result = check(tmp_path, tie(0, 0) + nplus(2, 0, 26, 1))["LU.b"]
    assert len(result.violations) == 1
    assert result.value == pytest.approx(25.0, abs=0.002)


def test_latchup_nplus_in_nwell_ignored(tmp_path):
    shapes = tie(0, 0) + nplus(18, 0, 20, 1) + nplus(60, 0, 62, 1) + [("NWell", (55, -5, 70, 6))]
    result = check(tmp_path, shapes)["LU.b"]
    assert result.violations == []
    assert result.value == pytest.approx(19.0, abs=0.002)


def test_latchup_tie_must_be_contacted_and_outside_nwell(tmp_path):
    open_tie = check(tmp_path, tie(0, 0, contact=False) + nplus(5, 0, 6, 1), "open.gds")["LU.b"]
    assert open_tie.note == "no substrate tie"
    assert len(open_tie.violations) == 1
    well_tie = check(tmp_path, tie(0, 0) + nplus(5, 0, 6, 1) + [("NWell", (-1, -1, 2, 2))], "well.gds")["LU.b"]
    assert well_tie.note == "no substrate tie"
    assert len(well_tie.violations) == 1


def test_latchup_no_tie_fails_on_command_line(tmp_path):
    gds = draw(tmp_path / "notie.gds", nplus(0, 0, 2, 1) + nplus(10, 0, 12, 1))
    outcome = run(gds)
    assert outcome.returncode == 1
    assert "LU.b violations 2 no substrate tie" in outcome.stdout


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_worst_of_two(tmp_path, order):
    shapes = [tie(0, 0) + nplus(20, 0, 22, 1), nplus(-25, 0, -23, 1)][::order]
    result = check(tmp_path, shapes[0] + shapes[1])["LU.b"]
    assert len(result.violations) == 2
    assert result.value == pytest.approx(25.0, abs=0.002)
    assert [round(violation.value, 2) for violation in result.violations] == [25.0, 21.0]
    assert result.violations[0].x == pytest.approx(-25.0, abs=0.01)


def test_latchup_reads_hierarchy(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    child.shapes(layout.layer(*LAYERS["Activ"])).insert(db.DBox(0, 0, 2, 1))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(20, 0))))
    layout.write(str(tmp_path / "tree.gds"))
    _, found = rules.check_file(tmp_path / "tree.gds")
    assert found[0].value == pytest.approx(21.0, abs=0.002)


# wide metal

def pair(layer, width, gap, run, neighbour=0.2, length=5.0):
    return [(layer, (0, 0, width, length)), (layer, (width + gap, 0, width + gap + neighbour, run))]


@pytest.mark.parametrize("gap, run, count", [(0.25, 2.0, 0), (0.23, 2.0, 1), (0.23, 0.9, 0), (0.23, 1.0, 0), (0.23, 1.01, 1)])
def test_metal2_wide_space(tmp_path, gap, run, count):
    result = check(tmp_path, pair("Metal2", 0.5, gap, run))["M2.e"]
    assert len(result.violations) == count
    if run > 1.0:
        assert result.value == pytest.approx(gap, abs=1e-6)
        assert result.run == pytest.approx(run, abs=1e-6)
    else:
        assert result.note == "no neighbour within 0.480 um"
    if count:
        assert result.violations[0].x == pytest.approx(0.5 + gap / 2, abs=0.001)
        assert result.violations[0].y == pytest.approx(run / 2, abs=0.001)


@pytest.mark.parametrize("gap, count", [(0.22, 0), (0.21, 1)])
def test_metal1_wide_space(tmp_path, gap, count):
    result = check(tmp_path, pair("Metal1", 0.4, gap, 2.0))["M1.e"]
    assert len(result.violations) == count
    assert result.value == pytest.approx(gap, abs=1e-6)


def test_metal1_line_at_width_is_not_wide(tmp_path):
    result = check(tmp_path, pair("Metal1", 0.3, 0.21, 2.0))["M1.e"]
    assert result.note == "no wide line"
    assert result.violations == []


@pytest.mark.parametrize("gap, count", [(0.61, 0), (0.59, 1)])
def test_metal3_very_wide_space(tmp_path, gap, count):
    found = check(tmp_path, pair("Metal3", 12.0, gap, 12.0, neighbour=12.0, length=12.0))
    assert found["M3.e"].violations == []
    assert len(found["M3.f"].violations) == count
    assert found["M3.f"].value == pytest.approx(gap, abs=1e-6)
    assert found["M3.f"].run == pytest.approx(12.0, abs=1e-6)


def test_metal2_two_wide_lines_one_violation(tmp_path):
    result = check(tmp_path, pair("Metal2", 0.5, 0.23, 2.0, neighbour=0.5))["M2.e"]
    assert len(result.violations) == 1
    assert result.value == pytest.approx(0.23, abs=1e-6)


def test_metal3_very_wide_needs_long_run(tmp_path):
    result = check(tmp_path, pair("Metal3", 12.0, 0.59, 9.0, neighbour=12.0, length=12.0))["M3.f"]
    assert result.violations == []


@pytest.mark.parametrize("gap, run, count", [(5.1, 55.0, 0), (4.9, 55.0, 1), (4.9, 45.0, 0)])
def test_topmetal2_wide_space(tmp_path, gap, run, count):
    result = check(tmp_path, pair("TopMetal2", 6.0, gap, run, neighbour=2.0, length=60.0))["TM2.bR"]
    assert len(result.violations) == count


def test_same_shape_counts(tmp_path):
    shapes = [("Metal2", (0, 0, 0.5, 5)), ("Metal2", (0, -0.5, 0.93, 0)), ("Metal2", (0.73, 0, 0.93, 3))]
    result = check(tmp_path, shapes)["M2.e"]
    assert len(result.violations) == 1
    assert result.value == pytest.approx(0.23, abs=1e-6)
    assert result.run == pytest.approx(3.0, abs=1e-6)


def test_slot_in_wide_plate_counts(tmp_path):
    shapes = [("Metal4", (0, 0, 1, 5)), ("Metal4", (1.23, 0, 2.5, 5)), ("Metal4", (0, -1, 2.5, 0))]
    result = check(tmp_path, shapes)["M4.e"]
    assert len(result.violations) == 1
    assert result.value == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_worst_of_two(tmp_path, order):
    left = [("Metal5", (-0.42, 0, -0.22, 3))]
    right = [("Metal5", (0.73, 0, 0.93, 2))]
    shapes = [("Metal5", (0, 0, 0.5, 5))] + (left + right)[::order]
    result = check(tmp_path, shapes)["M5.e"]
    assert len(result.violations) == 2
    assert result.value == pytest.approx(0.22, abs=1e-6)
    assert result.run == pytest.approx(3.0, abs=1e-6)
    assert [round(violation.value, 3) for violation in result.violations] == [0.22, 0.23]
    assert result.violations[0].x == pytest.approx(-0.11, abs=0.001)


# command line

def test_command_line_reports_and_fails(tmp_path):
    gds = draw(tmp_path / "m2.gds", pair("Metal2", 0.5, 0.23, 2.0))
    outcome = run(gds)
    assert outcome.returncode == 1
    lines = outcome.stdout.splitlines()
    assert "M2.e violations 1 smallest space 0.230 um over 2.000 um run" in lines
    assert "  M2.e at 0.615 1.000 space 0.230 um over 2.000 um run" in lines


def test_command_line_passes(tmp_path):
    gds = draw(tmp_path / "ok.gds", tie(0, 0) + nplus(18, 0, 20, 1) + pair("Metal2", 0.5, 0.25, 2.0))
    outcome = run(gds)
    assert outcome.returncode == 0
    assert "LU.b violations 0 largest distance 19.000 um" in outcome.stdout


def test_empty_layout_prints_every_rule(tmp_path):
    outcome = run(draw(tmp_path / "empty.gds", []))
    assert outcome.returncode == 0
    lines = outcome.stdout.splitlines()
    assert lines[1] == "LU.b violations 0 no N+ outside NWell"
    assert len(lines) == 2 + len(rules.WIDE_RULES)
    assert all(line.endswith("no wide line") for line in lines[2:])


def test_missing_file(tmp_path):
    outcome = run(tmp_path / "absent.gds")
    assert outcome.returncode == 2
    assert "no such file" in outcome.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", bytes(range(256)) * 4])
def test_garbled_file(tmp_path, content):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(content)
    assert run(gds).returncode == 2


def test_truncated_file(tmp_path):
    whole = draw(tmp_path / "whole.gds", pair("Metal2", 0.5, 0.25, 2.0)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    assert run(cut).returncode == 2


def test_missing_cell(tmp_path):
    gds = draw(tmp_path / "cell.gds", pair("Metal2", 0.5, 0.25, 2.0), cell="latch")
    assert run(gds, "--cell", "latch").returncode == 0
    outcome = run(gds, "--cell", "preamp")
    assert outcome.returncode == 2
    assert "no cell preamp" in outcome.stderr


def test_bad_file_among_good_ones(tmp_path):
    good = draw(tmp_path / "good.gds", pair("Metal2", 0.5, 0.23, 2.0))
    outcome = run(good, tmp_path / "absent.gds")
    assert outcome.returncode == 2
    assert "M2.e violations 1" in outcome.stdout
