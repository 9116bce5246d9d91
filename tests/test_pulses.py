"""Tests of the pulse measurements."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pulses  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 3.3
TRIGGERS = [2e-6, 4.5e-6, 8e-6, 8.997e-6, 9.01e-6, 11e-6, 12.2e-6, 14.5e-6, 17.6e-6, 21e-6, 24.5e-6]
# site and width of the pulse that each trigger starts
PLAN = {0: (0, 1.0e-6), 1: (1, 1.0e-6), 2: (2, 1.0e-6), 5: (3, 1.0e-6), 6: (3, 1.0e-6),
        7: (0, 2.016e-6), 8: (1, 1.984e-6), 9: (2, 1.984e-6)}


def square(time, start, length, high=VDD, edge=1e-9):
    """Trapezoid pulse with linear edges."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - length) / edge, 0, 1)
    return high * (rise - fall)


def main_signals(plan=PLAN, triggers=TRIGGERS):
    time = np.linspace(0, 25.5e-6, 510001)
    sites = [np.zeros_like(time) for _ in range(4)]
    for index, (site, length) in plan.items():
        sites[site] += square(time, triggers[index] + 5e-9, length)
    trigger = sum(square(time, moment, 5e-9) for moment in triggers)
    return time, sites, trigger


def test_crossings_known_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 2.0, 0.0, 2.0])
    found = pulses.crossings(time, value, 1.0)
    assert [direction for _, direction in found] == [1, -1, 1]
    assert found[0][0] == pytest.approx(0.5)
    assert found[1][0] == pytest.approx(1.5)
    assert found[2][0] == pytest.approx(2.5)


def test_pulse_width_known_answer():
    time = np.linspace(0, 10e-6, 100001)
    value = square(time, 1e-6, 2e-6)
    found = pulses.pulses(time, value, VDD / 2)
    assert len(found) == 1
    assert pulses.width(found[0]) == pytest.approx(2e-6, rel=1e-3)


def test_inverted_pulse_is_not_read_as_the_pulse():
    time = np.linspace(0, 10e-6, 100001)
    value = VDD - square(time, 1e-6, 2e-6)
    found = pulses.pulses(time, value, VDD / 2)
    assert found[0][1] == pytest.approx(1e-6 + 0.5e-9, abs=1e-9)
    assert found[-1][1] is None


def test_unfinished_pulse_has_no_width():
    time = np.linspace(0, 10e-6, 1001)
    found = pulses.pulses(time, square(time, 5e-6, 20e-6), VDD / 2)
    with pytest.raises(pulses.MeasureError):
        pulses.width(found[0])


def test_main_sequence_passes():
    time, sites, trigger = main_signals()
    figures, flags = pulses.check_main(time, sites, trigger, VDD)
    assert figures["pulse_ok"] == 1, [name for name, ok in flags.items() if not ok]
    assert figures["width_w1_us"] == pytest.approx(1.0, rel=1e-3)
    assert figures["width_w7_us"] == pytest.approx(1.984, rel=1e-3)


def test_extra_pulse_fails():
    plan = dict(PLAN)
    plan[4] = (2, 0.5e-6)
    time, sites, trigger = main_signals(plan)
    figures, flags = pulses.check_main(time, sites, trigger, VDD)
    assert figures["pulse_ok"] == 0
    assert not flags["site2_count"]


@pytest.mark.parametrize("first, second", [(1.0e-6, 1.01e-6), (1.01e-6, 1.0e-6)])
def test_trigger_width_dependence_fails_both_ways(first, second):
    plan = dict(PLAN)
    plan[0] = (0, first)
    plan[1] = (1, second)
    time, sites, trigger = main_signals(plan)
    figures, flags = pulses.check_main(time, sites, trigger, VDD)
    assert figures["pulse_ok"] == 0
    assert not flags["trigger_width"]


def test_code_scaling_off_by_two_fails():
    plan = dict(PLAN)
    plan[9] = (2, 0.992e-6)
    plan[8] = (1, 0.992e-6)
    time, sites, trigger = main_signals(plan)
    figures, flags = pulses.check_main(time, sites, trigger, VDD)
    assert figures["pulse_ok"] == 0
    assert not flags["code_64"]


def test_pulse_on_unselected_site_fails():
    time, sites, trigger = main_signals()
    sites[3] = sites[3] + square(time, 2e-6 + 5e-9, 1e-6, high=0.6)
    figures, flags = pulses.check_main(time, sites, trigger, VDD)
    assert figures["pulse_ok"] == 0
    assert not flags["site3_quiet"]


def test_missing_trigger_is_an_error():
    time, sites, trigger = main_signals(triggers=TRIGGERS)
    trigger = trigger * (time < 24e-6)
    with pytest.raises(pulses.MeasureError):
        pulses.check_main(time, sites, trigger, VDD)


def test_missing_file_fails(tmp_path, capsys):
    assert pulses.main(["main", str(tmp_path / "none.txt"), "--vdd", "3.3"]) == 1
    assert "pulse_ok" not in capsys.readouterr().out


def test_garbled_file_fails(capsys):
    assert pulses.main(["main", os.path.join(CASES, "garbled_sites.txt"), "--vdd", "3.3"]) == 1
    assert "pulse_ok" not in capsys.readouterr().out


def test_wrong_column_count_fails(capsys):
    assert pulses.main(["main", os.path.join(CASES, "three_columns_sites.txt"), "--vdd", "3.3"]) == 1
    assert "pulse_ok" not in capsys.readouterr().out


def test_written_file_round_trip(tmp_path, capsys):
    time, sites, trigger = main_signals()
    columns = []
    for signal in sites + [trigger]:
        columns += [time, signal]
    path = tmp_path / "main_sites.txt"
    np.savetxt(path, np.column_stack(columns)[::5])
    assert pulses.main(["main", str(path), "--vdd", "3.3"]) == 0
    assert "pulse_ok = 1" in capsys.readouterr().out
