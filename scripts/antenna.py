#!/usr/bin/env python3
"""Antenna rules of the kit"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

import layout_rules

DECK = os.path.join("libs.tech", "klayout", "tech", "drc", "run_drc.py")
DEFAULT_KIT = "ihp-sg13g2"
TIME_LIMIT_S = 600
FINISHED = "Completed running Antenna checks."

# value that each cumulative rule compares with its limit
RATIO_OF_LAYER = {
    "Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
    "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
    "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
    "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GEOMETRY = re.compile(r"(polygon|box|edge|edge-pair|path): \((.*)\)")
POINT = re.compile(rf"({NUMBER}),({NUMBER})")
PROPERTY = re.compile(rf"\[#(\w+)\] float: ({NUMBER})")


class AntennaError(Exception):
    pass


def say(text):
    print(f"antenna: {text}", flush=True)


def check_layout(path, top_name):
    try:
        layout, cell = layout_rules.read_layout(path, top_name)
    except layout_rules.LayoutError as error:
        raise AntennaError(str(error)) from None
    return cell.name


def check_netlist(path, top_name):
    try:
        layout_rules.check_netlist(path, top_name)
    except layout_rules.LayoutError as error:
        raise AntennaError(str(error)) from None


def find_deck(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AntennaError("PDK_ROOT is not set, so the kit's antenna deck cannot be found")
    deck = os.path.join(root, kit, DECK)
    if not os.path.isfile(deck):
        raise AntennaError(f"no antenna deck {deck}")
    return deck


def run_deck(deck, layout, top, folder):
    # Pass --density_thr too, because the deck hands it to KLayout as its thread count
    command = [sys.executable, deck, f"--path={os.path.abspath(layout)}", f"--topcell={top}",
               "--antenna_only", "--mp=1", "--density_thr=1", f"--run_dir={folder}"]
    log_path = os.path.join(folder, "antenna_deck.log")
    name = f"{os.path.splitext(os.path.basename(layout))[0]}_{top}_antenna.lyrdb"
    report = os.path.join(folder, name)
    if os.path.exists(report):
        os.remove(report)
    say(f"running {' '.join(command)}")
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise AntennaError(f"the antenna deck did not finish in {TIME_LIMIT_S} s, see {log_path}") from None
    with open(log_path, errors="replace") as log:
        text = log.read()
    for line in text.splitlines()[-3:]:
        say(f"deck: {line}")

    # The deck exits 1 both for violations and for its own failures
    if done.returncode not in (0, 1):
        raise AntennaError(f"the antenna deck exited with {done.returncode}, see {log_path}")
    if FINISHED not in text:
        raise AntennaError(f"the antenna deck stopped before its last rule (exit {done.returncode}), see {log_path}")
    if not os.path.isfile(report):
        raise AntennaError(f"the antenna deck wrote no report {name} in {folder}, see {log_path}")
    return report, done.returncode


def category_limits(element, prefix=""):
    """Rule names of the report, each with the limit that ends its description (None without one)."""
    limits = {}
    for category in element.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise AntennaError("the report has a category without a name")
        full = prefix + name
        numbers = re.findall(NUMBER, category.findtext("description") or "")
        limits[full] = float(numbers[-1]) if numbers else None
        inner = category.find("categories")
        if inner is not None:
            limits.update(category_limits(inner, full + "."))
    return limits


def read_item(item, categories, index):
    rule = (item.findtext("category") or "").strip().strip("'")
    if rule not in categories:
        raise AntennaError(f"item {index} of the report has rule {rule!r}, which the report does not list")
    cell = (item.findtext("cell") or "").strip()
    if not cell:
        raise AntennaError(f"item {index} ({rule}) names no cell")
    texts = [(value.text or "").strip() for value in item.iter("value")]
    shapes = [GEOMETRY.fullmatch(text) for text in texts]
    shapes = [match for match in shapes if match]
    if len(shapes) != 1:
        raise AntennaError(f"item {index} ({rule}) has {len(shapes)} shapes where one was expected")
    points = [(float(x), float(y)) for x, y in POINT.findall(shapes[0][2])]
    if len(points) < 2:
        raise AntennaError(f"item {index} ({rule}) has a shape that cannot be read: {shapes[0][0]!r}")
    properties = {}
    for text in texts:
        match = PROPERTY.fullmatch(text)
        if match:
            properties[match[1]] = float(match[2])
    xs, ys = zip(*points)
    return {"rule": rule, "cell": cell, "box": (min(xs), min(ys), max(xs), max(ys)), "properties": properties}


def read_report(path):
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as error:
        raise AntennaError(f"the report {path} cannot be read: {error}") from None
    if root.tag != "report-database":
        raise AntennaError(f"{path} is no KLayout report (its root is {root.tag})")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise AntennaError(f"the report {path} has no list of {'categories' if categories is None else 'items'}")
    limits = category_limits(categories)
    if not limits:
        raise AntennaError(f"the report {path} lists no rules")
    return limits, [read_item(item, limits, index) for index, item in enumerate(items.findall("item"), 1)]


def ratio_of(item):
    layer = item["rule"].partition("_")[2]
    return item["properties"].get(RATIO_OF_LAYER.get(layer, ""))


def violations(items, limits):
    """One violation for each marker and rule, with the cumulative layers of a rule taken together."""
    found = {}
    for item in items:
        family, _, layer = item["rule"].partition("_")
        key = (family, item["cell"], item["box"])
        entry = found.setdefault(key, {"family": family, "cell": item["cell"], "box": item["box"],
                                       "layers": [], "ratio": None, "limit": limits[item["rule"]]})
        if layer:
            entry["layers"].append(layer)
        ratio = ratio_of(item)
        if ratio is not None and (entry["ratio"] is None or ratio > entry["ratio"]):
            entry["ratio"] = ratio
    return list(found.values())


def describe(entry, top):
    x1, y1, x2, y2 = entry["box"]
    text = f"{entry['family']} violation at ({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f}) um"
    if entry["cell"] != top:
        text += f" of cell {entry['cell']}"
    if entry["layers"]:
        # Order the layers as made, because the report lists them in any order
        made = list(RATIO_OF_LAYER)
        layers = sorted(entry["layers"], key=lambda layer: made.index(layer) if layer in made else len(made))
        text += f", from {layers[0]} to {layers[-1]}"
    if entry["ratio"] is not None:
        text += f", ratio {entry['ratio']:.1f}"
        if entry["limit"] is not None:
            text += f" against {entry['limit']:g}"
    return text


def measure(deck, layout, top, folder):
    report, code = run_deck(deck, layout, top, folder)
    say(f"reading {report}")
    limits, items = read_report(report)
    found = violations(items, limits)
    say(f"{len(limits)} rules, {len(items)} markers, {len(found)} violations")
    if code == 1 and not items:
        raise AntennaError("the antenna deck exited with 1 but its report has no marker")
    for entry in sorted(found, key=lambda entry: (entry["family"], entry["box"])):
        say(describe(entry, top))
    return len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the kit's antenna rules on a layout and count the violations.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist that must define the cell, so the layout is the one signed off")
    parser.add_argument("--kit", default=DEFAULT_KIT, help=f"kit folder under PDK_ROOT (default: {DEFAULT_KIT})")
    options = parser.parse_args(argv)

    try:
        say(f"reading {options.layout}")
        top = check_layout(options.layout, options.top)
        if options.netlist:
            check_netlist(options.netlist, top)
        deck = find_deck(options.kit)

        # Run in a folder of its own
        base = os.environ.get("SIGNOFF_DIR")
        if base:
            folder = os.path.join(base, "antenna")
            os.makedirs(folder, exist_ok=True)
            count = measure(deck, options.layout, top, folder)
        else:
            with tempfile.TemporaryDirectory(prefix="antenna_") as folder:
                count = measure(deck, options.layout, top, folder)
    except AntennaError as error:
        print(f"antenna: failed: {error}", file=sys.stderr, flush=True)
        return 2

    print(f"antenna_violations = {count}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
