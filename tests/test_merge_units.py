"""Tests of the transistor unit merge of the extracted current DAC array"""
import os
import pathlib
import re
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_units  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "merge_units.py"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def read_case(name):
    return (CASES / name).read_text()


def transistors(text):
    """Terminals, width and count of each transistor line, by name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and "sg13_hv_pmos" in words:
            values = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (tuple(words[1:5]), values["w"], int(values.get("m", "1")))
    return found


def test_units_of_each_group_become_one_device():
    text, devices_in, devices_out, dummies = merge_units.merge(read_case("units_two_bits.spice"))
    assert (devices_in, devices_out, dummies) == (13, 7, 2)
    found = transistors(text)
    assert found == {
        "X1": (("X1", "PBIAS", "VDD", "VDD"), "6u", 3),
        "X2": (("X1", "GR1", "RAMP", "X1"), "1u", 3),
        "X3": (("X0", "PBIAS", "VDD", "VDD"), "6u", 1),
        "X6": (("VDD", "PBIAS", "X1", "VDD"), "6u", 1),
        "X7": (("X0", "GR0", "RAMP", "X0"), "1u", 1),
        "X9": (("VSTART", "GS1", "X1", "X1"), "1u", 2),
        "X12": (("VSTART", "GS0", "X0", "X0"), "1u", 1),
    }


def test_parameters_are_kept():
    text, _, _, _ = merge_units.merge(read_case("units_two_bits.spice"))
    line = next(line for line in text.splitlines() if line.startswith("X1 "))
    assert line == ("X1 X1 PBIAS VDD VDD sg13_hv_pmos ad=1.14p pd=6.38u as=2.04p ps=12.68u "
                    "w=6u l=2.6u pre_layout=0 m=3")


def test_other_lines_are_kept_in_order():
    text, _, _, _ = merge_units.merge(read_case("units_two_bits.spice"))
    lines = text.splitlines()
    assert lines[0] == "* idac_array slice, extracted by Magic"
    assert lines[1] == ".subckt idac_array RAMP VSTART PBIAS GR0 GR1 GS0 GS1 VDD VSS X0 X1"
    assert [line.split()[0] for line in lines[2:]] == [
        "X1", "X2", "X3", "X6", "X7", "X9", "X12", "X13", "C0", "C1", "C2", ".ends"]
    assert lines[9] == "X13 PBIAS VSS cap_cmim l=6.4u w=6.4u"
    assert lines[11] == "C1 GR1 X1 3.1e-16"


def test_unequal_sizes_stay_apart():
    text, devices_in, devices_out, _ = merge_units.merge(read_case("units_unequal_size.spice"))
    assert (devices_in, devices_out) == (13, 8)
    found = transistors(text)
    assert found["X9"] == (("VSTART", "GS1", "X1", "X1"), "2u", 1)
    assert found["X10"] == (("VSTART", "GS1", "X1", "X1"), "1u", 1)


@pytest.mark.parametrize("case, message", [
    ("units_garbled.spice", "expected NAME D G S B MODEL"),
    ("units_unequal_junction.spice", "X10 differs from X9 in ad"),
    ("units_unknown_parameter.spice", "parameter nrd would be dropped"),
])
def test_unreadable_or_unequal_units_fail(case, message):
    with pytest.raises(ValueError, match=message):
        merge_units.merge(read_case(case))


@pytest.mark.parametrize("text", [
    "",
    "* no subcircuit\nX1 A B C D sg13_hv_pmos w=1u l=1u\n",
    ".subckt empty A B\nC1 A B 1f\n.ends\n",
    ".subckt odd A B\nX1 A B rpp w=1u l=1u\n.ends\n",
    ".subckt odd A B\nX1 A B A B sg13_hv_pmos w=1u l=1x\n.ends\n",
    ".subckt odd A B\nX1 A B A B sg13_hv_pmos w=1u l=1u m=1.5\n.ends\n",
    ".subckt odd A B\nX1 A B A B sg13_hv_pmos w=1u\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        merge_units.merge(text)


def test_command_writes_the_merge(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "units_two_bits.spice"), str(target)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout)
    assert result.returncode == 0
    assert "13 transistors in, 7 out, 2 shorted dummies dropped" in result.stdout
    assert target.read_text() == merge_units.merge(read_case("units_two_bits.spice"))[0]


@pytest.mark.parametrize("case", ["units_garbled.spice", "no_such_netlist.spice"])
def test_command_fails_on_bad_input(tmp_path, case):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / case), str(target)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "merge_units:" in result.stderr
    assert not target.exists()


def ramp_current(tmp_path, netlist):
    """RAMP current of a netlist of the two-bit case with both bits on, at typical."""
    models = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
    deck = f"""merged and unmerged units
.lib {models}/models/cornerMOShv.lib mos_tt
.lib {models}/models/cornerCAP.lib cap_typ
.include cell.spice
vdd vdd 0 3.3
vbias pbias 0 2.65
vramp ramp 0 1.3
vstart vstart 0 0.8
von on 0 2.0
voff off 0 3.3
xdut ramp vstart pbias on on off off vdd 0 x0 x1 idac_array
.control
op
print vramp#branch
.endc
.end
"""
    (tmp_path / "cell.spice").write_text(netlist)
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        "set num_threads=1\nset numdgt=10\n" + f"osdi {models}/osdi/psp103.osdi\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    match = re.search(r"^vramp#branch = (\S+)$", result.stdout, re.M)
    assert match, result.stdout + result.stderr
    return float(match.group(1))


def test_merged_units_carry_the_same_current(tmp_path):
    # Five source fingers, so one lost or counted twice moves the current by a fifth or more
    source = read_case("units_two_bits.spice")
    merged, _, _, _ = merge_units.merge(source)
    (tmp_path / "unmerged").mkdir()
    (tmp_path / "merged").mkdir()
    print("simulating the two-bit case before and after the merge")
    before = ramp_current(tmp_path / "unmerged", source)
    after = ramp_current(tmp_path / "merged", merged)
    assert before > 1e-7
    assert after == pytest.approx(before, rel=1e-6)
