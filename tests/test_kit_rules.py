# Kit rule measurements

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "kit_rules.py"

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, TOPMETAL2 = (8, 0), (10, 0), (134, 0)


def draw(path, shapes):
    """Write a one-cell GDS of (layer, (x1, y1, x2, y2) um) rectangles."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for (number, datatype), (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def measure(*paths):
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        print(f"  {line}")
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = int(value)
    return done.returncode, figures


def nplus(x1, y1, x2, y2):
    return (ACTIV, (x1, y1, x2, y2))


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


@pytest.mark.parametrize("gap, expected", [(19.0, 0), (21.0, 1)])
def test_tie_reach(tmp_path, gap, expected):
    print(f"far edge of an N+ area {gap} um from a tie")
    path = draw(tmp_path / "reach.gds", [nplus(0, 0, 2, 2), *tie(gap, 0, gap + 1, 2)])
    code, figures = measure(path)
    assert code == 0
    assert figures["lub_violations"] == expected


def test_tie_reach_is_euclidean(tmp_path):
    print("far N+ corner 16 um right of and 16 um above a tie's corner, 22.6 um away")
    path = draw(tmp_path / "diagonal.gds", [nplus(0, 0, 1, 1), *tie(-16, -16, -15, -15)])
    assert measure(path)[1]["lub_violations"] == 1


def test_nwell_areas_and_ties_inside_wells_do_not_count(tmp_path):
    print("N+ far from any tie but inside an NWell, and a tie inside an NWell")
    path = draw(tmp_path / "well.gds", [
        nplus(0, 0, 2, 2), (NWELL, (-1, -1, 3, 3)),
        nplus(50, 0, 52, 2), *tie(55, 0, 56, 2), (NWELL, (54, -1, 57, 3)),
    ])
    assert measure(path)[1]["lub_violations"] == 1


@pytest.mark.parametrize("order", ["far first", "near first"])
def test_latchup_counts_each_far_area_in_either_order(tmp_path, order):
    print(f"one near and one far N+ area, {order}")
    near, far = nplus(0, 0, 2, 2), nplus(100, 0, 102, 2)
    areas = [far, near] if order == "far first" else [near, far]
    path = draw(tmp_path / "two.gds", [*areas, *tie(-3, 0, -2, 2)])
    assert measure(path)[1]["lub_violations"] == 1


@pytest.mark.parametrize("space, expected", [(0.23, 1), (0.25, 0)])
def test_wide_metal2_space(tmp_path, space, expected):
    print(f"Metal2 0.5 um wide, 5 um run, neighbour at {space} um")
    path = draw(tmp_path / "metal2.gds", [(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.5 + space, 5, 0.7 + space))])
    assert measure(path)[1]["wide_metal_violations"] == expected


@pytest.mark.parametrize("space, expected", [(0.22, 1), (0.25, 0)])
def test_two_wide_lines_side_by_side(tmp_path, space, expected):
    print(f"two Metal2 lines 0.5 um wide, 100 um run, {space} um apart")
    path = draw(tmp_path / "pair.gds", [(METAL2, (0, 0, 0.5, 100)), (METAL2, (0.5 + space, 0, 1.0 + space, 100))])
    assert measure(path)[1]["wide_metal_violations"] == expected


def test_narrow_metal2_needs_no_wide_space(tmp_path):
    print("Metal2 0.3 um wide, neighbour at 0.23 um")
    path = draw(tmp_path / "narrow.gds", [(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.53, 5, 0.83))])
    assert measure(path)[1]["wide_metal_violations"] == 0


@pytest.mark.parametrize("run, expected", [(0.8, 0), (1.2, 1)])
def test_wide_metal1_run(tmp_path, run, expected):
    print(f"Metal1 0.4 um wide beside a {run} um neighbour at 0.2 um")
    path = draw(tmp_path / "run.gds", [(METAL1, (0, 0, 5, 0.4)), (METAL1, (1, 0.6, 1 + run, 0.8))])
    assert measure(path)[1]["wide_metal_violations"] == expected


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_very_wide_metal1(tmp_path, space, expected):
    print(f"Metal1 12 um wide, 12 um run, neighbour at {space} um")
    path = draw(tmp_path / "plate.gds", [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + space, 0, 13 + space, 12))])
    assert measure(path)[1]["wide_metal_violations"] == expected


@pytest.mark.parametrize("space, expected", [(4.5, 1), (5.5, 0)])
def test_wide_topmetal2(tmp_path, space, expected):
    print(f"TopMetal2 6 um wide, 60 um run, neighbour at {space} um")
    path = draw(tmp_path / "top.gds", [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 6 + space, 60, 8 + space))])
    assert measure(path)[1]["wide_metal_violations"] == expected


@pytest.mark.parametrize("order", ["faulty first", "clean first"])
def test_files_add_up_in_either_order(tmp_path, order):
    print(f"a faulty and a clean layout, {order}")
    faulty = draw(tmp_path / "faulty.gds", [nplus(0, 0, 2, 2), (METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.73, 5, 0.93))])
    clean = draw(tmp_path / "clean.gds", [nplus(0, 0, 2, 2), *tie(3, 0, 4, 2)])
    paths = [faulty, clean] if order == "faulty first" else [clean, faulty]
    code, figures = measure(*paths)
    assert code == 0
    assert figures == {"lub_violations": 1, "wide_metal_violations": 1}


def test_missing_file_fails(tmp_path):
    print("a GDS that is not there")
    code, figures = measure(tmp_path / "missing.gds")
    assert code != 0 and not figures


def test_garbled_file_fails(tmp_path):
    print("a GDS of text")
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    code, figures = measure(path)
    assert code != 0 and not figures


def test_layout_with_two_tops_fails(tmp_path):
    print("a GDS with two top cells")
    layout = db.Layout()
    layout.create_cell("one")
    layout.create_cell("two")
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))
    code, figures = measure(path)
    assert code != 0 and not figures
