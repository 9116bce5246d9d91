#!/usr/bin/env python3
"""Model parameters from the block benches, and the model's figures."""

import math
import re
import sys
from pathlib import Path

RANGES = {"10u": 0, "100n": 1, "1n": 2}
BIAS_NOMINAL = [10e-6, 100e-9, 1e-9]
BITS = [1, 2, 4, 8, 16, 32, 64]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def read_table(path):
    """Two-column table that ngspice wrdata writes: RAMP level, current."""
    rows = []
    for line in Path(path).read_text().splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FitError(f"{path}: unreadable line '{line}'")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise FitError(f"{path}: fewer than two points")
    return rows


def read_currents(folder):
    """Zero-code current and each bit's added current, by range, on one RAMP grid."""
    grid = None
    zero = {}
    bits = {}
    for name, index in RANGES.items():
        base = read_table(Path(folder) / f"current_{name}_0.txt")
        levels = [v for v, _ in base]
        if grid is None:
            grid = levels
        elif levels != grid:
            raise FitError(f"range {name}: RAMP grid differs from the first range")
        zero[index] = [i for _, i in base]
        for k, code in enumerate(BITS):
            table = read_table(Path(folder) / f"current_{name}_{code}.txt")
            if [v for v, _ in table] != grid:
                raise FitError(f"range {name} code {code}: RAMP grid differs")
            bits[(index, k)] = [i - z for (_, i), z in zip(table, zero[index])]
    return grid, zero, bits


def values(text, names):
    """Figures printed as 'name = number'; every name must be there."""
    found = {}
    for name in names:
        match = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
        if not match:
            raise FitError(f"no value for {name}")
        found[name] = float(match[-1])
    return found


def read_capacitances(text):
    """cdac capacitance at code 0, each bit's added capacitance, precharge switch."""
    found = values(text, ["c_zero", "r_precharge"])
    zero = found["c_zero"]
    bits = {}
    for k, cap in re.findall(
            rf"^bit (\d) capacitance ({NUMBER})(?: resistance {NUMBER})?\s*$", text, re.M):
        bits[int(k)] = float(cap) - zero
    if sorted(bits) != list(range(8)):
        raise FitError("cdac bench: not every bit has a capacitance")
    if zero <= 0 or any(c <= 0 for c in bits.values()):
        raise FitError("cdac bench: capacitance not positive")
    if found["r_precharge"] <= 0:
        raise FitError("cdac bench: precharge resistance not positive")
    return zero, [bits[k] for k in range(8)], found["r_precharge"]


def read_series_resistances(text, cap_zero, cap_bits):
    """Series resistance of the cdac at code 0 and of each bit's added capacitance.

    The real part of the cdac's impedance is the sum of R x C squared over its branches,
    divided by the whole capacitance squared, so each bit adds its own R x C squared.
    """
    zero = values(text, ["r_zero"])["r_zero"]
    measured = {}
    for k, cap, resistance in re.findall(
            rf"^bit (\d) capacitance ({NUMBER}) resistance ({NUMBER})\s*$", text, re.M):
        measured[int(k)] = (float(cap), float(resistance))
    if sorted(measured) != list(range(8)):
        raise FitError("cdac bench: not every bit has a series resistance")
    if zero < 0:
        raise FitError("cdac bench: negative series resistance at code 0")
    base = zero * cap_zero ** 2
    bits = []
    for k in range(8):
        cap, resistance = measured[k]
        added = resistance * cap ** 2 - base
        if added < 0:
            raise FitError(f"cdac bench: bit {k} lowers the series R x C squared")
        bits.append(added / cap_bits[k] ** 2)
    return zero, bits


def series_rc2(cap_zero, cap_bits, resistances, code):
    """Sum of R x C squared over the cdac branches at one capacitor code."""
    zero, bits = resistances
    total = zero * cap_zero ** 2
    for k in range(8):
        if code >> k & 1:
            total += bits[k] * cap_bits[k] ** 2
    return total


