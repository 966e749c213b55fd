import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"
GRID = 0.005

# Layer numbers of the kit, written here apart from the script's own reading
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)

FIGURE = re.compile(r"^(\w+) = (\S+)$")
VIOLATION = re.compile(
    r"^violation: (?P<rule>\S+) on (?P<layer>\S+) at \((?P<x>\S+), (?P<y>\S+)\) um, "
    r"(?:(?P<distance>\S+) um from the nearest substrate tie|space (?P<space>\S+) um over a run of (?P<run>\S+) um)$"
)
NOTES = ("measured: cell ", "LU.b: no N+ area outside a well")


# LAYOUTS AND RUNS

def draw(path, shapes, child=(), child_at=(0.0, 0.0), second_top=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for source, box in shapes:
        top.shapes(layout.layer(*source)).insert(db.DBox(*box))
    if child:
        cell = layout.create_cell("CHILD")
        for source, box in child:
            cell.shapes(layout.layer(*source)).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(*child_at))))
    if second_top:
        layout.create_cell("OTHER").shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


def run(path, *options, env=None):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, env=env)
    figures, violations = {}, []
    for line in done.stdout.splitlines():
        if figure := FIGURE.match(line):
            figures[figure[1]] = float(figure[2])
        elif violation := VIOLATION.match(line):
            violations.append(violation.groupdict())
        else:
            assert line.startswith(NOTES), f"unparsed line: {line}"
    return done, figures, violations


def lines(layer, width, space, length, other_width=None, offset=0.0):
    right = width + space
    return [(layer, (0, 0, width, length)),
            (layer, (right, offset, right + (other_width or width), offset + length))]


# LU.b

