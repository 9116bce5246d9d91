"""Tests of the simulation cost table"""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_cost  # noqa: E402


def make_run(folder, bench, run, seconds, log_text="done\n", name="run.log"):
    """Write one run folder whose log is the given seconds younger than its command."""
    path = folder / "spec" / bench / run
    path.mkdir(parents=True)
    command = path / (name + ".cmd")
    log = path / name
    command.write_text("ngspice -b run.sp\n")
    log.write_text(log_text)
    os.utime(command, (1000.0, 1000.0))
    os.utime(log, (1000.0 + seconds, 1000.0 + seconds))


def test_seconds_and_steps_of_known_runs(tmp_path):
    make_run(tmp_path, "trim", "tt", 300, "fit at cdac 165: width 8.7E-07 s in 1205 steps\n"
             "code 16 width_us = 7.9 error_code_pct = -0.5 steps = 1192\n"
             "slow_steps127 = 3.6010000000e+03\n")
    make_run(tmp_path, "trim", "tt_sample_1", 100)
    make_run(tmp_path, "fast", "tt", 40)
    times = run_cost.run_times(str(tmp_path))
    assert sorted(times) == ["fast", "trim"]
    assert [round(run[1]) for run in times["trim"]] == [300, 100]
    assert times["trim"][0][2] == [1205, 1192, 3601]
    text = run_cost.table(times)
    lines = text.splitlines()
    assert lines[2].startswith("| trim | 2 | 400 | 300 (tt) | 1,192 to 3,601 |")
    assert lines[3].startswith("| fast | 1 | 40 | 40 (tt) | not printed |")
    assert lines[4] == "| all | 3 | 440 | | |"


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path, "main", "a_first", 50)
    make_run(tmp_path, "main", "b_second", 70)
    assert "70 (b_second)" in run_cost.table(run_cost.run_times(str(tmp_path)))
    other = tmp_path / "other"
    other.mkdir()
    make_run(other, "main", "a_first", 70)
    make_run(other, "main", "b_second", 50)
    assert "70 (a_first)" in run_cost.table(run_cost.run_times(str(other)))


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError):
        run_cost.run_times(str(tmp_path / "absent"))


def test_run_without_log_fails(tmp_path):
    path = tmp_path / "spec" / "trim" / "tt"
    path.mkdir(parents=True)
    (path / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(ValueError):
        run_cost.run_times(str(tmp_path))


def test_log_older_than_command_fails(tmp_path):
    make_run(tmp_path, "trim", "tt", -5)
    with pytest.raises(ValueError):
        run_cost.run_times(str(tmp_path))


def test_page_needs_one_pair_of_markers():
    block = "| x |"
    page = f"head\n{run_cost.BEGIN}\nold\n{run_cost.END}\ntail\n"
    assert run_cost.replace_block(page, block) == f"head\n{run_cost.BEGIN}\n| x |\n{run_cost.END}\ntail\n"
    with pytest.raises(ValueError):
        run_cost.replace_block("no markers", block)
    with pytest.raises(ValueError):
        run_cost.replace_block(f"{run_cost.END}\n{run_cost.BEGIN}\n", block)


def test_command_bench_log_counts(tmp_path):
    make_run(tmp_path, "model", "tt", 130, name="command.log")
    make_run(tmp_path, "model", "ss_hot", 125, name="command.log")
    times = run_cost.run_times(str(tmp_path))
    assert [round(run[1]) for run in times["model"]] == [125, 130]
    assert run_cost.table(times).splitlines()[2] == "| model | 2 | 255 | 130 (tt) | not printed |"


def test_command_bench_without_its_command_fails(tmp_path):
    make_run(tmp_path, "flow", "tt", 100, name="command.log")
    os.remove(tmp_path / "spec" / "flow" / "tt" / "command.log.cmd")
    with pytest.raises(ValueError):
        run_cost.run_times(str(tmp_path))
