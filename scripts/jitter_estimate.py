#!/usr/bin/env python3
"""Width jitter from the noise benches"""
import argparse
import math
import sys

import numpy as np

RANGES = ["fast", "middle", "slow"]
CODES = [127, 1]
VSTART = 0.8
TRIP_LEVEL = 1.8
MID_RAMP = 1.3

# trimmed typical: capacitor code about 190 of 62.5 fF plus 0.5 pF fixed on RAMP
RAMP_CAPACITANCE = 12.4e-12

# window weight is exact up to this many times 1/T and its lobe average beyond
EXACT_LOBES = 20

# densities the benches may print, with the power that turns them into X^2/Hz
DENSITY_UNITS = {
    "V/sqrt(Hz)": ("V", 2),
    "V^2/Hz": ("V", 1),
    "A/sqrt(Hz)": ("A", 2),
    "A^2/Hz": ("A", 1),
}


class EstimateError(Exception):
    pass


def number(text, where):
    """A finite float from a log field."""
    try:
        value = float(text)
    except ValueError:
        raise EstimateError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise EstimateError(f"{where}: {text!r} is not finite")
    return value


def positive(text, where):
    """A density, which a noise analysis must never give as zero or negative."""
    value = number(text, where)
    if value <= 0:
        raise EstimateError(f"{where}: density {text!r} is not positive")
    return value