def read_comparator(text, first_slopes=(1e6, 1e4, 1e2)):
    """Trip point less VSTOP and the delay past it at three slopes, by range."""
    trip = {}
    for name, level in re.findall(rf"^range (\S+) trip ({NUMBER})\s*$", text, re.M):
        trip[RANGES[name]] = float(level) - 1.8
    delays = {}
    for name, crossing, delay in re.findall(
            rf"^range (\S+) crossing (\d) delay ({NUMBER})\s*$", text, re.M):
        delays[(RANGES[name], int(crossing))] = float(delay)
    table = {}
    for index, first in enumerate(first_slopes):
        if index not in trip:
            raise FitError(f"comparator bench: no trip point for range {index}")
        rows = []
        for j, crossing in enumerate((2, 3, 4)):
            if (index, crossing) not in delays:
                raise FitError(f"comparator bench: no delay for range {index} ramp {crossing}")
            slope = first * 10 ** j
            excess = delays[(index, crossing)] - trip[index] / slope
            rows.append((slope, excess))
        table[index] = rows
    return trip, table


def current_at(level, grid, zero, bits, index, code, scale=1.0):
    """Current into RAMP, linear between grid points, as the model computes it."""
    j = 0
    while j < len(grid) - 2 and level > grid[j + 1]:
        j += 1
    share = (level - grid[j]) / (grid[j + 1] - grid[j])
    total = (1 - share) * zero[index][j] + share * zero[index][j + 1]
    for k in range(7):
        if code >> k & 1:
            table = bits[(index, k)]
            total += scale * ((1 - share) * table[j] + share * table[j + 1])
    return total


def inverse_current_integral(low, high, current, steps=400):
    """Integral of dV / I(V) from low to high, midpoint rule."""
    step = (high - low) / steps
    total = 0.0
    for n in range(steps):
        i = current(low + (n + 0.5) * step)
        if i <= 0:
            raise FitError(f"no current into RAMP at {low + (n + 0.5) * step:.3f} V")
        total += step / i
    return total


def fit_code_zero(edges, current, cap_zero, r_precharge=0.0, series_zero=0.0,
                  low=1.0, high=1.5, vstart=0.8):
    """Fixed RAMP capacitance, charge put on RAMP at the start, delays: code 0 transient.

    series_zero is the cdac's R x C squared at code 0, by which RAMP leads its capacitors.
    """
    span = edges["t_ramp_high"] - edges["t_ramp_low"]
    if span <= 0:
        raise FitError("code 0 ramp: crossings out of order")
    cap_total = span / inverse_current_integral(low, high, current)

    # find the start level whose ramp reaches the low crossing at its time
    rise_time = edges["t_ramp_low"] - edges["t_pre"]
    if rise_time <= 0:
        raise FitError("code 0 ramp: RAMP crossed 1.0 V before the precharge opened")
    bottom, top = vstart - 0.3, low
    for _ in range(60):
        middle = 0.5 * (bottom + top)
        if cap_total * inverse_current_integral(middle, low, current) > rise_time:
            bottom = middle
        else:
            top = middle
    start = 0.5 * (bottom + top)
    lead = current(start) * series_zero / cap_total ** 2
    return {
        "cap_fixed": cap_total - cap_zero,
        "start_charge": (start - lead - vstart - current(vstart) * r_precharge) * cap_total,
        "precharge_resistance": r_precharge,
        "set_site": edges["t_site_rise"] - edges["t_trig"],
        "set_ramp": edges["t_pre"] - edges["t_trig"],
        "reset_site": edges["t_site_fall"] - edges["t_reset"],
        "set_lv": edges["t_lv_rise"] - edges["t_trig"],
        "reset_lv": edges["t_lv_fall"] - edges["t_reset"],
    }


