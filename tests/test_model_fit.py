"""Tests of the model parameter fit and the model bench's figures."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_fit as fit  # noqa: E402


def write_tables(folder, scale=1.0):
    grid = [0.7 + 0.2 * j for j in range(8)]
    for name, bias in (("10u", 10e-6), ("100n", 100e-9), ("1n", 1e-9)):
        for code in [0] + fit.BITS:
            current = [scale * code * bias + 1e-12 for _ in grid]
            lines = [f" {v:.8e}  {i:.8e} " for v, i in zip(grid, current)]
            (folder / f"current_{name}_{code}.txt").write_text("\n".join(lines) + "\n")
    return grid


def test_currents_are_each_bit_less_code_zero(tmp_path):
    print("reading synthetic current tables")
    write_tables(tmp_path)
    grid, zero, bits = fit.read_currents(tmp_path)
    assert len(grid) == 8
    assert zero[1][0] == pytest.approx(1e-12)
    assert bits[(1, 6)][3] == pytest.approx(64 * 100e-9)
    assert fit.current_at(1.3, grid, zero, bits, 1, 127) == pytest.approx(127e-7 + 1e-12)


def test_garbled_or_missing_table_fails(tmp_path):
    write_tables(tmp_path)
    (tmp_path / "current_1n_4.txt").write_text("0.7 1e-9 extra\n0.9 1e-9\n")
    with pytest.raises(fit.FitError):
        fit.read_currents(tmp_path)
    (tmp_path / "current_1n_4.txt").unlink()
    with pytest.raises(OSError):
        fit.read_currents(tmp_path)


def test_code_zero_gives_capacitance_charge_and_delays():
    print("fitting a known ramp")
    current = 12.7e-6
    cap_total = 0.65e-12
    start = 0.72
    t_pre = 101e-9
    edges = {
        "t_trig": 100e-9, "t_site_rise": 101.07e-9, "t_pre": t_pre,
        "t_ramp_low": t_pre + cap_total * (1.0 - start) / current,
        "t_ramp_high": t_pre + cap_total * (1.5 - start) / current,
        "t_reset": 160e-9, "t_site_fall": 160.73e-9,
        "t_lv_rise": 101.18e-9, "t_lv_fall": 160.85e-9,
    }
    fixed = fit.fit_code_zero(edges, lambda level: current, cap_zero=0.475e-12)
    assert fixed["cap_fixed"] == pytest.approx(0.175e-12, rel=1e-3)
    assert fixed["start_charge"] == pytest.approx((start - 0.8) * cap_total, rel=1e-3)
    resistive = fit.fit_code_zero(edges, lambda level: current, cap_zero=0.475e-12,
                                  r_precharge=1000)
    assert resistive["start_charge"] == pytest.approx(
        (start - 0.8 - current * 1000) * cap_total, rel=1e-3)
    assert resistive["precharge_resistance"] == 1000
    assert fixed["set_site"] == pytest.approx(1.07e-9, rel=1e-6)
    assert fixed["set_ramp"] == pytest.approx(1.0e-9, rel=1e-6)
    assert fixed["reset_site"] == pytest.approx(0.73e-9, rel=1e-6)
    assert fixed["reset_lv"] == pytest.approx(0.85e-9, rel=1e-6)


def test_code_zero_with_swapped_crossings_fails():
    edges = {"t_trig": 0, "t_site_rise": 1e-9, "t_pre": 1e-9, "t_ramp_low": 30e-9,
             "t_ramp_high": 20e-9, "t_reset": 50e-9, "t_site_fall": 51e-9,
             "t_lv_rise": 1e-9, "t_lv_fall": 51e-9}
    with pytest.raises(fit.FitError):
        fit.fit_code_zero(edges, lambda level: 1e-6, cap_zero=0.5e-12)


COMPARATOR_LOG = """range 10u trip 1.817
range 10u crossing 2 delay 2.0e-08
range 10u crossing 3 delay 4.0e-09
range 10u crossing 4 delay 1.3e-09
range 100n trip 1.815
range 100n crossing 2 delay 1.52e-06
range 100n crossing 3 delay 1.6e-07
range 100n crossing 4 delay 2.2e-08
range 1n trip 1.8148
range 1n crossing 2 delay 1.45e-04
range 1n crossing 3 delay 1.5e-05
range 1n crossing 4 delay 1.5e-06
"""


def test_comparator_excess_is_delay_less_trip_over_slope():
    trip, table = fit.read_comparator(COMPARATOR_LOG)
    assert trip[1] == pytest.approx(0.015)
    slope, excess = table[1][0]
    assert slope == pytest.approx(1e4)
    assert excess == pytest.approx(1.52e-6 - 0.015 / 1e4)
    assert table[0][2][0] == pytest.approx(1e8)


def test_comparator_log_missing_a_delay_fails():
    with pytest.raises(fit.FitError):
        fit.read_comparator(COMPARATOR_LOG.replace("range 1n crossing 3 delay 1.5e-05\n", ""))


def test_capacitances_are_each_bit_less_code_zero():
    text = "c_zero = 4.75e-13\nr_precharge = 95.0\n" + "".join(
        f"bit {k} capacitance {4.75e-13 + 62.5e-15 * 2 ** k:.6e}\n" for k in range(8))
    zero, bits, resistance = fit.read_capacitances(text)
    assert zero == pytest.approx(4.75e-13)
    assert resistance == pytest.approx(95.0)
    assert bits[7] == pytest.approx(8e-12, rel=1e-5)
    with pytest.raises(fit.FitError):
        fit.read_capacitances(text.replace("bit 3", "bat 3"))


def cdac_log(resistance_zero, resistances, cap_zero=4.75e-13):
    """cdac bench log of branches in parallel: code 0, and code 0 with each bit."""
    caps = [62.5e-15 * 2 ** k for k in range(8)]
    lines = [f"c_zero = {cap_zero:.6e}", f"r_zero = {resistance_zero:.6e}", "r_precharge = 58.0"]
    for k in range(8):
        total = cap_zero + caps[k]
        series = (resistance_zero * cap_zero ** 2 + resistances[k] * caps[k] ** 2) / total ** 2
        lines.append(f"bit {k} capacitance {total:.6e} resistance {series:.6e}")
    return "\n".join(lines) + "\n", caps


def test_series_resistance_of_each_bit_from_parallel_branches():
    print("reading the series resistance of eight known branches")
    resistances = [4400.0 / 2 ** k for k in range(8)]
    text, caps = cdac_log(2.0, resistances)
    zero, bits, _ = fit.read_capacitances(text)
    r_zero, r_bits = fit.read_series_resistances(text, zero, bits)
    assert r_zero == pytest.approx(2.0)
    assert r_bits == pytest.approx(resistances, rel=1e-4)

    # code 189: R x C squared over C squared is the series resistance of the whole
    code = 189
    series = fit.series_rc2(zero, bits, (r_zero, r_bits), code)
    cap = zero + sum(bits[k] for k in range(8) if code >> k & 1)
    expected = (2.0 * zero ** 2 + sum(resistances[k] * caps[k] ** 2
                                      for k in range(8) if code >> k & 1)) / cap ** 2
    assert series / cap ** 2 == pytest.approx(expected, rel=1e-4)

    # swapped resistances of two bits read back swapped
    swapped = resistances[:]
    swapped[6], swapped[7] = swapped[7], swapped[6]
    text, _ = cdac_log(2.0, swapped)
    assert fit.read_series_resistances(text, zero, bits)[1][7] == pytest.approx(resistances[6],
                                                                               rel=1e-4)


def test_series_resistance_missing_or_falling_fails():
    text, _ = cdac_log(2.0, [100.0] * 8)
    zero, bits, _ = fit.read_capacitances(text)
    with pytest.raises(fit.FitError):
        fit.read_series_resistances(text.replace(" resistance", "", 1), zero, bits)
    with pytest.raises(fit.FitError):
        fit.read_series_resistances(text.replace("r_zero", "r_nought"), zero, bits)
    falling = re.sub(r"^(bit 3 capacitance \S+) resistance \S+$", r"\1 resistance 0.0", text,
                     flags=re.M)
    assert falling != text
    with pytest.raises(fit.FitError):
        fit.read_series_resistances(falling, zero, bits)


def test_code_zero_start_less_the_series_lead():
    print("fitting a ramp that leads its capacitors")
    current = 12.7e-6
    cap_total = 0.65e-12
    start = 0.72
    series = 100.0 * cap_total ** 2
    lead = current * 100.0
    edges = {
        "t_trig": 100e-9, "t_site_rise": 101.07e-9, "t_pre": 101e-9,
        "t_ramp_low": 101e-9 + cap_total * (1.0 - start - lead) / current,
        "t_ramp_high": 101e-9 + cap_total * (1.5 - start - lead) / current,
        "t_reset": 160e-9, "t_site_fall": 160.73e-9,
        "t_lv_rise": 101.18e-9, "t_lv_fall": 160.85e-9,
    }
    fixed = fit.fit_code_zero(edges, lambda level: current, 0.475e-12, 0.0, series)
    assert fixed["start_charge"] == pytest.approx((start - 0.8) * cap_total, rel=1e-3)
    plain = fit.fit_code_zero(edges, lambda level: current, 0.475e-12)
    assert plain["start_charge"] == pytest.approx((start + lead - 0.8) * cap_total, rel=1e-3)


PARAMS = """# test plant
cap_fixed 0 0 0 1.8e-13
cap_zero 0 0 0 4.75e-13
cap_bit 7 0 0 8.0e-12
cap_bit_resistance 7 0 0 30.0
set_lv 0 0 0 1.2e-09
comp_excess 1 2 0 -2.0e-09
trip_shift 1 0 0 0.015
"""


def test_spread_scales_cdac_and_delays_only():
    print("spreading a known plant")
    text = fit.spread_params(PARAMS, 1.13, 0.7)
    found = {(line.split()[0], line.split()[1]): float(line.split()[4])
             for line in text.splitlines() if not line.startswith("#")}
    assert found[("cap_fixed", "0")] == pytest.approx(1.8e-13)
    assert found[("cap_zero", "0")] == pytest.approx(4.75e-13 * 1.13)
    assert found[("cap_bit", "7")] == pytest.approx(8.0e-12 * 1.13)
    assert found[("cap_bit_resistance", "7")] == pytest.approx(30.0 * 0.7)
    assert found[("set_lv", "0")] == pytest.approx(1.2e-9 * 0.7)
    assert found[("comp_excess", "1")] == pytest.approx(-2.0e-9 * 0.7)
    assert found[("trip_shift", "1")] == pytest.approx(0.015)
    assert text.startswith("# test plant\n")


def test_spread_of_garbled_plant_fails():
    with pytest.raises(fit.FitError):
        fit.spread_params(PARAMS + "cap_bit 6 0 1.0e-12\n", 1.1, 1.0)
    with pytest.raises(ValueError):
        fit.spread_params(PARAMS + "cap_bit 6 0 0 many\n", 1.1, 1.0)


def test_missing_value_fails():
    with pytest.raises(fit.FitError):
        fit.values("t_trig = 1e-9\n", ["t_trig", "t_pre"])


def test_inl_of_straight_reciprocal_is_zero_and_a_bump_reads_its_size():
    widths = {code: 1.27e-4 / code for code in range(1, 128)}
    assert fit.inl_lsb(widths) == pytest.approx(0, abs=1e-9)
    lsb = 1 / 1.27e-4
    widths[64] = 1 / (64 * lsb + 0.3 * lsb)
    assert fit.inl_lsb(widths) == pytest.approx(0.3, rel=1e-3)
    widths[64] = 1 / (64 * lsb - 0.3 * lsb)
    assert fit.inl_lsb(widths) == pytest.approx(0.3, rel=1e-3)


def test_inl_of_falling_reciprocal_fails():
    with pytest.raises(fit.FitError):
        fit.inl_lsb({code: code * 1e-6 for code in range(1, 10)})


def test_agreement_in_both_orders():
    assert fit.agreement_pct(1.01e-6, 1.00e-6) == pytest.approx(1.0)
    assert fit.agreement_pct(1.00e-6, 1.01e-6) == pytest.approx(0.990099, rel=1e-5)
    assert fit.agreement_pct(2.0e-6, 1.0e-6) == pytest.approx(100)
    with pytest.raises(fit.FitError):
        fit.agreement_pct(0, 1e-6)


def test_best_code_is_nearest_and_lower_on_a_tie():
    assert fit.best_code({188: 0.995e-6, 189: 1.0004e-6, 190: 1.0058e-6}) == 189
    assert fit.best_code({189: 1.0058e-6, 188: 0.995e-6, 190: 1.011e-6}) == 188
    assert fit.best_code({10: 0.99e-6, 11: 1.01e-6}) == 10


def test_widths_need_the_end_line():
    text = "width 127 189 1.0004e-06\n"
    with pytest.raises(fit.FitError):
        fit.read_widths(text)
    assert fit.read_widths(text + "sweep done\n")[(127, 189)] == pytest.approx(1.0004e-6)


def test_parameter_file_round_trip(tmp_path):
    grid = write_tables(tmp_path)
    grid, zero, bits = fit.read_currents(tmp_path)
    trip, table = fit.read_comparator(COMPARATOR_LOG)
    fixed = {"cap_fixed": 1.8e-13, "start_charge": -5e-14, "precharge_resistance": 95.0,
             "set_site": 1e-9,
             "set_ramp": 0.5e-9, "reset_site": 0.7e-9, "set_lv": 1.2e-9, "reset_lv": 0.85e-9}
    text = fit.params_text(grid, zero, bits, 4.75e-13, [62.5e-15 * 2 ** k for k in range(8)],
                           (2.0, [30.0 * 2 ** (7 - k) for k in range(8)]),
                           trip, table, fixed, "test")
    keys = {line.split()[0] for line in text.splitlines() if not line.startswith("#")}
    assert {"ramp_grid", "bit_current", "zero_current", "cap_bit", "trip_shift",
            "comp_slope", "comp_excess", "start_charge", "reset_lv", "cap_zero_resistance",
            "cap_bit_resistance"} <= keys
    assert all(len(line.split()) == 5 for line in text.splitlines()[1:])
    assert "cap_bit_resistance 7 0 0 3.000000000e+01" in text
