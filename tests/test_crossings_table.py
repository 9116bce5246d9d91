"""Tests of the crossing table."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import crossings_table  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "crossings")


@pytest.fixture
def case(tmp_path):
    """Copy of the known case, free to be damaged."""
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


def run(case):
    """Write the table of a case and return the exit status and the text."""
    target = case / "crossings.rst"
    print(f"writing the table of {case}")
    status = crossings_table.main([str(case / "config.toml"), str(case / "runs"), str(target)])
    return status, target.read_text() if target.exists() else ""


def cells(text, row, second=None):
    """Cells after the first of a table row, found by its first and second cells."""
    lines = text.splitlines()
    for start, line in enumerate(lines):
        if line != f"   * - {row}":
            continue
        found = []
        for following in lines[start + 1:]:
            if not following.startswith("     - "):
                break
            found.append(following[7:])
        if second is None or found[0] == second:
            return found
    raise AssertionError(f"no table row {row} {second or ''}")


def test_known_table(case):
    status, text = run(case)
    assert status == 1
    assert cells(text, "set_pulse_long") == [
        "Set pulse width after a 10 us trigger", "at least 1.5, at most 4 ns",
        "2.552 met", "4.25 missed", "``benches/blocks/edge_detect_pulse.sp``"]
    assert cells(text, "rearm_delay")[2:4] == ["34.79 met", "42.2 met"]
    words = " ".join(text.split())
    assert "revision ``0123abc``" in words
    assert "took 1.5 minutes" in words
    assert "set_pulse_long at ss_cold: 4.25 ns, missed" in words
    assert "signoff sim exited with status 1" in words
    assert "slow-range bench" in words
    assert "slow_ratio" not in words


def test_all_met_passes(case):
    table = case / "runs" / "edge_detect" / "ss_cold" / "signoff" / "spec" / "table.md"
    table.write_text(table.read_text().replace("missed", "met"))
    (case / "runs" / "edge_detect" / "ss_cold" / "exit_status").write_text("0\n")
    status, text = run(case)
    assert status == 0
    assert "Every row was met" in " ".join(text.split())


def test_solver_failure_fails(case):
    log = case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "edge_detect" / "tt" / "run.log"
    log.write_text(log.read_text() + "Warning: gmin stepping failed\nWarning: source stepping failed\n")
    status, text = run(case)
    assert status == 1
    assert cells(text, "set_pulse_long")[2] == "2.552 failed (gmin stepping failed, source stepping failed)"


def test_timestep_fails(case):
    log = case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "edge_detect" / "tt" / "run.log"
    log.write_text(log.read_text() + "doAnalyses: TRAN:  Timestep too small; time = 1e-08\n")
    status, text = run(case)
    assert status == 1
    assert "failed (timestep too small)" in cells(text, "rearm_delay")[2]


def test_ngspice_error_fails(case):
    log = case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "edge_detect" / "tt" / "run.log"
    log.write_text(log.read_text() + "Error: measure  run_rise2  when(WHEN) : out of interval\n")
    status, text = run(case)
    assert status == 1
    assert cells(text, "set_pulse_long")[2] == "2.552 met"
    assert "edge_detect at tt: ngspice log reports 'Error: measure run_rise2 when(WHEN) : out of interval'" \
        in " ".join(text.split())


def test_gmin_stepping_is_counted(case):
    log = case / "runs" / "edge_detect" / "ss_cold" / "signoff" / "spec" / "edge_detect" / "ss_cold" / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" * 2)
    status, text = run(case)
    assert status == 1
    assert cells(text, "edge_detect", "ss_cold")[1:6] == ["1", "3", "gmin stepping in 2", "none", "0"]
    assert cells(text, "edge_detect", "tt")[1:6] == ["0", "2", "direct", "none", "0"]


def test_missing_values_fails(case):
    os.remove(case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "values.csv")
    os.remove(case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "table.md")
    status, text = run(case)
    assert status == 1
    assert cells(text, "set_pulse_long")[2] == "failed (no values.csv; no table.md)"


def test_missing_run_fails(case):
    shutil.rmtree(case / "runs" / "edge_detect" / "tt")
    status, text = run(case)
    assert status == 1
    assert cells(text, "rearm_delay")[2] == "failed (the run left no exit status)"


def test_not_measured_fails(case):
    table = case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 34.787 | ns | tt | 34.787 | 34.787 | met |",
                                               "|  |  |  |  |  | not measured |"))
    status, text = run(case)
    assert status == 1
    assert cells(text, "rearm_delay")[2] == "failed (not measured)"


@pytest.mark.parametrize("name, old, new", [
    ("values.csv", "2.5516", "two point five"),
    ("values.csv", "row,where,value,unit,netlist", "row;where;value"),
    ("values.csv", ",tt,2.5516", ",ss_cold,2.5516"),
    ("values.csv", "rearm_delay,tt,34.787,ns,configured", "rearm_delay,tt,34.787"),
    ("table.md", "| met |", "| fine |"),
    ("table.md", "| Row | Limit |", "| Name | Limit |"),
    ("table.md", "Set pulse width after a 10 us trigger", "Some other row"),
])
def test_garbled_file_fails(case, name, old, new):
    path = case / "runs" / "edge_detect" / "tt" / "signoff" / "spec" / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    status, written = run(case)
    assert status == 2
    assert written == ""


def test_garbled_plan_fails(case):
    (case / "runs" / "plan").write_text("benches/crossings.toml edge_detect\n")
    status, written = run(case)
    assert status == 2
    assert written == ""