def log_lines(path, prefix):
    """Fields of the lines with the bench's prefix, after checking the log for errors."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error}") from None
    found = []
    for line_number, line in enumerate(lines, start=1):
        if line.lower().startswith("error") or "Error:" in line:
            raise EstimateError(f"{path} line {line_number}: the bench reported {line.strip()!r}")
        if line.startswith(prefix):
            found.append((f"{path} line {line_number}", line.split()))
    if not found:
        raise EstimateError(f"{path}: no {prefix} lines, not a log of that bench")
    return found


def density_power(unit, quantity, where):
    """Exponent that turns a printed density in this unit into a power density."""
    if unit not in DENSITY_UNITS or DENSITY_UNITS[unit][0] != quantity:
        raise EstimateError(f"{where}: density unit {unit!r}, expected one of "
                            + ", ".join(name for name, (kind, _) in DENSITY_UNITS.items() if kind == quantity))
    return DENSITY_UNITS[unit][1]


def units_of(fields, quantity, where):
    """Density exponent from a units line: name value pairs after the tag."""
    pairs = dict(zip(fields[1::2], fields[2::2]))
    if len(fields) % 2 == 0 or pairs.get("frequency") != "Hz" or pairs.get(
            "current" if quantity == "A" else "voltage") != quantity or "density" not in pairs:
        raise EstimateError(f"{where}: units line {' '.join(fields)!r} not understood")
    return density_power(pairs["density"], quantity, where)


def spectrum(points, where):
    """Frequency and density arrays, checked for order and sign."""
    frequency = np.array([point[0] for point in points])
    density = np.array([point[1] for point in points])
    if len(frequency) < 10:
        raise EstimateError(f"{where}: only {len(frequency)} spectrum points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise EstimateError(f"{where}: frequencies not positive and rising")
    if np.any(density <= 0):
        raise EstimateError(f"{where}: a density is zero or negative, which a noise analysis must not give")
    return frequency, density


def read_comparator(path):
    """Trip level, band, integrated noise and power spectrum of each range."""
    print(f"reading the comparator noise log {path}")
    power = None
    ranges = {name: {"points": []} for name in RANGES}
    for where, fields in log_lines(path, "comparator_"):
        tag = fields[0]
        if tag == "comparator_units":
            power = units_of(fields, "V", where)
            continue
        if len(fields) < 2 or fields[1] not in ranges:
            raise EstimateError(f"{where}: line {' '.join(fields)!r} names no known range")
        entry = ranges[fields[1]]
        if tag == "comparator_density" and len(fields) == 4:
            if power is None:
                raise EstimateError(f"{where}: density before the units line")
            entry["points"].append((number(fields[2], where), positive(fields[3], where) ** power))
        elif tag in ("comparator_trip", "comparator_rms", "comparator_gain") and len(fields) == 3:
            key = tag.split("_")[1]
            if key in entry:
                raise EstimateError(f"{where}: second {tag} for the {fields[1]} range")
            entry[key] = number(fields[2], where)
        elif tag == "comparator_band" and len(fields) == 4:
            entry["band"] = (number(fields[2], where), number(fields[3], where))
        elif tag == "comparator_supply" and len(fields) == 4:
            entry["supply"] = number(fields[2], where)
        else:
            raise EstimateError(f"{where}: line {' '.join(fields)!r} not understood")
    for name, entry in ranges.items():
        missing = [key for key in ("trip", "band", "rms") if key not in entry]
        if missing:
            raise EstimateError(f"{path}: the {name} range has no {', '.join(missing)}")
        entry["frequency"], entry["power"] = spectrum(entry.pop("points"), f"{path} {name} range")
    return ranges


def read_idac(path):
    """Currents and output power spectrum of each range and code."""
    print(f"reading the current DAC noise log {path}")
    power = None
    cases = {(name, code): {"points": [], "current": {}} for name in RANGES for code in CODES}
    for where, fields in log_lines(path, "idac_"):
        tag = fields[0]
        if tag == "idac_units":
            power = units_of(fields, "A", where)
            continue
        if len(fields) < 3 or fields[1] not in RANGES or fields[2] not in [str(code) for code in CODES]:
            raise EstimateError(f"{where}: line {' '.join(fields)!r} names no known range and code")
        entry = cases[(fields[1], int(fields[2]))]
        if tag == "idac_density" and len(fields) == 5:
            if power is None:
                raise EstimateError(f"{where}: density before the units line")
            entry["points"].append((number(fields[3], where), positive(fields[4], where) ** power))
        elif tag == "idac_current" and len(fields) == 5:
            level = number(fields[3], where)
            if level in entry["current"]:
                raise EstimateError(f"{where}: second current at {level} V")
            entry["current"][level] = number(fields[4], where)
        else:
            raise EstimateError(f"{where}: line {' '.join(fields)!r} not understood")
    for (name, code), entry in cases.items():
        for level in (TRIP_LEVEL, MID_RAMP):
            if entry["current"].get(level, 0) <= 0:
                raise EstimateError(f"{path}: the {name} range at code {code} has no positive current at {level} V")
        entry["frequency"], entry["power"] = spectrum(entry.pop("points"), f"{path} {name} range code {code}")
    return cases


def interpolate(frequency, power, points):
    """Power density at the given frequencies, straight between points on log scales."""
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(power)))


def covered(frequency, low, high, where):
    if low < frequency[0] * (1 - 1e-6) or high > frequency[-1] * (1 + 1e-6):
        raise EstimateError(f"{where}: spectrum {frequency[0]:g} to {frequency[-1]:g} Hz "
                            f"does not cover {low:g} to {high:g} Hz")


def band_rms(frequency, power, low, high, where="spectrum"):
    """Root of the power density integrated from low to high."""
    if not 0 < low < high:
        raise EstimateError(f"{where}: band {low:g} to {high:g} Hz is empty")
    covered(frequency, low, high, where)
    decades = math.log10(high / low)
    grid = np.geomspace(low, high, max(int(decades * 400), 2) + 1)
    return math.sqrt(np.trapezoid(interpolate(frequency, power, grid), grid))


def window_rms(frequency, power, width, low, where="spectrum"):
    """Root of the power density integrated from low upwards through the window of a ramp of this width.

    The window is |H(f)|^2 = T^2 sinc^2(pi f T), so a white one-sided density S gives S T / 2.
    """
    high = frequency[-1]
    if high < EXACT_LOBES / width:
        raise EstimateError(f"{where}: spectrum ends at {high:g} Hz, below {EXACT_LOBES} / width")
    covered(frequency, low, high, where)
    grid = np.geomspace(low, high, int(math.log10(high / low) * 400) + 1)
    lobes = np.arange(1, 64 * EXACT_LOBES + 1) / (64 * width)
    grid = np.union1d(grid, lobes[lobes > low])

    # sinc^2 averages to 1 / (2 (pi f T)^2) over a lobe
    weight = np.where(grid * width <= EXACT_LOBES,
                      (width * np.sinc(grid * width)) ** 2,
                      1 / (2 * (math.pi * grid) ** 2))
    return math.sqrt(np.trapezoid(interpolate(frequency, power, grid) * weight, grid))


def estimate(comparator, idac, capacitance):
    """Rows of the jitter table, one per range and code."""
    rows = []
    for name in RANGES:
        stage = comparator[name]
        low, high = stage["band"]
        where = f"comparator {name} range"

        # integral of the printed spectrum against the simulator's own
        comparator_rms = band_rms(stage["frequency"], stage["power"], low, high, where)
        if abs(comparator_rms / stage["rms"] - 1) > 0.05:
            raise EstimateError(f"{where}: {comparator_rms:.4g} V from the spectrum against "
                                f"{stage['rms']:.4g} V from the bench over {low:g} to {high:g} Hz")

        for code in CODES:
            ramp = idac[(name, code)]
            width = capacitance * (stage["trip"] - VSTART) / ramp["current"][MID_RAMP]
            slope = ramp["current"][TRIP_LEVEL] / capacitance
            charge = window_rms(ramp["frequency"], ramp["power"], width, low, f"current DAC {name} range code {code}")
            ramp_rms = charge / capacitance
            jitter = math.hypot(comparator_rms, ramp_rms) / slope
            rows.append({"range": name, "code": code, "width": width, "slope": slope,
                         "comparator": comparator_rms, "ramp": ramp_rms, "jitter": jitter,
                         "ppm": 1e6 * jitter / width, "band": (low, high)})
    return rows


def engineering(value, unit):
    """Value with a prefix that leaves one to three digits before the point."""
    for scale, prefix in ((1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def table(rows):
    header = ["Range", "Code", "Width", "Slope", "Comparator", "Ramp", "Jitter rms", "Jitter"]
    lines = [[row["range"], str(row["code"]), engineering(row["width"], "s"),
              f"{row['slope'] * 1e-6:.4g} V/us", engineering(row["comparator"], "V"),
              engineering(row["ramp"], "V"), engineering(row["jitter"], "s"), f"{row['ppm']:.3g} ppm"]
             for row in rows]
    sizes = [max(len(line[column]) for line in [header] + lines) for column in range(len(header))]
    return ["  ".join(cell.ljust(size) for cell, size in zip(line, sizes)).rstrip() for line in [header] + lines]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("comparator_log", help="output of benches/blocks/comparator_noise.sp")
    parser.add_argument("idac_log", help="output of benches/blocks/idac_noise.sp")
    parser.add_argument("--capacitance", type=float, default=RAMP_CAPACITANCE, help="RAMP capacitance in F")
    arguments = parser.parse_args(argv)
    try:
        if not arguments.capacitance > 0:
            raise EstimateError(f"capacitance {arguments.capacitance} F is not positive")
        comparator = read_comparator(arguments.comparator_log)
        idac = read_idac(arguments.idac_log)
        rows = estimate(comparator, idac, arguments.capacitance)
    except EstimateError as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    low = rows[0]["band"][0]
    print(f"RAMP {arguments.capacitance * 1e12:g} pF, noise from {low:g} Hz, comparator up to its -3 dB bandwidth")
    for line in table(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
