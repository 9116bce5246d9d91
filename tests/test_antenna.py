"""Tests of the antenna rule bench."""
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "antenna.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0)
RECOG_DIODE = (99, 31)

# 0.45 um long and 0.5 um wide, as the small cdac switches
GATE_AREA = 0.45 * 0.5
RUN_WIDTH = 0.4


class Drawing:
    """A small layout drawn in um."""

    def __init__(self, top="cdac"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2).to_itype(self.layout.dbu))

    def gate(self, x, y, metal1_run, metal2_run=0.0):
        """A gate with its poly contacted to a Metal1 run, and a Metal2 run on top if asked."""
        self.box(ACTIV, x, y, x + 1.45, y + 0.5)
        self.box(GATPOLY, x + 0.5, y - 0.3, x + 0.95, y + 1.5)
        self.box(CONT, x + 0.645, y + 1.22, x + 0.805, y + 1.38)
        self.box(METAL1, x + 0.5, y + 1.1, x + 0.5 + metal1_run, y + 1.1 + RUN_WIDTH)
        if metal2_run:
            self.box(VIA1, x + 0.6, y + 1.205, x + 0.79, y + 1.395)
            self.box(METAL2, x + 0.5, y + 1.1, x + 0.5 + metal2_run, y + 1.1 + RUN_WIDTH)

    def diode(self, x, y):
        """The kit's N+ antenna diode, 0.6 um square, contacted to Metal1."""
        self.box(ACTIV, x, y, x + 0.6, y + 0.6)
        self.box(RECOG_DIODE, x - 0.1, y - 0.1, x + 0.7, y + 0.7)
        self.box(CONT, x + 0.22, y + 0.22, x + 0.38, y + 0.38)
        self.box(METAL1, x + 0.1, y + 0.1, x + 0.5, y + 0.5)

    def write(self, path):
        self.layout.write(str(path))
        return str(path)


def run(path, *extra, env=None):
    done = subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True,
                          timeout=120, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stdout + done.stderr


def measure(drawing, tmp_path):
    code, figures, text = run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac")
    assert code == 0, text
    return figures["antenna_violations"], text


def ratios(text):
    return [float(value) for value in re.findall(r"violation at .*, ratio (\S+) against 200", text)]


def metal1_ratio(run_length):
    return RUN_WIDTH * run_length / GATE_AREA


# The kit's deck on small layouts

def test_long_run_on_a_small_gate_violates(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 150.0)
    count, text = measure(drawing, tmp_path)
    assert count == 1
    assert "Ant.b violation at (0.500, 0.000) to (0.950, 0.500) um, from Metal1 to TopMetal2" in text
    assert ratios(text) == [pytest.approx(metal1_ratio(150.0), abs=0.5)]


def test_short_run_is_clean(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 100.0)
    count, text = measure(drawing, tmp_path)
    assert count == 0
    assert "violation at" not in text


def test_antenna_diode_protects_the_gate(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 150.0)
    drawing.diode(10.0, 1.0)
    count, _ = measure(drawing, tmp_path)
    assert count == 0


def test_ratio_adds_up_over_the_layers(tmp_path):
    # Either run alone is under the limit, both together are over it from Metal2 on
    drawing = Drawing()
    drawing.gate(0, 0, 100.0, metal2_run=80.0)
    count, text = measure(drawing, tmp_path)
    assert count == 1
    assert "from Metal2 to TopMetal2" in text
    assert ratios(text) == [pytest.approx(metal1_ratio(180.0), abs=0.5)]


def test_each_gate_counts_once(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 300.0)
    drawing.gate(0, 10, 150.0)
    drawing.gate(0, 20, 50.0)
    count, text = measure(drawing, tmp_path)
    assert count == 2
    assert sorted(ratios(text)) == [pytest.approx(metal1_ratio(150.0), abs=0.5),
                                    pytest.approx(metal1_ratio(300.0), abs=0.5)]


# Reports from a stand-in deck

def stand_in_kit(tmp_path):
    deck = tmp_path / "kit" / "fake" / "libs.tech" / "klayout" / "tech" / "drc"
    deck.mkdir(parents=True)
    shutil.copyfile(os.path.join(CASES, "antenna_stand_in_deck.py"), deck / "run_drc.py")
    return str(tmp_path / "kit")


