#!/usr/bin/env python3
"""Merge parallel MIM capacitors of an extracted netlist"""
import argparse
import math
import re
import sys

DEVICE = "cap_cmim"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """Value of a SPICE number such as 6.4u, 1e-6 or 2meg."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def join_lines(text):
    """Logical lines, with continuation lines joined to the line above."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def read_capacitor(line):
    """Name, top plate, bottom plate, area and perimeter of one MIM instance line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 3 or nodes[2].lower() != DEVICE:
        raise ValueError(f"expected NAME TOP BOTTOM {DEVICE}: {line}")
    unknown = set(values) - {"w", "l", "m"}
    if unknown:
        raise ValueError(f"parameters that would be dropped ({', '.join(sorted(unknown))}): {line}")
    if "w" not in values or "l" not in values:
        raise ValueError(f"no w or l: {line}")
    width, length, count = number(values["w"]), number(values["l"]), number(values.get("m", "1"))
    if width <= 0 or length <= 0 or count < 1 or count != int(count):
        raise ValueError(f"size out of range: {line}")
    return words[0], nodes[0], nodes[1], count * width * length, count * 2 * (width + length)


def rectangle(area, perimeter):
    """Width and length of the rectangle with this area and perimeter, width the larger."""
    half = perimeter / 4
    square = half * half - area
    if square < -1e-9 * half * half:
        raise ValueError(f"no rectangle has area {area:g} and perimeter {perimeter:g}")
    spread = math.sqrt(max(square, 0.0))
    return half + spread, half - spread


def merge(text):
    """Netlist text with the MIM units of each plate pair merged, and the counts before and after."""
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[0][0] in "Xx" and any(word.lower() == DEVICE for word in words[1:]):
            name, top, bottom, area, perimeter = read_capacitor(line)
            key = (top, bottom)
            if key not in groups:
                groups[key] = [name, 0.0, 0.0, 0]
                order.append(key)
                kept.append(key)
            groups[key][1] += area
            groups[key][2] += perimeter
            groups[key][3] += 1
        else:
            kept.append(line)
    if not groups:
        raise ValueError(f"no {DEVICE} in the netlist")

    # write each group where its first unit stood
    out = []
    for item in kept:
        if isinstance(item, tuple):
            name, area, perimeter, count = groups[item]
            width, length = rectangle(area, perimeter)
            out.append(f"{name} {item[0]} {item[1]} {DEVICE} l={length * 1e6:.9g}u w={width * 1e6:.9g}u")
        else:
            out.append(item)
    units = sum(group[3] for group in groups.values())
    return "\n".join(out) + "\n", units, len(groups)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist to write")
    arguments = parser.parse_args()

    print(f"merging MIM units of {arguments.source}")
    try:
        with open(arguments.source) as stream:
            text, units, merged = merge(stream.read())
    except (OSError, ValueError) as error:
        print(f"merge_mim: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as stream:
        stream.write(text)
    print(f"{units} {DEVICE} units into {merged}, written to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
