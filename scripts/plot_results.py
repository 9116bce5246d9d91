#!/usr/bin/env python3
"""Plot the datasheet's curves from one sign-off run and the model records."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pulses  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
NOMINAL = {"fast": 10e-9, "middle": 1e-6, "slow": 100e-6}


def model_widths(folder, corner):
    """Model widths by range and current code, from make model-records."""
    widths = {"fast": {}, "middle": {}, "slow": {}}
    with open(Path(folder) / f"widths_{corner}.csv") as table:
        for row in csv.DictReader(table):
            widths[row["range"]][int(row["code"])] = float(row["width_s"])
    if any(len(w) != 127 for w in widths.values()):
        raise SystemExit(f"model records for {corner} lack codes")
    return widths


def log_of(runs, bench, corner):
    path = Path(runs) / bench / corner / "run.log"
    if not path.exists():
        raise SystemExit(f"no {path}")
    return path.read_text()


def figure(runs, text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise SystemExit(f"{runs}: no {name}")
    return float(match.group(1))


def trim_points(text):
    """Transistor widths of the trim bench: current code -> seconds."""
    points = {127: float(re.search(r"^code 127 width_us = (\S+)", text, re.M).group(1)) * 1e-6}
    for code, width in re.findall(r"^code (\d+) width_us = (\S+) error", text, re.M):
        points[int(code)] = float(width) * 1e-6
    return points


def plot_widths(runs, model, label, target):
    widths = model_widths(model, "tt")
    points = {
        "middle": trim_points(log_of(runs, "trim", "tt")),
        "fast": {127: figure(runs, log_of(runs, "fast", "tt"), "width_ns") * 1e-9},
    }
    slow = log_of(runs, "slow", "tt_temp_70")
    slow_points = {127: figure(runs, slow, "slow_width127_us") * 1e-6,
                   1: figure(runs, slow, "slow_width1_ms") * 1e-3}
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for name, color in (("fast", "C0"), ("middle", "C1"), ("slow", "C2")):
        codes = sorted(widths[name])
        axis.loglog(codes, [widths[name][c] for c in codes], color=color,
                    label=f"{name}, model (tt, 27 C)")
        source = points.get(name, {})
        if source:
            axis.loglog(list(source), list(source.values()), "o", color=color,
                        label=f"{name}, transistors (tt)")
    axis.loglog(list(slow_points), list(slow_points.values()), "s", color="C2",
                label="slow, transistors (tt, 70 C)")
    axis.set_xlabel("current code")
    axis.set_ylabel("width (s)")
    axis.set_title(f"Width against current code after trim ({label})", fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


def plot_trim_error(runs, model, label, target):
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        widths = model_widths(model, corner)["middle"]
        codes = list(range(16, 128))
        axis.plot(codes, [(widths[c] * c / 127 / 1e-6 - 1) * 100 for c in codes], color=color,
                  label=f"{corner}, model")
        points = trim_points(log_of(runs, "trim", corner))
        axis.plot(list(points), [(w * c / 127 / 1e-6 - 1) * 100 for c, w in points.items()],
                  "o", color=color, label=f"{corner}, transistors")
    axis.axhline(3, color="0.5", linestyle="--")
    axis.axhline(-3, color="0.5", linestyle="--")
    axis.set_xlabel("current code, middle range")
    axis.set_ylabel("width error after trim (%)")
    axis.set_title(f"Trimmed width error against code ({label})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


def plot_fast_pulse(runs, label, target):
    time, (trig, ramp, site) = pulses.read_wrdata(Path(runs) / "fast" / "tt" / "fast_site.txt", 3)
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time * 1e9, trig, color="0.6", label="TRIG")
    axis.plot(time * 1e9, ramp, label="RAMP")
    axis.plot(time * 1e9, site, label="SITE3 (farthest, 1 pF)")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title(f"Fast range, code 127, tt ({label})", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target)
    print(f"wrote {target}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="spec folder of one signoff run")
    parser.add_argument("--model", required=True, help="folder of make model-records")
    parser.add_argument("--label", required=True, help="run that made the figures")
    parser.add_argument("--doc", default="doc")
    args = parser.parse_args(argv)
    doc = Path(args.doc)
    plot_widths(args.runs, args.model, args.label, doc / "width_vs_code.png")
    plot_trim_error(args.runs, args.model, args.label, doc / "trim_error.png")
    plot_fast_pulse(args.runs, args.label, doc / "fast_pulse.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
