"""Crossing corner table."""
import argparse
import csv
import os
import sys
import textwrap
import tomllib

SOLVER_FAILURES = ["gmin stepping failed", "source stepping failed", "timestep too small"]
STATUSES = ["met", "missed", "measured", "not measured"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Benches of the configuration that a run can leave out, with the reason
OPTIONAL = {
    "slow": "The slow-range bench of the whole generator (``benches/slow.sp``) was left out of this run "
            "by ``CROSSINGS_WHOLE``; a plain ``make crossings`` runs it at the same corners as the fast bench.",
}


class TableError(Exception):
    pass


def read_config(path):
    """Corners, rows and benches of a configuration."""
    try:
        with open(path, "rb") as stream:
            config = tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    benches = {bench["name"]: bench.get("deck", bench.get("command", "")) for bench in config.get("bench", [])}
    if not corners or not rows or not benches:
        raise TableError(f"{path} has no corners, rows or benches")
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise TableError(f"{path}: row {row['name']} reads bench {bench}, which is not configured")
    return corners, rows, benches


def read_lines(path):
    try:
        with open(path) as stream:
            return stream.read().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error


def read_plan(runs):
    """Bench and corner of every planned run, in order."""
    plan = []
    for number, line in enumerate(read_lines(os.path.join(runs, "plan")), 1):
        words = line.split()
        if len(words) != 3:
            raise TableError(f"{runs}/plan line {number}: expected CONFIG BENCH CORNER, got {line!r}")
        plan.append((words[1], words[2]))
    if not plan:
        raise TableError(f"{runs}/plan is empty")
    return plan


def read_values(path, corner):
    """Values of each row from a values.csv of one corner."""
    with open(path, newline="") as stream:
        records = list(csv.reader(stream))
    if not records or records[0] != VALUES_HEADER:
        raise TableError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, record in enumerate(records[1:], 2):
        if len(record) != len(VALUES_HEADER):
            raise TableError(f"{path} line {number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = record
        if where != corner:
            raise TableError(f"{path} line {number}: corner {where}, expected {corner}")
        try:
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"{path} line {number}: value {value!r} is not a number") from error
        values.setdefault(row, []).append((number_value, unit, netlist))
    return values


def read_status(path, labels):
    """Limit and status of each row from a table.md, rows found by their label."""
    lines = [line for line in read_lines(path) if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or not set("".join(cells[1])) <= set("-"):
        raise TableError(f"{path}: not a table with the columns {', '.join(TABLE_HEADER)}")
    found = {}
    for line, record in zip(lines[2:], cells[2:]):
        if len(record) != len(TABLE_HEADER):
            raise TableError(f"{path}: {line!r} has {len(record)} columns")
        label, limit, status = record[0], record[1], record[-1]
        if label not in labels:
            raise TableError(f"{path}: row {label!r} is not in the configuration")
        if status.removesuffix(" on the schematic") not in STATUSES:
            raise TableError(f"{path}: row {label!r} has the unknown status {status!r}")
        found[labels[label]] = (limit, status)
    return found


def scan_logs(folder):
    """Solver failures, ngspice errors and gmin stepping in the ngspice logs under a folder."""
    failures, errors, stepped = [], [], 0
    for base, _, files in sorted(os.walk(folder)):
        for name in sorted(files):
            if name != "run.log":
                continue
            text = open(os.path.join(base, name), errors="replace").read()
            lower = text.lower()
            failures += [message for message in SOLVER_FAILURES if message in lower]
            errors += [line.strip() for line in text.splitlines() if line.strip().lower().startswith("error")]
            stepped += lower.count("starting dynamic gmin stepping")
    return sorted(set(failures)), list(dict.fromkeys(errors)), stepped


def read_run(runs, bench, corner, labels):
    """Outcome of one run: exit status, seconds, values, statuses and faults."""
    folder = os.path.join(runs, bench, corner)
    run = {"folder": folder, "exit": None, "seconds": None, "values": {}, "status": {}, "faults": [], "solver": [],
           "errors": [], "gmin": 0}
    try:
        run["exit"] = int(read_lines(os.path.join(folder, "exit_status"))[0])
        run["seconds"] = int(read_lines(os.path.join(folder, "seconds"))[0])
    except (TableError, IndexError, ValueError):
        run["faults"].append("the run left no exit status")
        return run
    if run["exit"] != 0:
        run["faults"].append(f"signoff sim exited with status {run['exit']}")

    # read what signoff left, a missing file being a failed run
    spec = os.path.join(folder, "signoff", "spec")
    for name, reader, key in (("values.csv", lambda path: read_values(path, corner), "values"),
                              ("table.md", lambda path: read_status(path, labels), "status")):
        path = os.path.join(spec, name)
        if os.path.exists(path):
            run[key] = reader(path)
        else:
            run["faults"].append(f"no {name}")

    # a failed operating point goes on silently as a transient one
    logs = os.path.join(spec, bench, corner)
    if not os.path.isdir(logs):
        run["faults"].append("no ngspice log")
    if os.path.isdir(logs):
        run["solver"], run["errors"], run["gmin"] = scan_logs(logs)
    return run


def number(value):
    return f"{value:.4g}"


def judge_cell(row, run):
    """Values of one row at one corner, its verdict, and whether that is a failure."""
    values = " / ".join(number(value) for value, _, _ in run["values"].get(row["name"], []))
    limit, status = run["status"].get(row["name"], ("", ""))
    if run["solver"]:
        return values, f"failed ({', '.join(run['solver'])})", True
    if not status:
        return "", "failed (" + ("; ".join(run["faults"]) or "row not in table.md") + ")", True
    if status.startswith("not measured"):
        return "", "failed (not measured)", True
    word = status.removesuffix(" on the schematic")
    return values, word, word != "met"


def collect(config_path, runs):
    corners, rows, benches = read_config(config_path)
    plan = read_plan(runs)
    labels = {row.get("about", row["name"]): row["name"] for row in rows}
    names = [corner["name"] for corner in corners]
    for bench, corner in plan:
        if bench not in benches or corner not in names:
            raise TableError(f"{runs}/plan runs {bench} at {corner}, which the configuration lacks")
    results = {}
    for bench, corner in plan:
        print(f"reading {bench} at {corner}")
        results[bench, corner] = read_run(runs, bench, corner, labels)
    return corners, rows, benches, plan, results


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + body:
        lines.append("   * - " + (record[0] or " "))
        lines += ["     - " + (cell or " ") for cell in record[1:]]
    return lines


def read_optional(path, default=""):
    try:
        return read_lines(path)[0].strip()
    except (TableError, IndexError):
        return default


def drawn_text(config_path):
    """Say which cells come from a drawn layout and which from a schematic."""
    with open(config_path, "rb") as stream:
        drawn = [cell["name"] for cell in tomllib.load(stream).get("cell", []) if cell.get("layout")]
    if not drawn:
        return ("Every figure is schematic: the leaf cells are their schematic netlists (xschem or "
                "hand-written SPICE) with the estimated wire loads of the decks, and none comes from an "
                "extracted layout. ")
    return (f"The {', '.join(drawn)} cell is extracted from its drawn layout in each run. Every other "
            "leaf cell is its schematic netlist (xschem or hand-written SPICE) with the estimated wire "
            "loads of the decks. ")


def write_document(config_path, runs, target):
    corners, rows, benches, plan, results = collect(config_path, runs)
    names = [corner["name"] for corner in corners]
    planned = {}
    for bench, corner in plan:
        planned.setdefault(bench, []).append(corner)

    # run facts
    revision = read_optional(os.path.join(runs, "revision"), "unknown")
    changes = read_lines(os.path.join(runs, "changes")) if os.path.exists(os.path.join(runs, "changes")) else []
    started = read_optional(os.path.join(runs, "started"), "an unknown date")
    try:
        minutes = (int(read_optional(os.path.join(runs, "finished_seconds")))
                   - int(read_optional(os.path.join(runs, "started_seconds")))) / 60
        duration = f"{minutes:.1f} minutes"
    except ValueError:
        duration = "an unknown time"
    netlists = sorted({netlist for run in results.values() for values in run["values"].values()
                       for _, _, netlist in values})

    lines = ["Crossing corners", "================", "",
             ".. This file is generated by scripts/crossings_table.py from the runs of make crossings.",
             "   Edit the script or the configuration, not this file.", ""]
    lines += [
        "The sign-off corners put slow devices with the low supply and the worst-case "
        "passives, and fast devices with the high supply and the best-case passives. "
        "The ranges of the specification also allow other pairings, and these crossings "
        "are run here: slow devices when cold (ss_cold), fast devices when hot at the low "
        "supply (ff_hot), and passives against transistors (ss_bcs, ff_wcs). The typical "
        "corner is run as a reference. ss_cold is also a sign-off corner, but there only "
        "the whole generator runs.", "",
        "Each block's shortest testbench runs once at every corner, and each block is held "
        "to its budget in the plan of the architecture. The whole generator runs in the fast "
        "range at the two crossings of passives against transistors. These runs are outside "
        "CI, and this page is their record, failures included.", ""]

    # corners
    lines += ["Corners", "-------", ""]
    body = []
    for corner in corners:
        passives = "/".join(dict.fromkeys([corner.get("res", "typical"), corner.get("cap", "typical")]))
        body.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g} V",
                     f"{corner['temp']:g} C", passives, corner.get("hbt", "typical"),
                     f"{corner.get('params', {}).get('vddl', '')} V"])
    lines += list_table(["Corner", "Devices", "VDD", "Temperature", "Resistors and capacitors", "HBT", "VDDL"], body)
    lines += ["", "VDDL is the low end of its range at 3.0 V and the high end at 3.6 V. "
              "The HBT models follow the devices, because they are transistors too.", ""]

    # how the run was made
    dirty = " with uncommitted changes to " + ", ".join(line[3:] for line in changes) if changes else ""
    lines += ["Run", "---", "",
              f"The figures below were made by ``make crossings`` on {started}, at revision "
              f"``{revision}``{dirty}. The whole run took {duration}. Every bench ran through "
              f"``signoff sim {config_path} BENCH --corner NAME --samples 0`` on one ngspice thread. "
              + drawn_text(config_path) +
              f"signoff marks their netlists as {', '.join(repr(name) for name in netlists) or 'nothing'}.", "",
              "A cell reads failed where the run left no value, where the row was not measured, or "
              "where the ngspice log reports " + ", ".join(f"'{message}'" for message in SOLVER_FAILURES)
              + ", because a failed operating point silently becomes a transient one.", "",
              "You can repeat the run with ``make crossings``, which keeps at most two runs going at once "
              "(``CROSSINGS_JOBS``).", ""]

    # figures
    failures = []
    body = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in planned:
            continue
        limit = next((results[bench, corner]["status"].get(row["name"], ("", ""))[0]
                      for corner in planned[bench] if row["name"] in results[bench, corner]["status"]), "")
        unit = row.get("unit", "")
        cells = []
        for corner in names:
            if corner not in planned[bench]:
                cells.append("not run")
                continue
            run = results[bench, corner]
            values, verdict, failed = judge_cell(row, run)
            cells.append(f"{values} {verdict}".strip())
            if failed:
                measured = f"{values} {unit}, " if values else ""
                failures.append(f"{row['name']} at {corner}: {measured}{verdict} (``{run['folder']}``)")
        body.append([row["name"], row.get("about", ""), f"{limit} {unit}".strip()] + cells + [f"``{benches[bench]}``"])
    lines += ["Results", "-------", "",
              "Each value is followed by met or missed against its limit, as signoff judged it.", ""]
    lines += list_table(["Row", "Figure", "Limit"] + names + ["Bench"], body)
    lines += [""]

    # failures
    lines += ["Failures", "--------", ""]
    for bench, corner in plan:
        run = results[bench, corner]
        for fault in (run["faults"] + [f"ngspice log reports '{message}'" for message in run["solver"]]
                      + [f"ngspice log reports '{error}'" for error in run["errors"]]):
            failures.append(f"{bench} at {corner}: {fault} (``{run['folder']}``)")
    if failures:
        lines += ["These rows and runs were missed or failed:", ""] + [f"* {failure}" for failure in failures]
    else:
        lines += ["Every row was met at every corner where its bench ran, and no log reports a solver failure."]
    lines += [""]

    # runs
    lines += ["Runs", "----", "",
              "Each run keeps its deck, log and the signoff table in its folder. The operating point "
              "column counts the analyses whose operating point needed gmin stepping, which then "
              "completed. This is not a failure, but it shows where Newton iteration alone did not "
              "converge.", ""]
    body = []
    for bench, corner in plan:
        run = results[bench, corner]
        solver = ", ".join(run["solver"]) or "none"
        stepping = f"gmin stepping in {run['gmin']}" if run["gmin"] else "direct"
        body.append([bench, corner, "no record" if run["exit"] is None else str(run["exit"]),
                     "" if run["seconds"] is None else str(run["seconds"]), stepping, solver,
                     str(len(run["errors"])), f"``{run['folder']}``"])
    lines += list_table(["Bench", "Corner", "Exit status", "Seconds", "Operating point", "Solver failures",
                         "ngspice errors", "Folder"], body)
    lines += [""]

    # what was left out
    lines += ["Not run", "-------", ""]
    notes = []
    for bench in benches:
        if bench not in planned:
            notes.append(OPTIONAL.get(bench, f"The bench {bench} is in the configuration but was not run."))
        elif len(planned[bench]) < len(names):
            missing = [corner for corner in names if corner not in planned[bench]]
            notes.append(f"The {bench} bench ran only at {', '.join(planned[bench])}, "
                         f"and not at {', '.join(missing)}.")
    if not notes:
        notes = ["Every bench of the configuration ran at every corner."]
    lines += [f"* {note}" for note in notes] + [""]

    # wrap the paragraphs, leaving tables and lists alone
    wrapped = []
    for line in lines:
        if len(line) > 88 and not line.startswith((" ", "*", "..")):
            wrapped += textwrap.wrap(line, 88, break_on_hyphens=False)
        else:
            wrapped.append(line)
    with open(target, "w") as stream:
        stream.write("\n".join(wrapped) + "\n")
    print(f"wrote {target}: {len(plan)} runs, {len(failures)} failures")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        failures = write_document(arguments.config, arguments.runs, arguments.target)
    except TableError as error:
        print(f"crossings table: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"failed: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
