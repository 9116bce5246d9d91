"""Current DAC linearity bench tests"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "current.sp"
BIAS_INCLUDE = ".include $ROOT/build/idac_bias.spice"
BINARY = [1, 2, 4, 8, 16, 32, 64]
PORTS = ("RAMP VSTART PBIAS VCASC VOFF " + " ".join(f"GR{bit}" for bit in range(7)) + " "
         + " ".join(f"GS{bit}" for bit in range(7)) + " VDD VSS XREF "
         + " ".join(f"X{bit}" for bit in range(7)))


def fixture_array(weights, ramp_node="RAMP", gain=1.0, stuck_bit=None, joint=0.0):
    """Ideal array: each bit steers its weight in unit currents, the unit set by PBIAS."""
    # The reference draws (VDD - PBIAS) / 1 Mohm, so the bias sink sets the unit exactly.
    lines = [f".subckt idac_array {PORTS}", "rref VDD PBIAS 1meg"]
    unit = f"{gain} * v(VDD, PBIAS) / 1meg"
    for bit, weight in enumerate(weights):
        on = f"1 / (1 + exp(-40 * (v(GS{bit}) - v(GR{bit}))))"
        lines.append(f"bon{bit} VDD {ramp_node} i = {weight} * {unit} * {on}")
        lines.append(f"boff{bit} VDD VSTART i = {weight} * {unit} * (1 - {on})")
        lines.append(f"rx{bit} X{bit} VDD 1meg")
    lines.append("rxref XREF VDD 1meg")

    # extra current while bits 5 and 6 are both on, so the bits no longer add
    if joint:
        both = " * ".join(f"1 / (1 + exp(-40 * (v(GS{bit}) - v(GR{bit}))))" for bit in (5, 6))
        lines.append(f"bjoint VDD {ramp_node} i = {joint} * {unit} * {both}")
    if ramp_node != "RAMP":
        lines.append(f"rloose {ramp_node} VSS 1k")

    # a node with no solution once the bit is on
    if stuck_bit is not None:
        lines.append(f"bstuck VSS stuck i = 1m * (1 - 2 * u(v(stuck) - 0.5)) * u(v(GS{stuck_bit}) - v(GR{stuck_bit}))")
        lines.append("rstuck stuck VSS 1k")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def fixture_bias(inverted_bit=None, threshold=None):
    """Stand-in for idac_bias: GR at VCASC and GS at VOFF while a code input is high."""
    lines = [".subckt idac_bias PBIAS VSTART VCASC VOFF " + " ".join(f"D{bit}" for bit in range(7)) + " "
             + " ".join(f"GR{bit}" for bit in range(7)) + " " + " ".join(f"GS{bit}" for bit in range(7))
             + " VDD VSS N1 T2 VF XO",
             "ecasc VCASC VSS VDD VSS 0.6",
             "eoff VOFF VSS VDD VSS 0.99"]
    level = threshold if threshold is not None else "v(VDD) / 2"
    for bit in range(7):
        high = f"1 / (1 + exp(-20 * (v(D{bit}) - {level})))"
        on, off = (f"GS{bit}", f"GR{bit}") if bit == inverted_bit else (f"GR{bit}", f"GS{bit}")
        lines.append(f"b{on} {on} VSS v = v(VCASC) + (v(VOFF) - v(VCASC)) * (1 - {high})")
        lines.append(f"b{off} {off} VSS v = v(VCASC) + (v(VOFF) - v(VCASC)) * {high}")
    for node in ("N1", "T2", "VF", "XO"):
        lines.append(f"r{node} {node} VSS 1meg")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, array_text, bias_text=None, vdd=3.3):
    """Run the bench deck on fixture cells and return its printed figures and output."""
    deck = BENCH.read_text().splitlines()
    assert BIAS_INCLUDE in deck, "the bench no longer includes idac_bias from the build"
    deck[deck.index(BIAS_INCLUDE)] = ".include bias.spice"

    # stand in for the corner header and the cells that signoff supplies
    deck.insert(1, f".param vdd={vdd}")
    deck.insert(2, ".include array.spice")
    (tmp_path / "array.spice").write_text(array_text)
    (tmp_path / "bias.spice").write_text(bias_text if bias_text is not None else fixture_bias())
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    print(f"running the current bench in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def code_currents(weights, inverted_bit=None):
    """Current at every code in units, with one code input read inverted if asked."""
    currents = []
    for code in range(128):
        if inverted_bit is not None:
            code ^= 1 << inverted_bit
        currents.append(sum(weight for bit, weight in enumerate(weights) if code >> bit & 1))
    return currents


def expected_linearity(currents):
    """INL of every code and DNL of every step against the end-point line, computed directly."""
    lsb = (currents[127] - currents[0]) / 127
    inl = [(value - currents[0]) / lsb - code for code, value in enumerate(currents)]
    dnl = [(currents[code + 1] - currents[code]) / lsb - 1 for code in range(127)]
    return inl, dnl


def check_linearity(figures, currents):
    inl, dnl = expected_linearity(currents)
    worst_inl = max(abs(value) for value in inl)
    worst_dnl = max(abs(value) for value in dnl)
    assert figures["inl_lsb"] == pytest.approx(worst_inl, abs=1e-4)
    assert figures["dnl_lsb"] == pytest.approx(worst_dnl, abs=1e-4)

    # equal errors tie, so check that each reported code is one of the worst
    code = int(figures["inl_worst_code"])
    assert abs(inl[code]) == pytest.approx(worst_inl, abs=1e-4)
    assert figures["inl_signed_lsb"] == pytest.approx(inl[code], abs=1e-4)
    step = int(figures["dnl_worst_step_from"])
    assert abs(dnl[step]) == pytest.approx(worst_dnl, abs=1e-4)
    assert figures["dnl_signed_lsb"] == pytest.approx(dnl[step], abs=1e-4)


def test_ideal_array_is_linear(tmp_path):
    figures, _ = run_bench(tmp_path, fixture_array(BINARY))
    assert figures["inl_lsb"] < 1e-4
    assert figures["dnl_lsb"] < 1e-4
    assert figures["current0_middle_na"] == pytest.approx(0, abs=1e-3)
    assert figures["current127_middle_na"] == pytest.approx(12700, rel=1e-4)
    assert figures["current127_fast_ua"] == pytest.approx(1270, rel=1e-4)
    assert figures["current127_slow_pa"] == pytest.approx(127000, rel=1e-4)


@pytest.mark.parametrize("weights", [
    [1, 2, 4, 8.2, 16, 32, 64.6],
    [1, 2, 4, 7.8, 16, 32, 63.4],
    [1, 2, 4, 8.2, 16, 32, 63.4],
    [1.3, 2, 4, 8, 16, 31.7, 64],
    [0.7, 2, 4, 8, 16, 32.3, 64],
])
def test_known_bit_errors(tmp_path, weights):
    figures, _ = run_bench(tmp_path, fixture_array(weights))
    check_linearity(figures, code_currents(weights))
    assert figures["current127_middle_na"] == pytest.approx(100 * sum(weights), rel=1e-4)


def test_small_gain_error_keeps_linearity(tmp_path):
    figures, _ = run_bench(tmp_path, fixture_array(BINARY, gain=1.02))
    assert figures["inl_lsb"] < 1e-4
    assert figures["current127_middle_na"] == pytest.approx(1.02 * 12700, rel=1e-4)


@pytest.mark.parametrize("weights", [
    [1, 2, 4, 8, 16, 64, 32],
    [1, 2, 0, 8, 16, 32, 64],
])
def test_swapped_or_missing_bit_fails_the_limit(tmp_path, weights):
    figures, _ = run_bench(tmp_path, fixture_array(weights))
    check_linearity(figures, code_currents(weights))
    assert figures["inl_lsb"] > 0.5


def test_inverted_low_bit_fails_the_limit(tmp_path):
    figures, _ = run_bench(tmp_path, fixture_array(BINARY), fixture_bias(inverted_bit=0))
    check_linearity(figures, code_currents(BINARY, inverted_bit=0))
    assert figures["inl_lsb"] > 0.5


def test_inverted_top_bit_prints_no_figure(tmp_path):
    # code 127 then draws less than code 0
    figures, output = run_bench(tmp_path, fixture_array(BINARY), fixture_bias(inverted_bit=6))
    assert figures == {}
    assert "current measurement failed" in output


def test_open_ramp_prints_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, fixture_array(BINARY, ramp_node="loose"))
    assert figures == {}
    assert "current measurement failed" in output


@pytest.mark.parametrize("gain", [0.4, 2.5])
def test_gross_gain_error_prints_no_figure(tmp_path, gain):
    figures, output = run_bench(tmp_path, fixture_array(BINARY, gain=gain))
    assert figures == {}
    assert "is not near the 100 nA unit bias" in output


def test_failed_operating_point_prints_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, fixture_array(BINARY, stuck_bit=6))
    assert figures == {}
    assert "operating point 7 at code 64 failed" in output
    assert "current measurement failed" in output


def test_missing_array_prints_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, "* no array here\n")
    assert figures == {}


@pytest.mark.parametrize("vdd, prints", [(3.0, True), (1.2, False)])
def test_code_inputs_follow_the_corner_supply(tmp_path, vdd, prints):
    # Inputs that switch at 1.5 V are driven by a 3.0 V corner and never by 1.2 V
    figures, output = run_bench(tmp_path, fixture_array(BINARY), fixture_bias(threshold=1.5), vdd=vdd)
    assert f"code inputs driven at {vdd:g} V" in output
    assert ("inl_lsb" in figures) == prints


@pytest.mark.parametrize("joint", [0.02, -0.02])
def test_bits_that_do_not_add_print_no_figure(tmp_path, joint):
    figures, output = run_bench(tmp_path, fixture_array(BINARY, joint=joint))
    assert figures == {}
    assert "code 127 does not equal the sum of its bits" in output


def test_small_joint_current_passes_the_check(tmp_path):
    figures, output = run_bench(tmp_path, fixture_array(BINARY, joint=0.002))
    assert "code 127 solved against its bits" in output
    assert figures["inl_lsb"] < 1e-4
