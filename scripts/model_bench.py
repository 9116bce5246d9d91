#!/usr/bin/env python3
"""Model bench: block benches, parameter fit, model in Icarus, transistor runs."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402

ROOT = Path.cwd()
DECKS = ROOT / "benches" / "model"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def say(text):
    print(text, flush=True)


def prepare(run):
    """Run folder: kit set-up, cells, top-level sources and the fixture."""
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if header.resolve() != (run / "header.spice").resolve():
        shutil.copy(header, run / "header.spice")
    if netlist.resolve() != (run / "cells.spice").resolve():
        shutil.copy(netlist, run / "cells.spice")
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = [f"osdi '{osdi / name}'" for name in OSDI] + ["set num_threads=1"]
    (run / ".spiceinit").write_text("\n".join(lines) + "\n")
    for name in ("idac.spice", "pulsegen.spice"):
        shutil.copy(ROOT / "src" / name, run / name)
    fixture = (ROOT / "benches" / "pulse_fixture.spice").read_text()
    (run / "pulse_fixture.spice").write_text(fixture.replace("../src/", ""))


def ngspice(run, deck):
    """One block or whole-circuit deck; its log, or a failure."""
    say(f"running {deck}")
    log = run / (Path(deck).stem + ".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=run,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error")]
    if result.returncode != 0 or errors:
        raise fit.FitError(f"{deck} failed: {errors[:3] or result.returncode}, see {log}")
    return text


def model_sweep(run, params, ibias, mode, first, last, code):
    """Model widths from Icarus for a span of codes."""
    binary = run / "model_sweep.vvp"
    if not binary.exists():
        subprocess.run(["iverilog", "-g2012", "-o", str(binary),
                        str(ROOT / "tb" / "model_sweep_tb.sv"),
                        str(ROOT / "model" / "pulsegen.sv")], check=True)
    result = subprocess.run(
        ["vvp", "-n", str(binary), f"+model_params={params}", f"+ibias={ibias}",
         f"+mode={mode}", f"+first={first}", f"+last={last}", f"+code={code}"],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise fit.FitError(f"model sweep failed: {result.stdout[-400:]} {result.stderr[-400:]}")
    return fit.read_widths(result.stdout)


def fit_blocks(run, corner):
    """Block benches at this corner and the parameter file fitted from them."""
    ngspice(run, "ramp_current.sp")
    grid, zero, bits = fit.read_currents(run)
    cdac_log = ngspice(run, "cdac_bits.sp")
    cap_zero, cap_bits, r_precharge = fit.read_capacitances(cdac_log)
    resistances = fit.read_series_resistances(cdac_log, cap_zero, cap_bits)
    trip, comparator = fit.read_comparator(ngspice(run, "comparator.sp"))
    edges = fit.values(ngspice(run, "code_zero.sp"),
                       ["t_trig", "t_site_rise", "t_site_fall", "t_pre", "t_reset",
                        "t_lv_rise", "t_lv_fall", "t_ramp_low", "t_ramp_high"])

    # fit the parameters
    def middle_127(level):
        return fit.current_at(level, grid, zero, bits, 1, 127)

    series_zero = fit.series_rc2(cap_zero, cap_bits, resistances, 0)
    fixed = fit.fit_code_zero(edges, middle_127, cap_zero, r_precharge, series_zero)
    params = run / "params.txt"
    params.write_text(fit.params_text(
        grid, zero, bits, cap_zero, cap_bits, resistances, trip, comparator, fixed,
        f"Model parameters at {corner}, fitted by scripts/model_fit.py from the model bench"))
    say(f"fixed RAMP capacitance {fixed['cap_fixed'] * 1e15:.1f} fF, "
        f"start charge {fixed['start_charge'] * 1e15:.1f} fC, "
        f"precharge switch {r_precharge:.1f} ohm, "
        f"middle trip shift {trip[1] * 1e3:.2f} mV")
    say("cdac series resistance " + ", ".join(
        [f"code 0 {resistances[0]:.1f}"] +
        [f"bit {k} {r:.1f}" for k, r in enumerate(resistances[1])]) + " ohm")
    return params


def write_plants(run, params):
    """The fitted plant and its spreads, for the trim search's testbench."""
    text = params.read_text()
    plants = [params]
    for name, cap_scale, delay_scale in fit.PLANT_SPREADS:
        plant = run / f"plant_{name}.txt"
        plant.write_text(fit.spread_params(text, cap_scale, delay_scale))
        say(f"plant {name}: cdac capacitances x {cap_scale}, delays x {delay_scale}, {plant}")
        plants.append(plant)
    (run / "plants.txt").write_text("".join(f"{plant}\n" for plant in plants))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plants", action="store_true",
                        help="fit the model, write the trim search's plants and stop")
    args = parser.parse_args(argv)
    run = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    prepare(run)
    params = fit_blocks(run, corner)
    if args.plants:
        write_plants(run, params)
        return

    # model: trim code, widths at the trim, INL over the middle range
    trim = model_sweep(run, params, 100e-9, "cdac", 1, 255, 127)
    code = fit.best_code({c: w for (_, c), w in trim.items()})
    model_width = trim[(127, code)]
    say(f"model trims to cdac {code}: code 127 width {model_width * 1e6:.5f} us")
    middle = model_sweep(run, params, 100e-9, "idac", 1, 127, code)
    inl = fit.inl_lsb({i: w for (i, _), w in middle.items()})
    fast = model_sweep(run, params, 10e-6, "idac", 127, 127, code)
    model_fast = fast[(127, code)]
    say(f"model fast range code 127: {model_fast * 1e9:.4f} ns")

    # transistors at the same codes
    (run / "model_code.ctl").write_text(f".control\nset model_code = {code}\n.endc\n")
    found = fit.values(ngspice(run, "transistor.sp"),
                       ["transistor_width", "fast_transistor_width"])
    transistor_width = found["transistor_width"]
    transistor_fast = found["fast_transistor_width"]
    agreement = fit.agreement_pct(model_width, transistor_width)
    fast_agreement = fit.agreement_pct(model_fast, transistor_fast)

    say(f"model_code = {code}")
    say(f"model_width_us = {model_width * 1e6:.6g}")
    say(f"transistor_width_us = {transistor_width * 1e6:.6g}")
    say(f"agreement_pct = {agreement:.4g}")
    say(f"model_fast_width_ns = {model_fast * 1e9:.6g}")
    say(f"transistor_fast_width_ns = {transistor_fast * 1e9:.6g}")
    say(f"fast_agreement_pct = {fast_agreement:.4g}")
    say(f"inl_lsb = {inl:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (fit.FitError, KeyError, OSError, subprocess.CalledProcessError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
