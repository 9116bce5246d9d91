#!/usr/bin/env python3
"""Results table from a sign-off run"""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

BEGIN = "<!-- results table: written by scripts/results_table.py, do not edit by hand -->"
END = "<!-- end of results table -->"


def load_config(path):
    """Read a configuration and the files it includes, in order."""
    if not os.path.isfile(path):
        raise ValueError(f"no configuration {path}")
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    merged = {"spec": [], "cell": [], "kind": config.get("kind"), "library": config.get("library", {})}
    for name in includes:
        included = load_config(name)
        merged["spec"] += included["spec"]
        merged["cell"] += included["cell"]
        merged["kind"] = merged["kind"] or included["kind"]
    merged["spec"] += config.get("spec", [])
    merged["cell"] += config.get("cell", [])
    return merged


def read_values(path):
    """Values by row name, as (where, value, netlist) in file order."""
    if not os.path.isfile(path):
        raise ValueError(f"no values file {path}")
    values = {}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ValueError(f"{path}: not a values table (header {lines[0] if lines else 'missing'})")
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise ValueError(f"{path} line {number}: {len(line)} fields, 5 expected")
        try:
            value = float(line[2])
        except ValueError:
            raise ValueError(f"{path} line {number}: value {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path} line {number}: value {line[2]!r} is not finite")
        values.setdefault(line[0], []).append((line[1], value, line[4]))
    return values


def worst(row, found):
    """The value farthest on the wrong side of the row's limit, with its place."""
    if "max" in row:
        return max(found, key=lambda item: item[1])
    if "min" in row:
        return min(found, key=lambda item: item[1])
    raise ValueError(f"row {row['name']} has no limit")


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def status(row, value):
    ok = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    word = "met" if ok else "missed"
    return word + (" (stretch)" if row.get("stretch") else "")


# figures that come from no transistor netlist, or not from it alone
FIGURE_VIEWS = {
    "model.agreement_pct": "model against schematic, extracted {drawn}",
    "model.inl_lsb": "model",
    "logic.": "RTL in Icarus, model as plant",
    "reset.": "RTL in Icarus",
    "flow.": "routed gates, OpenROAD",
}


def view(config, netlist, figure=""):
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    for prefix, text in FIGURE_VIEWS.items():
        if figure.startswith(prefix):
            return text.format(drawn=", ".join(drawn))
    if netlist == "layout":
        return "extracted layout"
    if netlist == "schematic":
        return "schematic"
    return "schematic" + (f", extracted {', '.join(drawn)}" if drawn else "")


def corner_of(where):
    """The corner a run belongs to, without its sample or condition suffix."""
    return re.split(r"[ _](?:sample|temp|vdd|step_scale)", where)[0]


def table(config, values, pending):
    lines = ["| Figure | Value | Where | Typical (tt) | Runs | View | Limit | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in config["spec"]:
        label = row.get("about", row["name"]).replace("|", r"\|")
        found = values.get(row["name"], [])
        if not found:
            reason = pending.get(row["name"])
            word = f"open: {reason}" if reason else ("not measured (stretch)" if row.get("stretch") else "not measured")
            lines.append(f"| {label} | not measured | | | 0 | | {limit_text(row)} | {word} |")
            continue
        where, value, netlist = worst(row, found)
        typical = [item[1] for item in found if corner_of(item[0]) == "tt"]
        typical_text = f"{typical[0]:.4g}" if len(typical) == 1 else (f"{len(typical)} values" if typical else "")
        verdict = status(row, value)
        if row["name"] in pending:
            verdict += f", open: {pending[row['name']]}"
        lines.append(f"| {label} | {value:.4g} | {where} | {typical_text} | {len(found)} | {view(config, netlist, row.get('figure', ''))} "
                     f"| {limit_text(row)} | {verdict} |")
    return lines


def read_pending(path, name):
    """Reasons of the open rows of one configuration, by row name."""
    reasons = {}
    if path and os.path.isfile(path):
        for line in open(path):
            match = re.match(rf"{re.escape(name)}:spec:(\S+)\s+(.*)", line.strip())
            if match:
                reasons[match.group(1)] = match.group(2)
    return reasons


def replace_block(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the document has no single results block")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + END + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", action="append", required=True, help="configuration, once for each run")
    parser.add_argument("--values", action="append", required=True, help="spec/values.csv of that run")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", required=True, help="words that name the run, for the caption")
    parser.add_argument("--document", help="file whose results block is replaced; prints the table when left out")
    arguments = parser.parse_args(argv)
    if len(arguments.config) != len(arguments.values):
        parser.error("give one --values for each --config")

    parts = []
    for config_path, values_path in zip(arguments.config, arguments.values):
        print(f"reading {config_path} and {values_path}", file=sys.stderr)
        config = load_config(config_path)
        name = os.path.splitext(os.path.basename(config_path))[0]
        values = read_values(values_path)
        parts.append(f"Configuration `{config_path}`, {arguments.run}:\n")
        parts.append("\n".join(table(config, values, read_pending(arguments.pending, name))) + "\n")
    block = "\n".join(parts)

    if arguments.document:
        with open(arguments.document) as stream:
            text = stream.read()
        with open(arguments.document, "w") as stream:
            stream.write(replace_block(text, block))
        print(f"wrote the results block of {arguments.document}", file=sys.stderr)
    else:
        sys.stdout.write(block)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        print(f"results_table: {error}", file=sys.stderr)
        sys.exit(1)
