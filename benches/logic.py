#!/usr/bin/env python3
# ==============================================================================
# logic.py    controller reset test, logic bench and mismatch draws
# ==============================================================================
import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar import measure, model  # noqa: E402
from numeral_sar.reference import CALS, MAINS, PLATES, SUBS  # noqa: E402

RESET_SOURCES = ["rtl/sar_controller.sv", "rtl/sar_correction.sv", "benches/reset_check.sv"]
BENCH_SOURCES = ["rtl/sar_controller.sv", "rtl/sar_correction.sv", "model/numeral_sar_model.sv",
                 "benches/logic_bench.sv"]
LOADS         = ["cells/bias.sp", "cells/reference_hold.sp", "cells/preamp.sp", "cells/top_switches.sp"]
SKEWED        = "tests/cases/dac_array_skewed.sp"

OFFSET_LSB    = 0.2             # comparator offset at TOP
PAIRS         = 16
RAMP_STEPS    = 16              # ramp steps per LSB in a draw
DNL_LIMIT     = 0.5
MISMATCH      = (0.0015, 0.009) # 1 sigma of a 3 um unit, combined and libs.ref models
SEED          = 4099

# units of every group, as scripts/gen_dac_array.py draws them
UNITS = {
    "main6": 32, "main5": 16, "main4": 8, "main3": 4, "main2": 2, "main1": 1, "redundant": 1,
    "bridge": 1, "sub4": 8, "sub3": 4, "sub2": 2, "sub1": 1,
    "coupling": 1, "cal6": 32, "cal5": 16, "cal4": 8, "cal3": 4, "cal2": 2, "cal1": 1,
    "cin": 61,
}


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Mismatch draws
# ------------------------------------------------------------------------------
def draw_errors(sigma, seed):
    """Relative error of every unit of every group, from one seed."""
    generator = np.random.default_rng(seed)
    return {group: generator.normal(0.0, sigma, units) for group, units in UNITS.items()}


def drawn_weights(weights, errors):
    """Plate weights moved by the units' errors.

    This is first order only: a plate on TOP scales with the mean error of its
    own units, a sub plate also with CB's and a cal plate also with CC's. The
    same units also load TOP, SUBTOP and CALTOP, which is left out.
    """
    mean = {group: float(np.mean(errors[group])) for group in UNITS}
    result = {}
    for plate in PLATES + ("cin",):
        scale = 1.0 + mean[plate]
        if plate in SUBS:
            scale += mean["bridge"]
        elif plate in CALS:
            scale += mean["coupling"]
        result[plate] = weights[plate] * scale
    return result


def top_lsb(weights, vref):
    """One LSB at TOP in volts."""
    return vref * sum(weights[plate] for plate in MAINS) / 1008


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------
def compile_sources(sources, compiled):
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / path) for path in sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"{Path(sources[-1]).name} does not compile:\n{build.stdout + build.stderr}")
    return compiled


