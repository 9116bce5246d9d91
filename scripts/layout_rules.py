#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing"""
import argparse
import math
import os
import re
import sys

import klayout.db as db

# GDS numbers of the SG13G2 drawing layers
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Every measurement needs these, and a drawn cdac always has them
REQUIRED = ("Activ", "Metal1")

TIE_RULE = "LU.b"
TIE_DISTANCE_UM = 20.0

# rule, layer, wider than (um), parallel run above (um), space (um)
SPACE_RULES = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    SPACE_RULES += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                    (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
SPACE_RULES += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

CIRCLE_POINTS = 256
LISTED_PLACES = 20


class LayoutError(Exception):
    pass


def say(text):
    print(f"layout_rules: {text}", flush=True)


def figure(name, value):
    text = str(value) if isinstance(value, int) else f"{value:.4f}"
    print(f"{name} = {text}", flush=True)


def read_layout(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout file {path}")
    with open(path, "rb") as stream:
        start = stream.read(4)
    if start != b"\x00\x06\x00\x02":
        raise LayoutError(f"{path} is not a GDS stream (it does not begin with a HEADER record)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read: {error}") from None

    tops = [cell.name for cell in layout.top_cells()]
    if top_name is None:
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), so name one with --top")
        top_name = tops[0]
    cell = layout.cell(top_name)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top_name} (top cells: {', '.join(tops) or 'none'})")
    return layout, cell


def check_netlist(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no netlist file {path}")
    with open(path, errors="replace") as stream:
        text = stream.read()
    if not re.search(rf"(?im)^\s*\.subckt\s+{re.escape(top_name)}\s", text):
        raise LayoutError(f"netlist {path} defines no subcircuit {top_name}, so the layout is not the cell signed off")


def flat_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return regions


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def grown(region, radius):
    # Grow by an inscribed polygon, so a point reads covered only when it truly lies within the radius
    step = 2 * math.pi / CIRCLE_POINTS
    points = [db.Point(round(radius * math.cos(index * step)), round(radius * math.sin(index * step)))
              for index in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points))


def latchup_layers(regions, extent):
    # Derive the well and implant areas as the kit's deck does
    digisub = regions["DigiSub"]
    digisub_edge = digisub - digisub.sized(-1)
    pwell = db.Region(extent) - regions["PWell:block"] - regions["NWell"] - digisub_edge
    nplus = (regions["Activ"] - regions["pSD"] - regions["nSD:block"]) & pwell
    pplus = (regions["Activ"] & regions["pSD"]) & pwell
    ties = pplus.overlapping(regions["Cont"])
    return nplus, pplus, ties


def tie_distance(nplus, ties):
    """Largest distance, in dbu, from a point of nplus to the nearest tie."""
    reach = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.ceil(math.hypot(reach.width(), reach.height()))) + 1
    while (nplus - grown(ties, high)).count():
        high *= 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).count():
            low = middle
        else:
            high = middle
    return high, nplus - grown(ties, low)


def measure_ties(regions, cell, dbu):
    extent = cell.bbox()
    nplus, pplus, ties = latchup_layers(regions, extent)
    say(f"{TIE_RULE}: {nplus.count()} N+ areas outside NWell, {pplus.count()} p+ areas outside NWell, "
        f"{ties.count()} of them contacted ties")

    if nplus.is_empty():
        say(f"{TIE_RULE}: no N+ area outside NWell, so no point needs a tie and the distance is printed as 0")
        figure("substrate_tie_distance_um", 0.0)
        return True
    if ties.is_empty():
        say(f"{TIE_RULE}: N+ is drawn outside NWell but there is no contacted substrate tie (p+ Activ with pSD)")
        for polygon in list(nplus.each())[:LISTED_PLACES]:
            say(f"{TIE_RULE}: N+ without a tie at {place(polygon.bbox(), dbu)}")
        return False

    say(f"{TIE_RULE}: growing the ties to find the farthest N+ point")
    distance, farthest = tie_distance(nplus, ties)
    for polygon in list(farthest.each())[:3]:
        say(f"{TIE_RULE}: farthest N+ point, {distance * dbu:.3f} um from a tie, lies near {place(polygon.bbox(), dbu)}")
    beyond = nplus - grown(ties, to_dbu(TIE_DISTANCE_UM, dbu))
    for polygon in list(beyond.each())[:LISTED_PLACES]:
        say(f"{TIE_RULE} violation: N+ farther than {TIE_DISTANCE_UM:g} um from a tie at {place(polygon.bbox(), dbu)}")
    if beyond.count() > LISTED_PLACES:
        say(f"{TIE_RULE}: {beyond.count() - LISTED_PLACES} more N+ pieces lie beyond {TIE_DISTANCE_UM:g} um")
    figure("substrate_tie_distance_um", distance * dbu)
    return True