def test_far_area_is_one_violation(tmp_path):
    gds = draw(tmp_path / "far.gds", tie(0, 0, 1, 10) + nplus(25, 4, 26, 6))
    done, figures, violations = run(gds)
    assert done.returncode == 1
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_farthest_um"] == pytest.approx(25.0, abs=0.01)
    (violation,) = violations
    assert (violation["rule"], violation["layer"]) == ("LU.b", "Activ")
    assert float(violation["x"]) == pytest.approx(25.5, abs=0.01)
    assert float(violation["y"]) == pytest.approx(5.0, abs=0.01)
    assert float(violation["distance"]) == pytest.approx(25.0, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # The far corner lies 15 um across and 20 um up from the tie's corner.
    gds = draw(tmp_path / "diagonal.gds", tie(0, 0, 1, 1) + nplus(13, 19, 16, 21))
    done, figures, violations = run(gds)
    assert figures["lub_violations"] == 1
    assert figures["lub_farthest_um"] == pytest.approx(25.0, abs=0.01)


def test_near_area_passes(tmp_path):
    gds = draw(tmp_path / "near.gds", tie(0, 0, 1, 10) + nplus(15, 4, 16, 6))
    done, figures, violations = run(gds)
    assert done.returncode == 0
    assert figures["lub_violations"] == 0
    assert figures["lub_farthest_um"] == pytest.approx(15.0, abs=0.01)
    assert violations == []


def beside(distance, side):
    """An N+ area whose far edge lies distance um from the tie at x = 0 to 1."""
    return nplus(side * distance, 4, side * distance + 1, 6)


@pytest.mark.parametrize("far_side", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_farthest_is_worst_of_two(tmp_path, far_side, order):
    areas = [beside(12, -far_side), beside(18, far_side)][::order]
    gds = draw(tmp_path / "two.gds", tie(0, 0, 1, 10) + areas[0] + areas[1])
    done, figures, violations = run(gds)
    assert figures["lub_nplus_areas"] == 2
    assert figures["lub_violations"] == 0
    assert figures["lub_farthest_um"] == pytest.approx(18.0, abs=0.01)


@pytest.mark.parametrize("far_side", [1, -1])
@pytest.mark.parametrize("order", [1, -1])
def test_two_violations(tmp_path, far_side, order):
    areas = [beside(22, -far_side), beside(28, far_side)][::order]
    gds = draw(tmp_path / "two_far.gds", tie(0, 0, 1, 10) + areas[0] + areas[1])
    done, figures, violations = run(gds)
    assert figures["lub_violations"] == 2
    assert figures["lub_farthest_um"] == pytest.approx(28.0, abs=0.01)
    found = sorted((float(v["distance"]), float(v["x"])) for v in violations)
    expected = [(22.0, 0.5 - far_side * 22), (28.0, 0.5 + far_side * 28)]
    assert found == [pytest.approx(place, abs=0.01) for place in expected]


@pytest.mark.parametrize("in_nwell, count, farthest", [(False, 0, 15.0), (True, 1, 25.0)])
def test_tie_in_nwell_does_not_count(tmp_path, in_nwell, count, farthest):
    shapes = tie(0, 0, 1, 10) + tie(-10, 0, -9, 10) + nplus(15, 4, 16, 6)
    if in_nwell:
        shapes.append((NWELL, (-1, -1, 2, 11)))
    done, figures, violations = run(draw(tmp_path / "tie_well.gds", shapes))
    assert figures["lub_violations"] == count
    assert figures["lub_farthest_um"] == pytest.approx(farthest, abs=0.01)


def test_area_in_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 10) + nplus(25, 4, 26, 6) + nplus(12, 4, 13, 6) + [(NWELL, (24, 3, 27, 7))]
    done, figures, violations = run(draw(tmp_path / "area_well.gds", shapes))
    assert done.returncode == 0
    assert figures["lub_nplus_areas"] == 1
    assert figures["lub_violations"] == 0
    assert figures["lub_farthest_um"] == pytest.approx(12.0, abs=0.01)


def test_no_nplus_area(tmp_path):
    gds = draw(tmp_path / "metal.gds", tie(0, 0, 1, 10) + [(METAL1, (0, 0, 1, 1))])
    done, figures, violations = run(gds)
    assert done.returncode == 0
    assert figures["lub_nplus_areas"] == 0
    assert figures["lub_violations"] == 0
    assert "LU.b: no N+ area outside a well" in done.stdout


def test_no_tie_at_all(tmp_path):
    done, figures, violations = run(draw(tmp_path / "untied.gds", nplus(0, 0, 1, 1)))
    assert done.returncode == 1
    assert figures["lub_violations"] == 1
    assert figures["lub_farthest_um"] == float("inf")
    assert float(violations[0]["distance"]) == float("inf")


def test_area_inside_a_tie_ring(tmp_path):
    ring = tie(-30, -30, 30, -25) + tie(-30, 25, 30, 30) + tie(-30, -25, -25, 25) + tie(25, -25, 30, 25)
    done, figures, violations = run(draw(tmp_path / "ring.gds", ring + nplus(-1, -1, 1, 1)))
    assert figures["lub_violations"] == 1
    assert figures["lub_farthest_um"] == pytest.approx(25.0, abs=0.01)


def test_tie_in_a_subcell_at_the_limit(tmp_path):
    gds = draw(tmp_path / "child.gds", nplus(15, 4, 16, 6), child=tie(0, 0, 1, 10), child_at=(-5, 0))
    done, figures, violations = run(gds)
    assert figures["lub_violations"] == 0
    assert figures["lub_farthest_um"] == pytest.approx(20.0, abs=0.01)


# WIDE-METAL SPACING

WIDE = [
    # layer, its rule, wide line, space, run limit, narrow line, narrow space
    (METAL1, "Metal1", "M1.e", 1.0, 0.22, 1.0, 0.3, 0.18),
    (METAL3, "Metal3", "M3.e", 1.0, 0.24, 1.0, 0.39, 0.21),
    (TOPMETAL2, "TopMetal2", "TM2.bR", 6.0, 5.0, 50.0, 5.0, 2.0),
]
WIDEST = [(METAL1, "Metal1", "M1.f"), (METAL3, "Metal3", "M3.f")]


def spacing(path, shapes):
    done, figures, violations = run(draw(path, shapes))
    assert figures["lub_violations"] == 0
    return figures["wide_space_violations"], violations


@pytest.mark.parametrize("layer, name, rule, width, space, run_limit, narrow, narrow_space", WIDE)
def test_wide_pair_one_step_under(tmp_path, layer, name, rule, width, space, run_limit, narrow, narrow_space):
    length = 2 * run_limit
    count, violations = spacing(tmp_path / "under.gds", lines(layer, width, space - GRID, length))
    assert count == 1
    (violation,) = violations
    assert (violation["rule"], violation["layer"]) == (rule, name)
    assert float(violation["x"]) == pytest.approx(width + (space - GRID) / 2, abs=0.001)
    assert float(violation["y"]) == pytest.approx(length / 2, abs=0.001)
    assert float(violation["space"]) == pytest.approx(space - GRID, abs=0.0005)
    assert float(violation["run"]) == pytest.approx(length, abs=0.0005)


@pytest.mark.parametrize("layer, name, rule, width, space, run_limit, narrow, narrow_space", WIDE)
def test_wide_pair_at_space(tmp_path, layer, name, rule, width, space, run_limit, narrow, narrow_space):
    count, violations = spacing(tmp_path / "at.gds", lines(layer, width, space, 2 * run_limit))
    assert count == 0


@pytest.mark.parametrize("layer, name, rule, width, space, run_limit, narrow, narrow_space", WIDE)
def test_narrow_pair_at_narrow_space(tmp_path, layer, name, rule, width, space, run_limit, narrow, narrow_space):
    count, violations = spacing(tmp_path / "narrow.gds", lines(layer, narrow, narrow_space, 2 * run_limit))
    assert count == 0


@pytest.mark.parametrize("layer, name, rule, width, space, run_limit, narrow, narrow_space", WIDE)
def test_wide_beside_narrow(tmp_path, layer, name, rule, width, space, run_limit, narrow, narrow_space):
    shapes = lines(layer, width, space - GRID, 2 * run_limit, other_width=narrow)
    count, violations = spacing(tmp_path / "mixed.gds", shapes)
    assert count == 1


@pytest.mark.parametrize("over, count", [(0.0, 0), (GRID, 1)])
@pytest.mark.parametrize("layer, name, rule, width, space, run_limit, narrow, narrow_space", WIDE)
def test_run_limit(tmp_path, layer, name, rule, width, space, run_limit, narrow, narrow_space, over, count):
    length = 2 * run_limit
    shapes = lines(layer, width, space - GRID, length, offset=length - run_limit - over)
    assert spacing(tmp_path / "run.gds", shapes)[0] == count


@pytest.mark.parametrize("width, run, space, count", [
    (10.0 + GRID, 10.0 + GRID, 0.6 - GRID, 1),
    (10.0 + GRID, 10.0 + GRID, 0.6, 0),
    (10.0, 10.0 + GRID, 0.6 - GRID, 0),
    (10.0 + GRID, 10.0, 0.6 - GRID, 0),
])
@pytest.mark.parametrize("layer, name, rule", WIDEST)
def test_widest_lines(tmp_path, layer, name, rule, width, run, space, count):
    found, violations = spacing(tmp_path / "widest.gds", lines(layer, width, space, run))
    assert found == count
    assert [(v["rule"], v["layer"]) for v in violations] == [(rule, name)] * count


# INPUTS

def test_missing_file(tmp_path):
    done, figures, violations = run(tmp_path / "absent.gds")
    assert done.returncode == 2
    assert figures == {}


@pytest.mark.parametrize("garble", ["text", "truncated"])
def test_garbled_file(tmp_path, garble):
    gds = tmp_path / "garbled.gds"
    if garble == "text":
        gds.write_text("this is no stream file\n")
    else:
        data = draw(tmp_path / "whole.gds", tie(0, 0, 1, 10)).read_bytes()
        gds.write_bytes(data[: len(data) // 2])
    done, figures, violations = run(gds)
    assert done.returncode == 2
    assert figures == {}


def test_cell_choice(tmp_path):
    gds = draw(tmp_path / "tops.gds", tie(0, 0, 1, 10) + nplus(15, 4, 16, 6), second_top=True)
    assert run(gds)[0].returncode == 2
    assert run(gds, "--cell", "ABSENT")[0].returncode == 2
    done, figures, violations = run(gds, "--cell", "TOP")
    assert done.returncode == 0
    assert figures["lub_farthest_um"] == pytest.approx(15.0, abs=0.01)


def test_layer_missing_from_kit(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    table = tmp_path / "nokit" / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    table.parent.mkdir(parents=True)
    table.write_text(kit.read_text().replace("<name>Metal3.drawing</name>", "<name>Metal3.other</name>"))
    gds = draw(tmp_path / "near.gds", tie(0, 0, 1, 10))
    done, figures, violations = run(gds, env={**os.environ, "PDK_ROOT": str(tmp_path / "nokit")})
    assert done.returncode == 2
    assert "Metal3.drawing" in done.stderr
    done, figures, violations = run(gds, env={**os.environ, "PDK_ROOT": str(tmp_path / "absent")})
    assert done.returncode == 2