def reset_test(folder):
    compiled = compile_sources(RESET_SOURCES, folder / "reset_check.vvp")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    (folder / "reset_check.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or unknowns is None or checks is None or int(checks.group(1)) < 40:
        raise BenchError(f"the reset test did not finish:\n{run.stdout + run.stderr}")
    return int(unknowns.group(1)), int(checks.group(1))


def logic_bench(folder, compiled, parameters, name):
    """Failures, checks and notes of one run of the logic bench."""
    log = folder / f"logic_{name}.log"
    try:
        run = subprocess.run(["vvp", "-n", str(compiled), f"+parameters={parameters}"],
                             capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired:
        raise BenchError(f"the logic bench on the {name} array timed out") from None
    log.write_text(run.stdout + run.stderr)
    failures = re.search(r"^failures = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or failures is None or checks is None:
        raise BenchError(f"the logic bench on the {name} array did not finish; see {log}")
    shown = [line for line in run.stdout.splitlines() if line.startswith("failure:")]
    notes = [line[len("note: "):] for line in run.stdout.splitlines() if line.startswith("note: ")]
    return int(failures.group(1)), int(checks.group(1)), notes, shown


def draw_dnl(folder, compiled, weights, vref, sigma, figure, draw):
    """Worst DNL magnitude of one mismatch draw after a noiseless estimation."""
    drawn = drawn_weights(weights, draw_errors(sigma, (SEED, figure, draw)))
    name = f"draw_{figure}_{draw:03d}"
    parameters = folder / f"{name}.txt"
    model.write_parameters(parameters, drawn, vref, OFFSET_LSB * top_lsb(drawn, vref), 0.0, 0.0, SEED + draw)
    levels = np.arange(0.0, vref, model.input_lsb(drawn, vref) / RAMP_STEPS)
    record = model.run(folder, parameters, levels, np.zeros(levels.size, int), pairs=PAIRS,
                       estimation_noise=False, name=name, compiled=compiled)
    _, dnl, _ = measure.linearity(record["code"])
    for suffix in ("_levels.txt", "_out.txt"):
        (folder / f"{name}{suffix}").unlink()
    return float(np.max(np.abs(dnl)))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="controller reset test, logic bench and mismatch draws")
    parser.add_argument("--draws", type=int, default=10, help="mismatch draws at each figure")
    parser.add_argument("--jobs", type=int, default=1, help="Icarus and ngspice runs at once")
    options = parser.parse_args()
    began = time.monotonic()

    header = str(Path(os.environ["SIGNOFF_HEADER"]).resolve())
    netlist = str(Path(os.environ["SIGNOFF_NETLIST"]).resolve())
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the array alone at tt: the controller is the bench's, the loads are added below
    if "sar_controller" in Path(netlist).read_text():
        raise BenchError("the netlist holds the controller, which this bench does not expect")
    if not re.search(r"^\.include \S*/corners/tt\.spice\s*$", Path(header).read_text(), re.MULTILINE):
        raise BenchError(f"{header} does not hold the tt models")

    # ----------------------------------------------------------------------
    # Reset test
    # ----------------------------------------------------------------------
    unknowns, reset_checks = reset_test(folder)

    # ----------------------------------------------------------------------
    # Plate weights of the array under test and of the skewed array
    # ----------------------------------------------------------------------
    loads = [str(ROOT / path) for path in LOADS]
    arrays = {"nominal": netlist, "skewed": str(ROOT / SKEWED)}
    for name in arrays:
        (folder / name).mkdir(exist_ok=True)
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {name: pool.submit(measure.plate_weights, header, path, folder / name, vdd, vref, loads)
                   for name, path in arrays.items()}
        weights = {name: future.result()[0] for name, future in futures.items()}

    # ----------------------------------------------------------------------
    # Logic bench on both arrays, noiseless
    # ----------------------------------------------------------------------
    compiled = compile_sources(BENCH_SOURCES, folder / "logic_bench.vvp")
    parameters = {}
    for name in arrays:
        parameters[name] = folder / f"parameters_{name}.txt"
        model.write_parameters(parameters[name], weights[name], vref, OFFSET_LSB * top_lsb(weights[name], vref),
                               0.0, 0.0, SEED)
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {name: pool.submit(logic_bench, folder, compiled, parameters[name], name) for name in arrays}
        results = {name: future.result() for name, future in futures.items()}

    # ----------------------------------------------------------------------
    # Mismatch draws on the nominal array
    # ----------------------------------------------------------------------
    draws_folder = folder / "draws"
    draws_folder.mkdir(exist_ok=True)
    compiled_model = model.compile_model(draws_folder)
    with ThreadPoolExecutor(options.jobs) as pool:
        futures = {(figure, draw): pool.submit(draw_dnl, draws_folder, compiled_model, weights["nominal"], vref,
                                               sigma, figure, draw)
                   for figure, sigma in enumerate(MISMATCH) for draw in range(options.draws)}
        worst = {key: future.result() for key, future in futures.items()}

    # ----------------------------------------------------------------------
    # Report
    # ----------------------------------------------------------------------
    print(f"note: reset test, {reset_checks} checks of 56 output bits")
    failures = 0
    for name, (count, checks, notes, shown) in results.items():
        failures += count
        print(f"note: logic bench on the {name} array, {checks} checks, {count} failures")
        for line in notes:
            print(f"note: {name}: {line}")
        for line in shown:
            print(f"{name}: {line}", file=sys.stderr)
    for figure, sigma in enumerate(MISMATCH):
        values = [worst[figure, draw] for draw in range(options.draws)]
        held = sum(value <= DNL_LIMIT for value in values)
        print(f"note: DNL within {DNL_LIMIT} LSB in {held} of {options.draws} draws at {sigma * 100:.2f} %, "
              f"worst {max(values):.2f} LSB")
        for draw, value in enumerate(values):
            if value > DNL_LIMIT:
                print(f"note: miss at {sigma * 100:.2f} %: draw {draw}, DNL {value:.2f} LSB")
    print(f"note: {time.monotonic() - began:.0f} s in all")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasurementError, KeyError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
