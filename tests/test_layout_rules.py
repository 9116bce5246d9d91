"""Tests of the layout rule measurements."""
import math
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)
METALS = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": (50, 0), "Metal5": (67, 0)}


class Drawing:
    """A small layout drawn in um."""

    def __init__(self, top="cdac", dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        target = cell or self.top
        shape = db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu)
        target.shapes(self.layout.layer(*layer)).insert(shape)

    def tie(self, x1, y1, x2, y2, contacted=True, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1, cell)
        if contacted:
            self.box(CONT, x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23, cell)

    def nplus(self, x1, y1, x2, y2, cell=None):
        self.box(ACTIV, x1, y1, x2, y2, cell)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def with_strap(drawing):
    """Add the narrow Metal1 that every measured layout must have."""
    drawing.box(METAL1, -100, -100, -99.8, -98)
    return drawing


def with_tie(drawing):
    """Add the Activ that every measured layout must have, as a lone tie."""
    drawing.tie(-100, 100, -99, 101)
    return drawing


def run(path, *extra):
    done = subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True, timeout=120)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stdout + done.stderr


def measure(drawing, tmp_path, *extra):
    code, figures, text = run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac", *extra)
    assert code == 0, text
    return figures, text


# Substrate tie distance (LU.b)

def tie_bar(drawing):
    """Contacted tie along x = 0 to 1 um, from y = -30 to 30 um."""
    drawing.tie(0, -30, 1, 30)
    return drawing


@pytest.mark.parametrize("far_edge, expected", [(26.0, 25.0), (16.0, 15.0)])
def test_tie_distance_of_one_area(tmp_path, far_edge, expected):
    drawing = with_strap(tie_bar(Drawing()))
    drawing.nplus(far_edge - 4, 0, far_edge, 1)
    figures, text = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(expected, abs=0.005)
    assert ("LU.b violation" in text) == (expected > 20)


@pytest.mark.parametrize("right_first", [True, False])
def test_tie_distance_is_the_worst_of_two(tmp_path, right_first):
    drawing = with_strap(tie_bar(Drawing()))
    right, left = (13.0 - 2, 0, 13.0, 1), (-18.0, 5, -18.0 + 2, 6)
    if not right_first:
        right, left = (19.0 - 2, 0, 19.0, 1), (-12.0, 5, -12.0 + 2, 6)
    for area in (right, left) if right_first else (left, right):
        drawing.nplus(*area)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(18.0, abs=0.005)


def test_tie_distance_is_euclidean(tmp_path):
    # The far corner lies 12 um right of and 16 um above the tie corner, so 20 um straight and 28 um along the axes
    drawing = with_strap(Drawing())
    drawing.tie(0, 0, 1, 1)
    drawing.nplus(12, 16, 13, 17)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(math.hypot(12, 16), abs=0.005)


def test_tie_distance_inside_a_ring(tmp_path):
    # The farthest point is the middle of the area, which is no corner of it
    drawing = with_strap(Drawing())
    drawing.tie(-32, -32, 32, -31)
    drawing.tie(-32, 31, 32, 32)
    drawing.tie(-32, -31, -31, 31)
    drawing.tie(31, -31, 32, 31)
    drawing.nplus(-30, -30, 30, 30)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(31.0, abs=0.005)


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    drawing.nplus(14, 0, 16, 1)
    drawing.box(NWELL, 38, -2, 46, 3)
    drawing.nplus(40, 0, 44, 1)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(15.0, abs=0.005)


def test_uncontacted_and_nwell_p_plus_are_no_ties(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    drawing.nplus(14, 0, 16, 1)
    drawing.tie(17, 0, 18, 1, contacted=False)
    drawing.box(NWELL, 16.5, 2, 19, 5)
    drawing.tie(17, 3, 18, 4)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(15.0, abs=0.005)


def test_p_plus_area_needs_no_tie(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    drawing.nplus(8, 0, 10, 1)
    drawing.tie(40, 0, 44, 1, contacted=False)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(9.0, abs=0.005)


def test_arrayed_units_are_flattened(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    unit = drawing.layout.create_cell("unit")
    drawing.nplus(0, 0, 1, 1, cell=unit)
    step = int(round(4 / drawing.layout.dbu))
    drawing.top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(2000, 0)),
                                        db.Vector(step, 0), db.Vector(0, step), 6, 2))
    # The sixth column ends at x = 23 um, 22 um from the tie
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(22.0, abs=0.005)


