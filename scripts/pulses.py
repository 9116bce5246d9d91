"""Pulse measurements on ngspice wrdata files."""
import argparse
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_wrdata(path, count):
    """Return time and `count` signal columns from an ngspice wrdata file."""
    try:
        rows = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if rows.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {rows.shape[1]} columns, expected {2 * count}")
    if rows.shape[0] < 3:
        raise MeasureError(f"{path}: only {rows.shape[0]} rows")
    time = rows[:, 0]
    if not np.all(np.diff(time) > 0):
        raise MeasureError(f"{path}: time does not increase")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: values that are not finite")
    return time, [rows[:, 2 * k + 1] for k in range(count)]


def crossings(time, value, level):
    """Interpolated times where value crosses level, with +1 rising and -1 falling."""
    above = value > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - value[k]) / (value[k + 1] - value[k])
        found.append((time[k] + fraction * (time[k + 1] - time[k]), 1 if above[k + 1] else -1))
    return found


def pulses(time, value, level):
    """Pulses as (start, end) pairs; end is None for a pulse still high at the end."""
    found = []
    start = time[0] if value[0] > level else None
    for moment, direction in crossings(time, value, level):
        if direction > 0:
            start = moment
        elif start is not None:
            found.append((start, moment))
            start = None
    if start is not None:
        found.append((start, None))
    return found


def width(pulse):
    if pulse[1] is None:
        raise MeasureError(f"pulse starting at {pulse[0]:.4g} s does not end")
    return pulse[1] - pulse[0]


def relative(measured, expected):
    return measured / expected - 1


def check_main(time, sites, trigger, vdd):
    """Figures and pass flags of the main sequence."""
    half = vdd / 2
    edges = [moment for moment, direction in crossings(time, trigger, half) if direction > 0]
    if len(edges) != 11:
        raise MeasureError(f"{len(edges)} trigger edges, expected 11")

    # expected trigger of each site pulse
    plan = {0: [0, 7], 1: [1, 8], 2: [2, 9], 3: [5, 6]}
    figures = {}
    flags = {}
    found = {site: pulses(time, sites[site], half) for site in range(4)}
    for site, expected in plan.items():
        got = found[site]
        flags[f"site{site}_count"] = len(got) == len(expected)
        figures[f"site{site}_pulses"] = len(got)
        for pulse, trigger_index in zip(got, expected):
            delay = pulse[0] - edges[trigger_index]
            flags[f"site{site}_start_{trigger_index}"] = 0 <= delay < 50e-9
    if not all(flags.values()):
        figures["pulse_ok"] = 0
        return figures, flags

    w1, w5 = width(found[0][0]), width(found[0][1])
    w2, w6 = width(found[1][0]), width(found[1][1])
    w3, w7 = width(found[2][0]), width(found[2][1])
    w4a, w4b = width(found[3][0]), width(found[3][1])
    for name, value in [("w1", w1), ("w2", w2), ("w3", w3), ("w4a", w4a), ("w4b", w4b),
                        ("w5", w5), ("w6", w6), ("w7", w7)]:
        figures[f"width_{name}_us"] = value * 1e6

    # widths that must agree
    flags["trigger_width"] = abs(relative(w2, w1)) <= 0.005
    flags["late_triggers"] = abs(relative(w3, w1)) <= 0.005
    flags["pair_200ns"] = abs(relative(w4b, w4a)) <= 0.005 and abs(relative(w4a, w1)) <= 0.005
    flags["code_step"] = abs(relative(w6, w7)) <= 0.005
    flags["code_63"] = abs(relative(w5 / w1, 127 / 63)) <= 0.03
    flags["code_64"] = abs(relative(w7 / w1, 127 / 64)) <= 0.03

    # unselected sites stay low
    for site in range(4):
        mask = np.ones(len(time), dtype=bool)
        for pulse in found[site]:
            mask &= ~((time > pulse[0] - 10e-9) & (time < pulse[1] + 50e-9))
        peak = float(np.max(sites[site][mask]))
        figures[f"site{site}_quiet_peak_v"] = peak
        flags[f"site{site}_quiet"] = peak < 0.1 * vdd

    figures["pulse_ok"] = int(all(flags.values()))
    return figures, flags


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["main"])
    parser.add_argument("path", nargs="?", help="default: main_sites.txt in $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, help="default: $SIGNOFF_VDD")
    args = parser.parse_args(argv)
    try:
        if args.path is None:
            args.path = os.path.join(os.environ["SIGNOFF_DIR"], "main_sites.txt")
        if args.vdd is None:
            args.vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: no path or supply given: {error}", file=sys.stderr)
        return 1
    try:
        time, signals = read_wrdata(args.path, 5)
        figures, flags = check_main(time, signals[:4], signals[4], args.vdd)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, ok in flags.items():
        if not ok:
            print(f"check failed: {name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
