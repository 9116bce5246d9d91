#!/usr/bin/env python3
"""Every current code in the three ranges at every corner, from the model."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RANGES = [("fast", 10e-6, 10e-9), ("middle", 100e-9, 1e-6), ("slow", 1e-9, 100e-6)]
TEMPERATURES = {"tt": 27, "ss_hot": 70, "ss_cold": 0, "ff_cold": 0}


def sweep(binary, params, ibias, mode, code):
    """Model widths for every code of one sweep, from Icarus."""
    last = 255 if mode == "cdac" else 127
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+model_params={params}", f"+ibias={ibias}",
         f"+mode={mode}", "+first=1", f"+last={last}", f"+code={code}"],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"model sweep failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    return fit.read_widths(result.stdout)


def error_pct(widths, nominal, codes):
    """Worst width error against nominal x 127 / code, and its code."""
    worst = max(codes, key=lambda c: abs(widths[c] * c / 127 / nominal - 1))
    return (widths[worst] * worst / 127 / nominal - 1) * 100, worst


def record(binary, params):
    """Trimmed code and the figures of each range at one corner."""
    trim = sweep(binary, params, 100e-9, "cdac", 127)
    code = fit.best_code({c: w for (_, c), w in trim.items()})
    rows = {}
    for name, ibias, nominal in RANGES:
        widths = {i: w for (i, _), w in sweep(binary, params, ibias, "idac", code).items()}
        rows[name] = {
            "widths": widths,
            "width_127": widths[127],
            "width_1": widths[1],
            "error_16": error_pct(widths, nominal, range(16, 128)),
            "error_1": error_pct(widths, nominal, range(1, 128)),
            "ratio_pct": (widths[1] / (127 * widths[127]) - 1) * 100,
            "inl": fit.inl_lsb(widths),
        }
    return code, rows


def verdict(value, low=None, high=None):
    inside = (low is None or value >= low) and (high is None or value <= high)
    return "within" if inside else "outside"


def table(records, revision):
    """The record in reStructuredText."""
    lines = [
        ".. Written by scripts/model_records.py (make model-records); do not edit.",
        "",
        "Model records",
        "=============",
        "",
        f"The real-number model (model/pulsegen.sv) was run in Icarus at revision {revision}",
        "with the parameters that the model bench fitted at each corner (model/params).",
        "The model picks its own trimmed capacitor code, the one whose middle-range code",
        "127 width is nearest 1 us, and then runs every current code from 1 to 127 in each",
        "range. The errors are against the nominal width times 127 / code (10 ns, 1 us",
        "and 100 us at code 127). Where the specification has a limit on the figure, the",
        "last column says whether the model is within it. These are model figures; the",
        "transistor figures are in the README's results table.",
        "",
    ]
    header = ("Corner", "Range", "Code 127", "Code 1", "Error 16-127", "Error 1-127",
              "Code 1 / 127", "INL", "Limit")
    widths = (14, 7, 12, 12, 20, 20, 12, 9, 40)
    rule = "  ".join("=" * w for w in widths)
    lines += [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for corner, (code, rows) in records.items():
        for name, _, nominal in RANGES:
            row = rows[name]
            unit, scale = {"fast": ("ns", 1e9), "middle": ("us", 1e6), "slow": ("us", 1e6)}[name]
            unit_1 = "ms" if name == "slow" else "us"
            scale_1 = 1e3 if name == "slow" else 1e6
            limits = []
            if name == "middle":
                limits.append(f"trim 3 %: {verdict(abs(row['error_16'][0]), high=3)}")
                limits.append(f"INL 0.5: {verdict(row['inl'], high=0.5)}")
            if name == "fast":
                limits.append(f"8.5-11.5 ns: {verdict(row['width_127'] * 1e9, 8.5, 11.5)}")
            if name == "slow":
                limits.append(f"ratio 8 %: {verdict(abs(row['ratio_pct']), high=8)}")
                if TEMPERATURES.get(corner) == 70:
                    limits.append(f"95-105 us: {verdict(row['width_127'] * 1e6, 95, 105)}")
            cells = (
                f"{corner} ({code})" if name == "fast" else "",
                name,
                f"{row['width_127'] * scale:.4g} {unit}",
                f"{row['width_1'] * scale_1:.4g} {unit_1}",
                f"{row['error_16'][0]:+.2f} % at {row['error_16'][1]}",
                f"{row['error_1'][0]:+.2f} % at {row['error_1'][1]}",
                f"{row['ratio_pct']:+.2f} %",
                f"{row['inl']:.3f}",
                ", ".join(limits) or "none",
            )
            lines.append("  ".join(c.ljust(w) for c, w in zip(cells, widths)).rstrip())
    lines += [rule, "",
              "The corner column gives the model's trimmed capacitor code in parentheses.",
              "Corner temperatures: tt 27 C, ss_hot 70 C, ss_cold and ff_cold 0 C.", ""]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True,
                        help="model bench run folder, with {corner} for the corner's name")
    parser.add_argument("--corners", nargs="+", default=list(TEMPERATURES))
    parser.add_argument("--revision", required=True)
    parser.add_argument("--params", default=str(ROOT / "model" / "params"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "model_records.rst"))
    parser.add_argument("--csv", default=str(ROOT / "build" / "model_records"))
    args = parser.parse_args(argv)

    binary = Path(args.csv) / "model_sweep.vvp"
    binary.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                    str(ROOT / "tb" / "model_sweep_tb.sv"),
                    str(ROOT / "model" / "pulsegen.sv")], check=True)

    # copy the fitted parameters, then run the model on them
    records = {}
    for corner in args.corners:
        source = Path(args.runs.format(corner=corner)) / "params.txt"
        text = source.read_text().splitlines()
        if not text or not text[0].startswith("# Model parameters"):
            raise fit.FitError(f"{source}: not a parameter file of the model bench")
        target = Path(args.params) / f"{corner}.txt"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(
            f"# Model parameters at {corner}, fitted by the model bench (scripts/model_bench.py)"
            f" at revision {args.revision}\n# and copied by scripts/model_records.py; do not edit.\n"
            + "\n".join(text[1:]) + "\n")
        print(f"{corner}: parameters in {target}", flush=True)
        records[corner] = record(binary, target)
        code, rows = records[corner]
        print(f"{corner}: trimmed cdac {code}, middle error "
              f"{rows['middle']['error_16'][0]:+.2f} %, INL {rows['middle']['inl']:.3f}", flush=True)
        with open(Path(args.csv) / f"widths_{corner}.csv", "w") as out:
            out.write("range,code,width_s\n")
            for name, _, _ in RANGES:
                for c, w in sorted(rows[name]["widths"].items()):
                    out.write(f"{name},{c},{w:.9e}\n")
    Path(args.out).write_text(table(records, args.revision))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (fit.FitError, OSError, subprocess.CalledProcessError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        sys.exit(1)
