"""Tests of the jitter estimate."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import jitter_estimate  # noqa: E402

FREQUENCY = np.geomspace(0.1, 1e10, 221)
COMPARATOR_DENSITY = 10e-9
IDAC_DENSITY = 1e-12
BAND = (1.0, 1e8)
TRIP = 1.8
CURRENT = {"fast": 1.27e-3, "middle": 12.7e-6, "slow": 127e-9}


def comparator_log(path, unit="V/sqrt(Hz)", density=COMPARATOR_DENSITY, extra=()):
    """Log of the comparator bench with a white input density."""
    lines = ["Circuit: comparator input noise", f"comparator_units voltage V density {unit} frequency Hz"]
    rms = COMPARATOR_DENSITY * math.sqrt(BAND[1] - BAND[0])
    for name in jitter_estimate.RANGES:
        lines += [f"comparator_trip {name} {TRIP}", f"comparator_supply {name} 40 uA",
                  f"comparator_gain {name} 50", f"comparator_band {name} {BAND[0]:g} {BAND[1]:g}"]
        lines += [f"comparator_density {name} {f:.6g} {density:.6g}" for f in FREQUENCY]
        lines.append(f"comparator_rms {name} {rms:.6g}")
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return str(path)


def idac_log(path, unit="A/sqrt(Hz)", density=IDAC_DENSITY, extra=()):
    """Log of the current DAC bench with a white output density."""
    lines = ["Circuit: current DAC output noise", f"idac_units current A density {unit} frequency Hz"]
    for name in jitter_estimate.RANGES:
        for code in jitter_estimate.CODES:
            current = CURRENT[name] * code / 127
            lines += [f"idac_current {name} {code} 1.8 {current:.6g}", f"idac_current {name} {code} 1.3 {current:.6g}"]
            lines += [f"idac_density {name} {code} {f:.6g} {density:.6g}" for f in FREQUENCY]
    path.write_text("\n".join(lines + list(extra)) + "\n")
    return str(path)


def rows_of(output):
    """Printed table rows by range and code."""
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] in jitter_estimate.RANGES:
            rows[(fields[0], int(fields[1]))] = fields
    return rows


def approx(expected, rel):
    """Relative tolerance only, because the default absolute one would pass any charge or time."""
    return pytest.approx(expected, rel=rel, abs=0)


def seconds(value, prefix):
    return float(value) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[prefix[:-1]]


def textbook(name, code, capacitance=jitter_estimate.RAMP_CAPACITANCE):
    """Jitter of a white ramp current density S (one-sided), sigma_q^2 = S T / 2."""
    current = CURRENT[name] * code / 127
    width = capacitance * (TRIP - jitter_estimate.VSTART) / current
    ramp = math.sqrt(IDAC_DENSITY ** 2 * width / 2) / capacitance
    comparator = COMPARATOR_DENSITY * math.sqrt(BAND[1] - BAND[0])
    return math.hypot(ramp, comparator) / (current / capacitance)


def test_white_window_gives_textbook_charge():
    for width in (10e-9, 1e-6, 100e-6):
        print(f"white density through the window of a {width:g} s ramp")
        power = np.full(FREQUENCY.shape, IDAC_DENSITY ** 2)
        charge = jitter_estimate.window_rms(FREQUENCY, power, width, 1.0)
        expected = math.sqrt(IDAC_DENSITY ** 2 * width / 2)
        assert charge == approx(expected, rel=0.05)
        assert charge != approx(math.sqrt(IDAC_DENSITY ** 2 * width), rel=0.05)


def test_white_band_gives_density_times_root_bandwidth():
    power = np.full(FREQUENCY.shape, COMPARATOR_DENSITY ** 2)
    rms = jitter_estimate.band_rms(FREQUENCY, power, 1.0, 1e8)
    assert rms == approx(COMPARATOR_DENSITY * math.sqrt(1e8), rel=0.01)


def test_known_logs_give_textbook_jitter(tmp_path, capsys):
    status = jitter_estimate.main([comparator_log(tmp_path / "comparator.log"), idac_log(tmp_path / "idac.log")])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    rows = rows_of(output)
    assert len(rows) == 6
    for (name, code), fields in rows.items():
        jitter = seconds(fields[-4], fields[-3])
        assert jitter == approx(textbook(name, code), rel=0.05), (name, code)


def test_squared_unit_gives_the_same_jitter(tmp_path, capsys):
    print("densities written as power per hertz")
    root = [comparator_log(tmp_path / "comparator.log"), idac_log(tmp_path / "idac.log")]
    squared = [comparator_log(tmp_path / "comparator2.log", "V^2/Hz", COMPARATOR_DENSITY ** 2),
               idac_log(tmp_path / "idac2.log", "A^2/Hz", IDAC_DENSITY ** 2)]
    assert jitter_estimate.main(root) == 0
    first = rows_of(capsys.readouterr().out)
    assert jitter_estimate.main(squared) == 0
    assert rows_of(capsys.readouterr().out) == first


@pytest.mark.parametrize("unit", ["A/Hz", "V/sqrt(Hz)", "nA/sqrt(Hz)", ""])
def test_wrong_current_unit_fails(tmp_path, unit):
    print(f"current density labelled {unit!r}")
    logs = [comparator_log(tmp_path / "comparator.log"), idac_log(tmp_path / "idac.log", unit)]
    assert jitter_estimate.main(logs) == 1


def test_mislabelled_square_is_caught(tmp_path, capsys):
    print("power density labelled as a root density")
    logs = [comparator_log(tmp_path / "comparator.log"), idac_log(tmp_path / "idac.log", density=IDAC_DENSITY ** 2)]
    assert jitter_estimate.main(logs) == 0
    rows = rows_of(capsys.readouterr().out)
    jitter = seconds(rows[("slow", 1)][-4], rows[("slow", 1)][-3])
    assert jitter != approx(textbook("slow", 1), rel=0.05)


def test_comparator_total_must_match_its_spectrum(tmp_path):
    print("comparator spectrum twice the density of its printed total")
    logs = [comparator_log(tmp_path / "comparator.log", density=2 * COMPARATOR_DENSITY),
            idac_log(tmp_path / "idac.log")]
    assert jitter_estimate.main(logs) == 1


def test_missing_log_fails(tmp_path):
    print("no current DAC log")
    assert jitter_estimate.main([comparator_log(tmp_path / "comparator.log"), str(tmp_path / "none.log")]) == 1


def test_empty_log_fails(tmp_path):
    print("empty comparator log")
    (tmp_path / "empty.log").write_text("")
    assert jitter_estimate.main([str(tmp_path / "empty.log"), idac_log(tmp_path / "idac.log")]) == 1


@pytest.mark.parametrize("line", [
    "idac_density middle 127 1e3 abc",
    "idac_density middle 127 1e3 nan",
    "idac_density middle 127 1e3",
    "idac_current middle 127 1.3 1e-6",
    "idac_density medium 127 1e3 1e-12",
    "error: the middle range settled in the high state below the trip",
    "Error: measure  band_top  when(WHEN) : out of interval",
])
def test_garbled_idac_line_fails(tmp_path, line):
    print(f"current DAC log with {line!r}")
    logs = [comparator_log(tmp_path / "comparator.log"), idac_log(tmp_path / "idac.log", extra=[line])]
    assert jitter_estimate.main(logs) == 1


@pytest.mark.parametrize("line", ["comparator_rms fast 1e-4", "comparator_band fast 1", "comparator_trip fast"])
def test_garbled_comparator_line_fails(tmp_path, line):
    print(f"comparator log with {line!r}")
    logs = [comparator_log(tmp_path / "comparator.log", extra=[line]), idac_log(tmp_path / "idac.log")]
    assert jitter_estimate.main(logs) == 1


def test_missing_range_fails(tmp_path):
    print("current DAC log without the slow range")
    path = tmp_path / "idac.log"
    idac_log(path)
    path.write_text("\n".join(line for line in path.read_text().splitlines() if " slow " not in line) + "\n")
    assert jitter_estimate.main([comparator_log(tmp_path / "comparator.log"), str(path)]) == 1


def test_negative_density_fails(tmp_path):
    print("current DAC spectrum with a negative density")
    path = tmp_path / "idac.log"
    idac_log(path)
    text = path.read_text().replace("idac_density fast 127 1000 1e-12", "idac_density fast 127 1000 -1e-12")
    assert "-1e-12" in text
    path.write_text(text)
    assert jitter_estimate.main([comparator_log(tmp_path / "comparator.log"), str(path)]) == 1