def run_stand_in(tmp_path, report, *extra, exit_code=0, finished=True, signoff_dir=None):
    drawing = Drawing()
    drawing.gate(0, 0, 10.0)
    env = dict(os.environ, PDK_ROOT=stand_in_kit(tmp_path), ANTENNA_CASE_EXIT=str(exit_code),
               ANTENNA_CASE_FINISHED="1" if finished else "0",
               ANTENNA_CASE_REPORT=report if report == "none" else os.path.join(CASES, report))
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac", "--kit", "fake", *extra, env=env)


def test_cumulative_layers_are_one_violation(tmp_path):
    code, figures, text = run_stand_in(tmp_path, "antenna_two_gates.lyrdb", exit_code=1)
    assert code == 0, text
    assert figures == {"antenna_violations": 3}
    assert "5 markers, 3 violations" in text
    assert "Ant.b violation at (10.000, 20.000) to (10.450, 20.500) um, from Metal3 to Metal4, ratio 410.0 against 200" in text
    assert "Ant.b violation at (-30.000, -5.000) to (-29.550, -4.500) um, from Metal3 to Metal4, ratio 630.0 against 200" in text
    assert "Ant.a violation at (50.000, 50.000) to (51.000, 51.000) um\n" in text


def test_run_folder_under_signoff_dir(tmp_path):
    code, figures, text = run_stand_in(tmp_path, "antenna_two_gates.lyrdb", exit_code=1, signoff_dir=tmp_path / "run")
    assert code == 0, text
    assert (tmp_path / "run" / "antenna" / "layout_cdac_antenna.lyrdb").is_file()


def assert_refused(code, figures, text, words):
    assert code != 0
    assert figures == {}
    assert words in text


@pytest.mark.parametrize("report, words", [
    ("antenna_garbled.lyrdb", "cannot be read"),
    ("antenna_no_items.lyrdb", "has no list of items"),
    ("antenna_unknown_rule.lyrdb", "rule 'Ant.z', which the report does not list"),
    ("antenna_bad_shape.lyrdb", "has a shape that cannot be read"),
])
def test_unreadable_report_fails(tmp_path, report, words):
    assert_refused(*run_stand_in(tmp_path, report, exit_code=1), words)


def test_missing_report_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "none"), "wrote no report")


def test_deck_that_stops_early_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "antenna_no_markers.lyrdb", exit_code=1, finished=False),
                   "stopped before its last rule")


def test_deck_failure_with_an_empty_report_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "antenna_no_markers.lyrdb", exit_code=1), "has no marker")


def test_deck_crash_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "antenna_no_markers.lyrdb", exit_code=3), "exited with 3")


def test_clean_report_prints_zero(tmp_path):
    code, figures, text = run_stand_in(tmp_path, "antenna_no_markers.lyrdb")
    assert code == 0, text
    assert figures == {"antenna_violations": 0}


# Inputs that cannot be checked

def test_missing_layout_fails(tmp_path):
    assert_refused(*run(tmp_path / "absent.gds", "--top", "cdac"), "no layout file")


def test_garbled_layout_fails():
    assert_refused(*run(os.path.join(CASES, "garbled_layout.txt"), "--top", "cdac"), "not a GDS stream")


def test_missing_top_cell_fails(tmp_path):
    drawing = Drawing(top="idac_array")
    drawing.gate(0, 0, 10.0)
    assert_refused(*run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac"), "has no cell cdac")


def test_netlist_of_the_same_cell_passes(tmp_path):
    code, figures, text = run_stand_in(tmp_path, "antenna_no_markers.lyrdb", "--netlist",
                                       os.path.join(CASES, "cdac_netlist.spice"))
    assert code == 0, text
    assert figures == {"antenna_violations": 0}


def test_netlist_of_another_cell_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "antenna_no_markers.lyrdb", "--netlist",
                                 os.path.join(CASES, "idac_unit_netlist.spice")), "defines no subcircuit cdac")


def test_missing_netlist_fails(tmp_path):
    assert_refused(*run_stand_in(tmp_path, "antenna_no_markers.lyrdb", "--netlist", str(tmp_path / "absent.spice")),
                   "no netlist file")


def test_wrong_kit_fails(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 10.0)
    assert_refused(*run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac", "--kit", "nokit"),
                   "no antenna deck")


def test_unset_kit_root_fails(tmp_path):
    drawing = Drawing()
    drawing.gate(0, 0, 10.0)
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_refused(*run(drawing.write(tmp_path / "layout.gds"), "--top", "cdac", env=env), "PDK_ROOT is not set")
