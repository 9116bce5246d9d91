#!/usr/bin/env python3
"""Merge parallel transistor units of an extracted netlist"""
import argparse
import re
import sys

from merge_mim import join_lines, number

TRANSISTORS = {"sg13_hv_pmos", "sg13_hv_nmos", "sg13_lv_pmos", "sg13_lv_nmos"}
OTHER_DEVICES = {"cap_cmim", "cap_rfcmim", "rppd", "rsil", "rhigh", "ntap1", "ptap1",
                 "dantenna", "dpantenna", "ddnwpsub", "npn13G2", "npn13G2l", "npn13G2v"}
SIZE = ("w", "l", "ng")
JUNCTION = ("ad", "pd", "as", "ps", "pre_layout")


def read_transistor(line):
    """Name, terminals, model and parameters (name, text, value) of one transistor line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    nodes = [word for word in words[1:] if "=" not in word]
    pairs = [word.split("=", 1) for word in words[1:] if "=" in word]
    if len(nodes) != 5 or nodes[4] not in TRANSISTORS or words[5] != nodes[4]:
        raise ValueError(f"expected NAME D G S B MODEL PARAMETERS: {line}")
    parameters = {}
    for key, value in pairs:
        key = key.lower()
        if key not in SIZE + JUNCTION + ("m",):
            raise ValueError(f"parameter {key} would be dropped: {line}")
        if key in parameters:
            raise ValueError(f"parameter {key} given twice: {line}")
        parameters[key] = (value, number(value))
    if "w" not in parameters or "l" not in parameters:
        raise ValueError(f"no w or l: {line}")
    count = parameters.pop("m", ("1", 1.0))[1]
    if count < 1 or count != int(count):
        raise ValueError(f"m is not a whole number: {line}")
    return words[0], tuple(nodes[:4]), nodes[4], parameters, int(count)


def check_other(line):
    """Refuse an element line that is neither a transistor, a kit device nor a parasitic."""
    words = line.split()
    letter = words[0][0].upper()
    if letter in "CR" and len(words) >= 4:
        return
    if letter == "X":
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1] in OTHER_DEVICES:
            return
    raise ValueError(f"unreadable device line: {line}")


def merge(text):
    """Netlist text with the units of each transistor group merged, and the counts."""
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError("no .subckt in the netlist")

    # sort the transistors into groups of equal terminals, model and size
    groups, kept = {}, []
    devices_in = dummies = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.":
            kept.append(line)
            continue
        if words[0][0] not in "Xx" or not any(word in TRANSISTORS for word in words[1:]):
            check_other(line)
            kept.append(line)
            continue
        name, nodes, model, parameters, count = read_transistor(line)
        devices_in += 1
        if len(set(nodes)) == 1:
            dummies += 1
            continue
        key = (nodes, model) + tuple(parameters.get(size, (None, None))[1] for size in SIZE)
        if key not in groups:
            groups[key] = {"name": name, "parameters": parameters, "count": 0}
            kept.append(key)
        group = groups[key]
        for field in JUNCTION:
            first = group["parameters"].get(field, (None, None))[1]
            if parameters.get(field, (None, None))[1] != first:
                raise ValueError(f"{name} differs from {group['name']} in {field}, so the two cannot be one device")
        group["count"] += count
    if devices_in == 0:
        raise ValueError("no transistor in the netlist")

    # write each group where its first unit stood
    out = []
    for item in kept:
        if isinstance(item, tuple):
            group = groups[item]
            values = " ".join(f"{key}={text}" for key, (text, _) in group["parameters"].items())
            out.append(f"{group['name']} {' '.join(item[0])} {item[1]} {values} m={group['count']}")
        else:
            out.append(item)
    return "\n".join(out) + "\n", devices_in, len(groups), dummies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="extracted netlist")
    parser.add_argument("target", help="netlist to write")
    arguments = parser.parse_args()

    print(f"merging transistor units of {arguments.source}")
    try:
        with open(arguments.source) as stream:
            text, devices_in, devices_out, dummies = merge(stream.read())
    except (OSError, ValueError) as error:
        print(f"merge_units: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as stream:
        stream.write(text)
    print(f"{devices_in} transistors in, {devices_out} out, {dummies} shorted dummies dropped, "
          f"written to {arguments.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
