"""Tests of the MIM merge of the extracted capacitor DAC"""
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_mim  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "merge_mim.py")


def read_case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


def capacitors(text):
    """Top, bottom, width and length in metres of each MIM line."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if "cap_cmim" in words:
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (words[1], words[2], merge_mim.number(values["w"]), merge_mim.number(values["l"]))
    return found


def test_slices_keep_area_and_perimeter():
    text, units, merged = merge_mim.merge(read_case("mim_slices.spice"))
    assert (units, merged) == (7, 3)
    found = capacitors(text)
    assert sorted(found) == ["X1", "X2", "X4"]

    # five units on bot1, one of them written with m=2
    top, bottom, width, length = found["X1"]
    assert (top, bottom) == ("RAMP", "bot1")
    assert width * length == pytest.approx(5 * 6.4e-6 ** 2, rel=1e-7)
    assert 2 * (width + length) == pytest.approx(5 * 4 * 6.4e-6, rel=1e-7)
    assert width == pytest.approx(60.6217e-6, rel=1e-5)
    assert length == pytest.approx(3.3783e-6, rel=1e-4)

    # a single unit is left as drawn, the dummies are one
    assert found["X4"][2:] == pytest.approx((6.4e-6, 6.4e-6))
    assert found["X2"][:2] == ("VSS", "VSS")
    assert found["X2"][2] * found["X2"][3] == pytest.approx(2 * 6.4e-6 ** 2, rel=1e-7)


def test_other_lines_are_kept_in_order():
    text, _, _ = merge_mim.merge(read_case("mim_slices.spice"))
    lines = text.splitlines()
    assert lines[1] == ".subckt cdac RAMP VSTART PRE B0 B1 VSS"
    assert lines[2] == "X0 bot1 B1 VSTART VSS sg13_hv_nmos w=1u l=0.45u"
    assert [line.split()[0] for line in lines[3:8]] == ["X1", "X2", "X4", "X8", "Cw0"]
    assert lines[-1] == ".ends cdac"


def test_plates_are_not_swapped():
    source = read_case("mim_slices.spice").replace("X5 RAMP bot1", "X5 bot1 RAMP")
    text, units, merged = merge_mim.merge(source)
    assert (units, merged) == (7, 4)
    found = capacitors(text)
    assert found["X5"][:2] == ("bot1", "RAMP")
    assert found["X1"][2] * found["X1"][3] == pytest.approx(4 * 6.4e-6 ** 2, rel=1e-7)


def test_rectangle_in_either_orientation():
    assert merge_mim.rectangle(16e-12, 20e-6) == pytest.approx((8e-6, 2e-6))
    assert merge_mim.rectangle(9e-12, 12e-6) == pytest.approx((3e-6, 3e-6))
    with pytest.raises(ValueError):
        merge_mim.rectangle(20e-12, 12e-6)


@pytest.mark.parametrize("case", ["mim_garbled.spice", "mim_none.spice"])
def test_garbled_netlist_fails(case):
    with pytest.raises(ValueError):
        merge_mim.merge(read_case(case))


def test_dropped_parameter_fails():
    source = read_case("mim_slices.spice").replace("X4 RAMP bot0 cap_cmim l=6.4u w=6.4u", "X4 RAMP bot0 cap_cmim l=6.4u w=6.4u ic=0.8")
    with pytest.raises(ValueError):
        merge_mim.merge(source)


def test_script_writes_and_fails(tmp_path):
    target = tmp_path / "merged.spice"
    done = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "mim_slices.spice"), str(target)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert "7 cap_cmim units into 3" in done.stdout
    assert len(capacitors(target.read_text())) == 3

    for source in (os.path.join(CASES, "mim_garbled.spice"), str(tmp_path / "missing.spice")):
        failed = subprocess.run([sys.executable, SCRIPT, source, str(tmp_path / "other.spice")],
                                capture_output=True, text=True)
        assert failed.returncode != 0
        assert "merge_mim:" in failed.stderr
        assert not (tmp_path / "other.spice").exists()
