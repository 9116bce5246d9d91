#!/usr/bin/env python3
"""Simulation cost of a sign-off run"""
import argparse
import os
import re
import sys

BEGIN = "<!-- cost table: written by scripts/run_cost.py, do not edit by hand -->"
END = "<!-- end of cost table -->"


def run_times(folder):
    """Seconds of each bench run, by bench, from the run folders of one configuration."""
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise ValueError(f"no run folders under {spec}")
    times = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        for run in sorted(os.listdir(bench_folder)):
            run_folder = os.path.join(bench_folder, run)
            # a deck leaves run.log, a command bench command.log
            name = "run.log" if os.path.exists(os.path.join(run_folder, "run.log.cmd")) else "command.log"
            command = os.path.join(run_folder, name + ".cmd")
            log = os.path.join(run_folder, name)
            if not os.path.isfile(command) or not os.path.isfile(log):
                raise ValueError(f"{run_folder}: run.log or command.log, or its .cmd, missing")
            seconds = os.path.getmtime(log) - os.path.getmtime(command)
            if seconds < 0:
                raise ValueError(f"{run_folder}: the log is older than its command")
            times.setdefault(bench, []).append((run, seconds, accepted_steps(log)))
    if not times:
        raise ValueError(f"no bench runs under {spec}")
    return times


def accepted_steps(log):
    """Accepted steps of each transient as the bench printed them."""
    steps = []
    with open(log, errors="replace") as stream:
        for line in stream:
            match = re.search(r"\bin (\d+) steps\b|\b(?:\w+_)?steps\w* = ([0-9.eE+]+)", line)
            if match:
                steps.append(int(float(match.group(1) or match.group(2))))
    return steps


def table(times):
    """Markdown table of runs, summed and longest seconds and steps of each transient by bench."""
    lines = ["| Bench | Runs | Seconds, summed | Longest run, s | Accepted steps of each transient |",
             "|---|---|---|---|---|"]
    total = 0.0
    for bench, runs in sorted(times.items(), key=lambda item: -sum(run[1] for run in item[1])):
        summed = sum(run[1] for run in runs)
        longest = max(runs, key=lambda run: run[1])
        steps = [count for run in runs for count in run[2]]
        span = f"{min(steps):,} to {max(steps):,}" if steps else "not printed"
        total += summed
        lines.append(f"| {bench} | {len(runs)} | {summed:.0f} | {longest[1]:.0f} ({longest[0]}) | {span} |")
    lines.append(f"| all | {sum(len(runs) for runs in times.values())} | {total:.0f} | | |")
    return "\n".join(lines)


def replace_block(text, block):
    """Put the block between the markers of the page."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ValueError("the page needs exactly one pair of cost table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return head + BEGIN + "\n" + block + "\n" + END + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="sign-off folder of one configuration, such as build/signoff/pulsegen")
    parser.add_argument("--page", help="page whose cost table is replaced")
    parser.add_argument("--note", default="", help="line placed above the table")
    arguments = parser.parse_args()
    try:
        times = run_times(arguments.folder)
        block = (arguments.note + "\n\n" if arguments.note else "") + table(times)
        for bench, runs in sorted(times.items()):
            print(f"{bench}: {len(runs)} runs, {sum(run[1] for run in runs):.0f} s")
        if arguments.page:
            with open(arguments.page) as stream:
                text = stream.read()
            with open(arguments.page, "w") as stream:
                stream.write(replace_block(text, block))
            print(f"wrote the cost table of {arguments.page}")
        else:
            print(block)
    except (OSError, ValueError) as error:
        print(f"run_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