def wide_pairs(metal, wide, distance, run):
    # Keep shielding off. The wide part shares its edges with the metal, and with shielding those edges
    # hide every neighbour that is wide too, so two wide lines would never be checked against each other.
    return metal.separation_check(wide, distance, whole_edges=False, metrics=db.Region.Euclidian,
                                  min_projection=run + 1, shielded=False)


def measure_spacing(regions, dbu):
    violations = 0
    for rule, layer, wider, run, space in SPACE_RULES:
        metal = regions[layer]
        number, datatype = LAYERS[layer]
        if metal.is_empty():
            continue

        # Select the parts wider than the limit
        source = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = to_dbu(wider / 2, dbu)
        wide = source.sized(-half).sized(half)
        if wide.is_empty():
            say(f"{rule}: no {layer} line is wider than {wider:g} um")
            continue

        # Find the nearest neighbour and the markers under the bound
        window = max(2.0, 2 * space)
        near = wide_pairs(metal, wide, to_dbu(window, dbu), to_dbu(run, dbu))
        close = wide_pairs(metal, wide, to_dbu(space, dbu), to_dbu(run, dbu))
        markers = close.polygons(1)
        markers.merge()
        violations += markers.count()
        if near.is_empty():
            plural = "s" if wide.count() != 1 else ""
            say(f"{rule}: {wide.count()} {layer} area{plural} wider than {wider:g} um, with no neighbour within "
                f"{window:g} um over a run above {run:g} um")
            continue
        nearest = min(near.each(), key=lambda pair: pair.distance())
        smallest = nearest.distance() * dbu
        say(f"{rule}: {layer} ({number}/{datatype}) beside lines wider than {wider:g} um over a run above {run:g} um: "
            f"smallest space {smallest:.3f} um against {space:g} um at {place(nearest.bbox(), dbu)}, "
            f"{markers.count()} violations")
        for marker in list(markers.each())[:LISTED_PLACES]:
            say(f"{rule} violation: {layer} ({number}/{datatype}) space under {space:g} um at {place(marker.bbox(), dbu)}")
        figure(f"{rule.lower().replace('.', '_')}_space_um", smallest)

    figure("wide_space_violations", violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the LU.b tie distance and the wide-line spacing of a layout.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist that must define the cell, so the layout is the one signed off")
    options = parser.parse_args(argv)

    # Read the layout and its layers
    try:
        say(f"reading {options.layout}")
        layout, cell = read_layout(options.layout, options.top)
        if options.netlist:
            check_netlist(options.netlist, cell.name)
        dbu = layout.dbu
        say(f"cell {cell.name}, database unit {dbu:g} um, {place(cell.bbox(), dbu)}")
        regions = flat_regions(layout, cell)
        empty = [name for name in LAYERS if name in REQUIRED or name.startswith(("Metal", "TopMetal"))]
        empty = [name for name in empty if regions[name].is_empty()]
        if empty:
            say(f"no shapes on {', '.join(f'{name} {LAYERS[name][0]}/{LAYERS[name][1]}' for name in empty)}")
        missing = [name for name in REQUIRED if regions[name].is_empty()]
        if missing:
            raise LayoutError(f"cell {cell.name} has nothing on {', '.join(missing)}, so it is no drawn circuit "
                              "and no rule is measured")
    except LayoutError as error:
        print(f"layout_rules: failed: {error}", file=sys.stderr, flush=True)
        return 2

    # Measure both rules
    tied = measure_ties(regions, cell, dbu)
    say("measuring the space beside wide lines")
    measure_spacing(regions, dbu)
    if not tied:
        print("layout_rules: failed: the tie distance has no value, because N+ has no tie", file=sys.stderr, flush=True)
        return 1
    say("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
