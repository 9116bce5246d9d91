"""Capacitance bench tests"""

import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "capacitance.sp"
UNIT = 62.5e-15


def fixture_cdac(weights, ramp_node="RAMP", threshold=1.65):
    """Ideal cdac with the given bit weights in units, for a known answer."""
    lines = [
        ".subckt cdac RAMP VSTART PRE B0 B1 B2 B3 B4 B5 B6 B7 VSS",
        f"cfixed {ramp_node} VSS 400f",
    ]
    for bit, weight in enumerate(weights):
        lines.append(f"c{bit} {ramp_node} bot{bit} {weight * UNIT}")
        lines.append(f"b{bit} bot{bit} VSTART i = v(bot{bit}, VSTART) * "
                     f"(1e-13 + 1.0 / (1 + exp(-20 * (v(B{bit}, VSS) - {threshold}))))")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def run_bench(tmp_path, cdac_text, vdd=3.3):
    """Run the bench deck on a fixture cdac and return its printed figures."""
    deck = BENCH.read_text().splitlines()
    # Stand in for the corner header, which sets the supply
    deck.insert(1, f".param vdd={vdd}")
    deck.insert(2, ".include fixture.spice")
    (tmp_path / "fixture.spice").write_text(cdac_text)
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    print(f"running the capacitance bench in {tmp_path}")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(value) for name, value in figures.items()}, result.stdout


def expected_steps(weights):
    """DNL of every code step of an ideal array, computed directly."""
    codes = [sum(w for bit, w in enumerate(weights) if code >> bit & 1)
             for code in range(256)]
    lsb = (codes[255] - codes[0]) / 255
    return [(codes[k + 1] - codes[k]) / lsb - 1 for k in range(255)]


BINARY = [1, 2, 4, 8, 16, 32, 64, 128]


def test_ideal_array_is_linear(tmp_path):
    figures, _ = run_bench(tmp_path, fixture_cdac(BINARY))
    assert figures["dnl_lsb"] < 1e-3
    assert figures["unit_ff"] == pytest.approx(62.5, rel=1e-3)
    assert figures["fixed_ff"] == pytest.approx(400, rel=1e-3)
    assert figures["total_pf"] == pytest.approx(0.4 + 255 * 0.0625, rel=1e-3)


@pytest.mark.parametrize("weights", [
    [1, 2, 4, 8, 16, 32, 64, 128.45],
    [1, 2, 4, 8, 16, 32, 64.3, 128.45],
    [1, 2, 4, 8, 16, 32, 64.6, 128.2],
    [1, 2, 4, 8.2, 16, 32, 64, 127.7],
])
def test_known_nonlinearity(tmp_path, weights):
    figures, _ = run_bench(tmp_path, fixture_cdac(weights))
    steps = expected_steps(weights)
    worst = max(abs(step) for step in steps)
    assert figures["dnl_lsb"] == pytest.approx(worst, abs=2e-3)

    # equal steps tie, so check that the reported step is one of the worst
    code = int(figures["worst_step_from"])
    assert abs(steps[code]) == pytest.approx(worst, abs=2e-3)
    assert figures["dnl_signed_lsb"] == pytest.approx(steps[code], abs=2e-3)


def test_open_ramp_prints_no_dnl(tmp_path):
    figures, output = run_bench(tmp_path, fixture_cdac(BINARY, ramp_node="loose"))
    assert "dnl_lsb" not in figures
    assert "capacitance measurement failed" in output


@pytest.mark.parametrize("vdd, unit_ff", [(3.0, 62.5), (1.2, None)])
def test_gates_follow_the_corner_supply(tmp_path, vdd, unit_ff):
    # Switches that turn on near 2 V are closed by a 3.0 V corner and stay nearly open at 1.2 V
    figures, output = run_bench(tmp_path, fixture_cdac(BINARY, threshold=2.0), vdd=vdd)
    assert f"code gates driven at {vdd:g} V" in output
    if unit_ff:
        assert figures["unit_ff"] == pytest.approx(unit_ff, rel=1e-3)
    else:
        assert figures.get("unit_ff", 0) < 0.1 * UNIT * 1e15