def test_no_nplus_prints_zero(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    figures, text = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == 0
    assert "no N+ area outside NWell" in text


def test_nplus_without_any_tie_fails(tmp_path):
    drawing = with_strap(Drawing())
    drawing.nplus(0, 0, 2, 1)
    drawing.tie(5, 0, 6, 1, contacted=False)
    code, figures, text = run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac")
    assert code != 0
    assert "substrate_tie_distance_um" not in figures
    assert "no contacted substrate tie" in text


# Space beside wide lines

def pair(drawing, layer, width, gap, run, neighbour=0.2, length=20.0):
    """A line of the given width and a neighbour beside it over the given run."""
    drawing.box(layer, 0, 0, width, length)
    drawing.box(layer, width + gap, 5, width + gap + neighbour, 5 + run)
    return drawing


@pytest.mark.parametrize("width, gap, run, violations, space", [
    (0.5, 0.20, 2.0, 1, 0.20),
    (0.5, 0.30, 2.0, 0, 0.30),
    (0.5, 0.24, 2.0, 0, 0.24),
    (0.3, 0.20, 2.0, 0, None),
    (0.5, 0.20, 1.0, 0, None),
    (0.5, 0.20, 1.05, 1, 0.20),
])
def test_metal2_wide_space(tmp_path, width, gap, run, violations, space):
    drawing = with_tie(pair(Drawing(), METAL2, width, gap, run))
    with_strap(drawing)
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == violations
    if space is None:
        assert "m2_e_space_um" not in figures
    else:
        assert figures["m2_e_space_um"] == pytest.approx(space, abs=1e-4)


def read_pairs(name):
    """Rows of a pair case file: rule, layer, width, gap, run, violations, space or '-'."""
    rows = []
    with open(os.path.join(CASES, name)) as stream:
        for line in stream:
            fields = line.split("#")[0].split()
            if not fields:
                continue
            rule, layer, width, gap, run, violations, space = fields
            rows.append(pytest.param(rule, METALS[layer], float(width), float(gap), float(run), int(violations),
                                     None if space == "-" else float(space), id=f"{rule}-{width}-{gap}-{run}"))
    return rows


@pytest.mark.parametrize("rule, layer, width, gap, run, violations, space", read_pairs("wide_space_pairs.txt"))
def test_wide_space_of_each_metal(tmp_path, rule, layer, width, gap, run, violations, space):
    print(f"{rule}: {width} um line, neighbour {gap} um away over {run} um")
    drawing = with_strap(with_tie(pair(Drawing(), layer, width, gap, run)))
    figures, text = measure(drawing, tmp_path)
    name = f"{rule.lower().replace('.', '_')}_space_um"
    assert figures["wide_space_violations"] == violations
    assert (f"{rule} violation" in text) == (violations > 0)
    if space is None:
        assert name not in figures
    else:
        assert figures[name] == pytest.approx(space, abs=1e-4)


@pytest.mark.parametrize("layer, violations", [(METAL1, 0), (METAL2, 1)])
def test_metal1_and_metal2_bounds_differ(tmp_path, layer, violations):
    drawing = with_tie(pair(Drawing(), layer, 0.5, 0.23, 2.0))
    with_strap(drawing)
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == violations


def test_metal1_wide_space_fails(tmp_path):
    drawing = with_tie(pair(Drawing(), METAL1, 0.35, 0.20, 2.0))
    figures, text = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == 1
    assert figures["m1_e_space_um"] == pytest.approx(0.20, abs=1e-4)
    assert "M1.e violation: Metal1 (8/0)" in text


@pytest.mark.parametrize("left_first", [True, False])
def test_wide_space_is_the_worst_of_two(tmp_path, left_first):
    drawing = with_strap(with_tie(Drawing()))
    drawing.box(METAL2, 0, 0, 0.5, 20)
    left, right = (-0.25 - 0.2, 2, -0.25, 6), (0.5 + 0.30, 8, 0.5 + 0.30 + 0.2, 12)
    if not left_first:
        left, right = (-0.30 - 0.2, 2, -0.30, 6), (0.5 + 0.25, 8, 0.5 + 0.25 + 0.2, 12)
    for line in (left, right) if left_first else (right, left):
        drawing.box(METAL2, *line)
    figures, _ = measure(drawing, tmp_path)
    assert figures["m2_e_space_um"] == pytest.approx(0.25, abs=1e-4)
    assert figures["wide_space_violations"] == 0


def test_two_wide_lines_too_close(tmp_path):
    drawing = with_strap(with_tie(Drawing()))
    drawing.box(METAL2, 0, 0, 0.5, 10)
    drawing.box(METAL2, 0.7, 0, 1.2, 10)
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == 1
    assert figures["m2_e_space_um"] == pytest.approx(0.20, abs=1e-4)


def test_notch_in_a_wide_line(tmp_path):
    drawing = with_strap(with_tie(Drawing()))
    outline = [(0, 0), (2, 0), (2, 5), (1.2, 5), (1.2, 1), (1.0, 1), (1.0, 5), (0, 5)]
    polygon = db.DPolygon([db.DPoint(x, y) for x, y in outline]).to_itype(drawing.layout.dbu)
    drawing.top.shapes(drawing.layout.layer(*METAL2)).insert(polygon)
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == 1
    assert figures["m2_e_space_um"] == pytest.approx(0.20, abs=1e-4)


@pytest.mark.parametrize("width, gap, run, violations", [
    (12.0, 0.50, 12.0, 1),
    (12.0, 0.70, 12.0, 0),
    (12.0, 0.50, 8.0, 0),
    (8.0, 0.50, 12.0, 0),
])
def test_metal3_very_wide_space(tmp_path, width, gap, run, violations):
    drawing = with_strap(with_tie(pair(Drawing(), METAL3, width, gap, run)))
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == violations
    if width > 10 and run > 10:
        assert figures["m3_f_space_um"] == pytest.approx(gap, abs=1e-4)
    assert figures["m3_e_space_um"] == pytest.approx(gap, abs=1e-4)


@pytest.mark.parametrize("width, gap, run, violations", [
    (6.0, 4.0, 60.0, 1),
    (6.0, 5.5, 60.0, 0),
    (6.0, 4.0, 40.0, 0),
    (4.0, 4.0, 60.0, 0),
])
def test_topmetal2_wide_space(tmp_path, width, gap, run, violations):
    drawing = with_strap(with_tie(pair(Drawing(), TOPMETAL2, width, gap, run, neighbour=2.0, length=80.0)))
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == violations
    if width > 5 and run > 50:
        assert figures["tm2_br_space_um"] == pytest.approx(gap, abs=1e-4)
    else:
        assert "tm2_br_space_um" not in figures


def test_topmetal2_inside_inductor_is_not_wide(tmp_path):
    drawing = with_strap(with_tie(pair(Drawing(), TOPMETAL2, 6.0, 4.0, 60.0, neighbour=2.0, length=80.0)))
    drawing.box(IND, -5, -5, 20, 85)
    figures, _ = measure(drawing, tmp_path)
    assert figures["wide_space_violations"] == 0


def test_coarse_database_unit(tmp_path):
    drawing = with_strap(tie_bar(Drawing(dbu=0.005)))
    drawing.nplus(12, 0, 16, 1)
    pair(drawing, METAL2, 0.5, 0.20, 2.0)
    figures, _ = measure(drawing, tmp_path)
    assert figures["substrate_tie_distance_um"] == pytest.approx(15.0, abs=0.01)
    assert figures["m2_e_space_um"] == pytest.approx(0.20, abs=1e-4)
    assert figures["wide_space_violations"] == 1


# Inputs that cannot be measured

def assert_refused(code, figures, text, words):
    assert code != 0
    assert figures == {}
    assert words in text


def test_missing_file_fails(tmp_path):
    assert_refused(*run(tmp_path / "absent.gds"), "no layout file")


def test_garbled_file_fails():
    assert_refused(*run(os.path.join(CASES, "garbled_layout.txt")), "not a GDS stream")


def test_truncated_gds_fails(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    for index in range(200):
        drawing.box(METAL2, index, 40, index + 0.5, 50)
    whole = open(drawing.write(tmp_path / "whole.gds"), "rb").read()
    (tmp_path / "cut.gds").write_bytes(whole[:len(whole) // 2])
    assert_refused(*run(tmp_path / "cut.gds", "--top", "cdac"), "cannot be read")


def test_missing_top_cell_fails(tmp_path):
    drawing = with_strap(tie_bar(Drawing(top="idac_unit")))
    assert_refused(*run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac"), "has no cell cdac")


def test_two_top_cells_need_a_name(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    drawing.layout.create_cell("spare")
    assert_refused(*run(drawing.write(tmp_path / "layout.gds")), "2 top cells")


def test_layout_without_metal_fails(tmp_path):
    drawing = tie_bar(Drawing())
    drawing.nplus(4, 0, 5, 1)
    code, figures, text = run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac")
    assert_refused(code, figures, text, "nothing on Metal1")
    assert "no shapes on Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0, TopMetal2 134/0" in text


def test_layout_without_activ_fails(tmp_path):
    drawing = with_strap(Drawing())
    assert_refused(*run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac"), "nothing on Activ")


def test_netlist_of_the_same_cell_passes(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    figures, _ = measure(drawing, tmp_path, "--netlist", os.path.join(CASES, "cdac_netlist.spice"))
    assert figures["substrate_tie_distance_um"] == 0


def test_netlist_of_another_cell_fails(tmp_path):
    drawing = with_strap(tie_bar(Drawing()))
    path = drawing.write(tmp_path / "layout.gds")
    code, figures, text = run(path, "--top", "cdac", "--netlist", os.path.join(CASES, "idac_unit_netlist.spice"))
    assert_refused(code, figures, text, "defines no subcircuit cdac")
