"""Tests of the results table writer."""
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture
def cases(tmp_path, monkeypatch):
    for name in ("results_limits.toml", "results_config.toml", "results_values.csv", "results_garbled.csv"):
        shutil.copy(os.path.join(CASES, name), tmp_path)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def rows_of(lines):
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in lines[2:]}


def test_known_table(cases):
    config = results_table.load_config("results_config.toml")
    values = results_table.read_values("results_values.csv")
    rows = rows_of(results_table.table(config, values, {"ratio": "slow bench not converged"}))
    assert rows["Trigger to end"][1:4] == ["13.9", "ss_hot", "11.4"]
    assert rows["Trigger to end"][-1].startswith("met")
    assert rows["Peak level"][1:3] == ["96.5", "ss_hot"]
    assert rows["Fast width"][1:3] == ["11.7", "ss_cold"]
    assert rows["Fast width"][-1].startswith("missed")
    assert rows["Fast width"][5] == "schematic, extracted cdac"
    assert rows["Slow ratio"][1] == "not measured"
    assert "slow bench not converged" in rows["Slow ratio"][-1]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    found = [("a", 3.0, "configured"), ("b", 7.0, "configured")][::order]
    assert results_table.worst({"name": "x", "max": 5}, found)[0] == "b"
    assert results_table.worst({"name": "x", "min": 5}, found)[0] == "a"


def test_limit_and_status_sides():
    assert results_table.status({"max": 14}, 14.5) == "missed"
    assert results_table.status({"max": 14}, 13.5) == "met"
    assert results_table.status({"min": 95}, 94.0) == "missed"
    assert results_table.limit_text({"min": 8.5, "max": 11.5, "unit": "ns"}) == "8.5 to 11.5 ns"


def test_block_is_replaced_once(cases):
    text = f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n"
    new = results_table.replace_block(text, "new\n")
    assert "old" not in new and "new" in new and new.endswith("tail\n")
    with pytest.raises(ValueError):
        results_table.replace_block("no block here", "new\n")


def test_garbled_values_fail(cases):
    with pytest.raises(ValueError, match="not a number"):
        results_table.read_values("results_garbled.csv")
    with open("short.csv", "w") as stream:
        stream.write("row,where,value,unit,netlist\ndelay,tt\n")
    with pytest.raises(ValueError, match="fields"):
        results_table.read_values("short.csv")


def test_missing_files_fail(cases):
    with pytest.raises(ValueError):
        results_table.read_values("none.csv")
    with pytest.raises(ValueError):
        results_table.load_config("none.toml")
    with pytest.raises(SystemExit):
        results_table.main(["--config", "results_config.toml", "--run", "x"])


def test_corner_of_run_names():
    assert results_table.corner_of("tt temp=70") == "tt"
    assert results_table.corner_of("tt sample 17") == "tt"
    assert results_table.corner_of("ss_hot") == "ss_hot"
    assert results_table.corner_of("ss_cold_temp_70") == "ss_cold"


def test_views_of_model_logic_and_flow_figures():
    config = {"cell": [{"name": "cdac", "layout": "build/layout/cdac.gds"}, {"name": "idac"}]}
    assert results_table.view(config, "", "model.agreement_pct") == "model against schematic, extracted cdac"
    assert results_table.view(config, "", "model.inl_lsb") == "model"
    assert results_table.view(config, "", "logic.failures") == "RTL in Icarus, model as plant"
    assert results_table.view(config, "", "flow.setup_slack_ns") == "routed gates, OpenROAD"
    assert results_table.view(config, "", "trim.error_pct") == "schematic, extracted cdac"
    assert results_table.view(config, "layout", "cdac.dnl") == "extracted layout"
