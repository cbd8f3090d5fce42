import pathlib
import re
import subprocess
import sys

import gdstk
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV = 1
CONT = 6
METAL1 = 8
METAL2 = 10
PSD = 14
METAL3 = 30
NWELL = 31
TOPMETAL2 = 134


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))


def tie(cell, x0, y0, metal=True, well=False):
    box(cell, ACTIV, x0, y0, x0 + 1, y0 + 1)
    box(cell, PSD, x0 - 0.1, y0 - 0.1, x0 + 1.1, y0 + 1.1)
    box(cell, CONT, x0 + 0.42, y0 + 0.42, x0 + 0.58, y0 + 0.58)
    if metal:
        box(cell, METAL1, x0 + 0.3, y0 + 0.3, x0 + 0.7, y0 + 0.7)
    if well:
        box(cell, NWELL, x0 - 1, y0 - 1, x0 + 2, y0 + 2)


def write(tmp_path, build, name="top"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    build(cell)
    path = tmp_path / "case.gds"
    library.write_gds(path)
    return path


def run(path, top="top", extra=()):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *extra],
                            capture_output=True, text=True)
    return result


def figures(path):
    result = run(path)
    assert result.returncode == 0, result.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return int(found["lu_b_violations"]), int(found["wide_spacing_violations"])


# latch-up: the far edge of the n+ strip lies 19.9 or 20.1 um beyond the tie's edge
@pytest.mark.parametrize("reach, expected", [(19.9, 0), (20.1, 1)])
def test_latchup_distance(tmp_path, reach, expected):
    def build(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 10, 0, 1 + reach, 1)

    assert figures(write(tmp_path, build)) == (expected, 0)


def test_latchup_distance_is_euclidean(tmp_path):
    def build(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 15, 15, 16, 16)

    assert figures(write(tmp_path, build)) == (1, 0)


def test_latchup_tie_needs_metal(tmp_path):
    def build(cell):
        tie(cell, 0, 0, metal=False)
        box(cell, ACTIV, 5, 0, 6, 1)

    assert figures(write(tmp_path, build)) == (1, 0)


def test_latchup_tie_in_well_is_no_tie(tmp_path):
    def build(cell):
        tie(cell, 0, 0, well=True)
        box(cell, ACTIV, 5, 0, 6, 1)

    assert figures(write(tmp_path, build)) == (1, 0)


def test_latchup_ignores_active_in_well(tmp_path):
    def build(cell):
        box(cell, ACTIV, 40, 0, 41, 1)
        box(cell, NWELL, 39, -1, 42, 2)

    assert figures(write(tmp_path, build)) == (0, 0)


def test_latchup_counts_each_remote_area(tmp_path):
    def build(cell):
        tie(cell, 0, 0)
        box(cell, ACTIV, 30, 0, 31, 1)
        box(cell, ACTIV, 0, 30, 1, 31)
        box(cell, ACTIV, 5, 0, 6, 1)

    assert figures(write(tmp_path, build)) == (2, 0)


def pair(cell, layer, width, length, space, other_width):
    box(cell, layer, 0, 0, width, length)
    box(cell, layer, width + space, 0, width + space + other_width, length)


# metal1 beside a 0.31 um line over 1.1 um needs 0.22 um
@pytest.mark.parametrize("space, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, space, expected):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, space, 0.2))) \
        == (0, expected)


def test_metal1_short_run(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 0.9, 0.21, 0.2))) == (0, 0)


def test_metal1_line_not_wide(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL1, 0.3, 1.1, 0.21, 0.2))) == (0, 0)


def test_metal1_wide_line_on_either_side(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL1, 0.2, 1.1, 0.21, 0.31))) == (0, 1)


def test_metal1_two_wide_lines_one_gap(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.31))) == (0, 1)


# metal2 uses its own width and space
@pytest.mark.parametrize("width, space, expected", [(0.4, 0.23, 1), (0.4, 0.25, 0), (0.35, 0.21, 0)])
def test_metal2_wide_line(tmp_path, width, space, expected):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL2, width, 1.1, space, 0.2))) \
        == (0, expected)


# metal3 beside a line wider than 10 um over a run above 10 um needs 0.6 um
@pytest.mark.parametrize("space, expected", [(0.59, 1), (0.61, 0)])
def test_metal3_very_wide_line(tmp_path, space, expected):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL3, 10.1, 11, space, 0.2))) \
        == (0, expected)


def test_metal3_very_wide_short_run(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, METAL3, 10.1, 9, 0.59, 0.2))) == (0, 0)


# topmetal2 beside a line wider than 5 um over a run above 50 um needs 5 um
@pytest.mark.parametrize("space, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2_wide_line(tmp_path, space, expected):
    assert figures(write(tmp_path, lambda cell: pair(cell, TOPMETAL2, 5.1, 51, space, 2))) \
        == (0, expected)


def test_topmetal2_short_run(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, TOPMETAL2, 5.1, 49, 4.9, 2))) == (0, 0)


def test_rule_layer_is_its_own(tmp_path):
    assert figures(write(tmp_path, lambda cell: pair(cell, TOPMETAL2 - 1, 5.1, 51, 4.9, 2))) \
        == (0, 0)


def test_notch_in_one_shape(tmp_path):
    def build(cell):
        box(cell, METAL1, 0, 0, 0.31, 1.1)
        box(cell, METAL1, 0.52, 0, 0.72, 1.1)
        box(cell, METAL1, 0, 1.1, 0.72, 1.4)

    assert figures(write(tmp_path, build)) == (0, 1)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.2))
    path.write_bytes(path.read_bytes()[:70])
    result = run(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_missing_top_cell_fails(tmp_path):
    path = write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.2), name="other")
    result = run(path)
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_netlist_of_the_top_cell(tmp_path):
    path = write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.2))
    netlist = tmp_path / "top.spice"
    netlist.write_text("* extracted\n.subckt top a b\n.ends top\n")
    result = run(path, extra=("--netlist", str(netlist)))
    assert result.returncode == 0, result.stderr
    assert "wide_spacing_violations = 1" in result.stdout


@pytest.mark.parametrize("text", [".subckt other a b\n.ends other\n", ""])
def test_netlist_of_another_cell_fails(tmp_path, text):
    path = write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.2))
    netlist = tmp_path / "other.spice"
    netlist.write_text(text)
    result = run(path, extra=("--netlist", str(netlist)))
    assert result.returncode != 0
    assert "violations" not in result.stdout


def test_missing_netlist_fails(tmp_path):
    path = write(tmp_path, lambda cell: pair(cell, METAL1, 0.31, 1.1, 0.21, 0.2))
    result = run(path, extra=("--netlist", str(tmp_path / "absent.spice")))
    assert result.returncode != 0
    assert "violations" not in result.stdout