def params_text(grid, zero, bits, cap_zero, cap_bits, resistances, trip, comparator, fixed,
                title):
    """Parameter file of the model, one 'key a b c value' a line."""
    lines = [f"# {title}"]
    for j, level in enumerate(grid):
        lines.append(f"ramp_grid {j} 0 0 {level:.6g}")
    for index, bias in enumerate(BIAS_NOMINAL):
        lines.append(f"bias_nominal {index} 0 0 {bias:.6g}")
        for j in range(len(grid)):
            lines.append(f"zero_current {index} 0 {j} {zero[index][j]:.9e}")
        for k in range(7):
            for j in range(len(grid)):
                lines.append(f"bit_current {index} {k} {j} {bits[(index, k)][j]:.9e}")
    lines.append(f"cap_fixed 0 0 0 {fixed['cap_fixed']:.9e}")
    lines.append(f"cap_zero 0 0 0 {cap_zero:.9e}")
    for k, cap in enumerate(cap_bits):
        lines.append(f"cap_bit {k} 0 0 {cap:.9e}")
    lines.append(f"cap_zero_resistance 0 0 0 {resistances[0]:.9e}")
    for k, resistance in enumerate(resistances[1]):
        lines.append(f"cap_bit_resistance {k} 0 0 {resistance:.9e}")
    lines.append(f"start_charge 0 0 0 {fixed['start_charge']:.9e}")
    lines.append(f"precharge_resistance 0 0 0 {fixed['precharge_resistance']:.9e}")
    for index in range(3):
        lines.append(f"trip_shift {index} 0 0 {trip[index]:.9e}")
        for j, (slope, excess) in enumerate(comparator[index]):
            lines.append(f"comp_slope {index} {j} 0 {slope:.6g}")
            lines.append(f"comp_excess {index} {j} 0 {excess:.9e}")
    for key in ("set_site", "set_ramp", "reset_site", "set_lv", "reset_lv"):
        lines.append(f"{key} 0 0 0 {fixed[key]:.9e}")
    return "\n".join(lines) + "\n"


# Spread plants of the trim search's testbench: cdac capacitance and MOS scales. The MIM
# corners move the cdac by about 10 % and the MOS corners the delays and switches by 0.76 to
# 1.47 times typical, which put the model's trimmed code between 171 and 211 in the model
# records; these spreads go past both ends.
PLANT_SPREADS = [("slow", 1.13, 1.5), ("fast", 0.87, 0.7)]
CAP_KEYS = {"cap_zero", "cap_bit"}
DELAY_KEYS = {"set_site", "set_ramp", "reset_site", "set_lv", "reset_lv", "comp_excess",
              "precharge_resistance", "cap_zero_resistance", "cap_bit_resistance"}


def spread_params(text, cap_scale, delay_scale):
    """Parameter file with the cdac capacitances and the delays scaled."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            lines.append(line)
            continue
        fields = line.split()
        if len(fields) != 5:
            raise FitError(f"parameter file: unreadable line '{line}'")
        value = float(fields[4])
        if fields[0] in CAP_KEYS:
            value *= cap_scale
        elif fields[0] in DELAY_KEYS:
            value *= delay_scale
        lines.append(" ".join(fields[:4] + [f"{value:.9e}"]))
    return "\n".join(lines) + "\n"


def read_widths(text):
    """Widths that the model sweep printed: (current code, capacitor code) -> seconds."""
    widths = {}
    for idac, cdac, width in re.findall(rf"^width (\d+) (\d+) ({NUMBER})\s*$", text, re.M):
        widths[(int(idac), int(cdac))] = float(width)
    if "sweep done" not in text or not widths:
        raise FitError("model sweep: no widths or no end line")
    return widths


def best_code(widths, target=1e-6):
    """Capacitor code whose width is nearest the target; the lower code on a tie."""
    return min(sorted(widths), key=lambda code: abs(widths[code] - target))


def inl_lsb(widths):
    """INL of the reciprocal width against current code, endpoint line, in LSB."""
    codes = sorted(widths)
    if len(codes) < 3:
        raise FitError("INL needs at least three codes")
    first, last = codes[0], codes[-1]
    y = {code: 1.0 / widths[code] for code in codes}
    lsb = (y[last] - y[first]) / (last - first)
    if lsb <= 0:
        raise FitError("reciprocal width does not rise with the current code")
    return max(abs(y[code] - y[first] - lsb * (code - first)) / lsb for code in codes)


def agreement_pct(model, transistor):
    """Model width against transistor width, percent of the transistor width."""
    if model <= 0 or transistor <= 0:
        raise FitError("agreement needs two positive widths")
    return abs(model / transistor - 1) * 100


if __name__ == "__main__":
    sys.exit("import this module; scripts/model_bench.py runs it")
