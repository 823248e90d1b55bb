#!/usr/bin/env python3
# ==============================================================================
# converter.py    whole converter on transistors, estimation then DC levels
# ==============================================================================
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar import controller_power, measure, model  # noqa: E402
from numeral_sar.reference import CALS  # noqa: E402

PERIOD_NS   = 1e3 / 6
FIRST_EDGE  = 20.0              # ns, first rising clock edge
RESET_NS    = 300.0             # rst_n released
BIAS_CYCLES = 60
PAIRS       = 1

# Largest time step. Without a TMAX ngspice caps the step at TSTEP, so a
# 0.5 ns TSTEP forced small steps through every quiet half cycle. At 5 ns
# the words, codes and C6's balance match the reltol 1e-5 run (make balance).
STEP_NS     = float(os.environ.get("CONVERTER_STEP_NS", "5"))

LEVELS = measure.DC_LEVELS

DATA   = [f"data{index}" for index in range(9, -1, -1)]
RAW    = [f"raw{index}" for index in range(11, -1, -1)]
WORD   = [f"word{index}" for index in range(7, -1, -1)]
SELECT = ["word_select2", "word_select1", "word_select0"]
INPUTS = ["clk", "rst_n", "xconverter.cmp_d", "xconverter.ready_d"]
CAL    = [f"xconverter.cal{index}_d" for index in range(6, 0, -1)]
EVENTS = ["valid", "cal_done"] + DATA + RAW + WORD + SELECT + ["xconverter.track_d"] + INPUTS + CAL


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Controller timing
# ------------------------------------------------------------------------------
def falling_edge(index):
    """Time in ns of falling clock edge number index (0 is the first)."""
    return FIRST_EDGE + PERIOD_NS / 2 + index * PERIOD_NS


def schedule():
    """Falling edges of the phases, counted from the first one after reset."""
    first = int(np.ceil((RESET_NS - falling_edge(0)) / PERIOD_NS))
    measure_start = first + BIAS_CYCLES
    measurements = 7 * 2 * PAIRS
    divide_start = measure_start + 9 * (measurements - 1) + 8
    idle = divide_start + 14 * 14
    first_sample = idle + 1
    # measure_start opens C6's first precharge, and the last trial of each
    # search stands until the reset cycle six cycles after it
    search_ends = [falling_edge(measure_start + 9 * index + 7) - 1 for index in range(2)]
    return {"measure_start": falling_edge(measure_start), "divide_start": falling_edge(divide_start),
            "search_ends": search_ends,
            "samples": [falling_edge(first_sample + 12 * index) for index in range(len(LEVELS))]}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# ngspice lowercases the d_cosim model's sim_args, so the controller is copied
# into the run folder, where ngspice runs, and named there without capitals.
CONTROLLER = "controller.vvp"


def controller_model():
    return f'.model sar_controller_cosim d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"]'


def place_controller(folder):
    shutil.copyfile(ROOT / "build/rtl/sar_controller.vvp", Path(folder) / CONTROLLER)


def deck(header, netlist, vdd, vref, times):
    samples = times["samples"]
    stop = samples[-1] + 14 * PERIOD_NS

    # each level is applied half a conversion before its sampling instant
    points = [f"0 {LEVELS[0]}"]
    for index in range(1, len(LEVELS)):
        change = samples[index] - 6 * PERIOD_NS
        points.append(f"{change:.3f}n {LEVELS[index - 1]} {change + 1:.3f}n {LEVELS[index]}")

    cells = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    ports = (["vin", "vref", "vdd", "0", "clk", "rst_n", "start", "cal_request"]
             + [f"pairs{index}" for index in range(4, -1, -1)] + SELECT + DATA + RAW
             + ["valid", "cal_done"] + WORD)
    window = f"from={times['measure_start']:.3f}n to={times['divide_start']:.3f}n"
    power_window = f"from={samples[0]:.3f}n to={samples[-1] + 12 * PERIOD_NS:.3f}n"
    lines = [
        "* numeral-sar converter bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells/comparator.sp'}",
        f".include {ROOT / 'cells/numeral_sar.sp'}",
        f".include {cells}",
        *([f".options reltol={os.environ['CONVERTER_RELTOL']}"] if os.environ.get("CONVERTER_RELTOL") else []),
        controller_model(),
        "",
        "* supplies and input, each through a real source impedance",
        f"vsupply    vdd_source 0 {vdd}",
        "rsupply    vdd_source vdd 0.5",
        f"vreference vref_source 0 {vref}",
        "rreference vref_source vref 0.5",
        "vinput     vin_source 0 pwl(" + " ".join(points) + ")",
        "rinput     vin_source vin 1k",
        "",
        "* clock and reset",
        f"vclock clock 0 pulse(0 {vdd} {FIRST_EDGE}n 0.5n 0.5n {PERIOD_NS / 2 - 0.5:.3f}n {PERIOD_NS:.3f}n)",
        f"vreset reset_a 0 pwl(0 0 {RESET_NS}n 0 {RESET_NS + 1}n {vdd})",
        "abench [clock reset_a] [clk rst_n] bench_digital",
        f".model bench_digital adc_bridge in_low={vdd / 2} in_high={vdd / 2}",
        "",
        "* read port select, a counter whose bits all change on one clock edge",
        "aselect0 select0_d clk NULL NULL word_select0 select0_d select_flop",
        "acarry1 [word_select1 word_select0] select1_d select_xor",
        "aselect1 select1_d clk NULL NULL word_select1 select1_n select_flop",
        "aand2 [word_select1 word_select0] carry2 select_and",
        "acarry2 [word_select2 carry2] select2_d select_xor",
        "aselect2 select2_d clk NULL NULL word_select2 select2_n select_flop",
        ".model select_flop d_dff ic=0",
        ".model select_xor d_xor",
        ".model select_and d_and",
        "astart start high",
        "apairs0 pairs0 high",
        ".model high d_pullup",
        "acal cal_request low",
        "apairs4 pairs4 low", "apairs3 pairs3 low", "apairs2 pairs2 low", "apairs1 pairs1 low",
        ".model low d_pulldown",
        "",
        "xconverter " + " ".join(ports[:16]),
        "+ " + " ".join(ports[16:]) + " numeral_sar",
        "",
        ".control",
        "save i(vsupply) i(vreference) v(vref) v(xconverter.subtop) v(xconverter.caltop) v(xconverter.top) "
        "v(xconverter.xcomparator.outp) v(xconverter.xcomparator.outn)",
        f"tran {STEP_NS:g}n {stop:.3f}n",
        f"meas tran subtop_low min v(xconverter.subtop) {window}",
        f"meas tran subtop_high max v(xconverter.subtop) {window}",
        f"meas tran caltop_low min v(xconverter.caltop) {window}",
        f"meas tran caltop_high max v(xconverter.caltop) {window}",
        f"meas tran supply_current avg i(vsupply) {power_window}",
        f"meas tran reference_current avg i(vreference) {power_window}",
        'echo "subtop_low = $&subtop_low"',
        'echo "subtop_high = $&subtop_high"',
        'echo "caltop_low = $&caltop_low"',
        'echo "caltop_high = $&caltop_high"',
        'echo "supply_current = $&supply_current"',
        'echo "reference_current = $&reference_current"',
    ]
    for index in (2, 5):
        moment = f"at={samples[index] - 1:.3f}n"
        lines.append(f"meas tran top_at_sample{index} find v(xconverter.top) {moment}")
        lines.append(f"meas tran outp_at_sample{index} find v(xconverter.xcomparator.outp) {moment}")
        lines.append(f"meas tran outn_at_sample{index} find v(xconverter.xcomparator.outn) {moment}")
        lines.append(f"let stored_at_sample{index} = outp_at_sample{index} - outn_at_sample{index}")
        lines.append(f'echo "top_at_sample{index} = $&top_at_sample{index}"')
        lines.append(f'echo "stored_at_sample{index} = $&stored_at_sample{index}"')
    # TOP in microvolts from VREF, since meas keeps seven digits
    lines.append("let top_uv = (v(xconverter.top) - v(vref)) * 1e6")
    for index, moment in enumerate(times["search_ends"]):
        lines.append(f"meas tran search_end{index} find top_uv at={moment:.3f}n")
        lines.append(f'echo "search_end{index} = $&search_end{index}"')
    lines += [
        f"eprint {' '.join(EVENTS)} > events.txt",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
def read_events(path, names):
    """Rows of (time, {node: 0/1/None}) from an eprint table of the given nodes."""
    rows = []
    try:
        text = path.read_text()
    except OSError:
        raise BenchError(f"no event table {path}") from None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            moment = float(fields[0])
        except ValueError:
            continue
        values = {}
        for name, field in zip(names, fields[1:]):
            if not re.fullmatch(r"[01UZ][srzu]?", field):
                raise BenchError(f"unparsed event value {field!r} in {line!r}")
            values[name] = None if field[0] in "UZ" else int(field[0])
        rows.append((moment, values))
    if not rows:
        raise BenchError(f"no events in {path}")
    return rows


def bits(values, names):
    word = 0
    for name in names:
        if values[name] is None:
            raise BenchError(f"unknown bit {name}")
        word = (word << 1) | values[name]
    return word


def signed(value, width):
    return value - (1 << width) if value & (1 << (width - 1)) else value


def analyse(rows, times):
    # conversions, on each rising edge of valid
    conversions = []
    previous = 0
    for moment, values in rows:
        if values["valid"] == 1 and previous == 0:
            conversions.append((moment, bits(values, DATA), bits(values, RAW)))
        previous = values["valid"]

    # sampling instants, the falls of track
    falls = [moment for (moment, values), (_, earlier) in zip(rows[1:], rows[:-1])
             if earlier["xconverter.track_d"] == 1 and values["xconverter.track_d"] == 0]
    if len(falls) < len(LEVELS):
        raise BenchError(f"{len(falls)} sampling instants, {len(LEVELS)} expected")
    for expected, seen in zip(times["samples"], falls):
        if abs(seen * 1e9 - expected) > PERIOD_NS / 4:
            raise BenchError(f"sampling instant at {seen * 1e9:.1f} ns, expected {expected:.1f} ns")
    if len(conversions) < len(LEVELS):
        raise BenchError(f"{len(conversions)} conversions, {len(LEVELS)} expected")

    # error words through the read port, once calibration is done
    words = {}
    done = [moment for moment, values in rows if values["cal_done"] == 1]
    if not done:
        raise BenchError("calibration never finished")
    # rows that stand for a while, after the word has followed its select
    for (moment, values), (following, _) in zip(rows[:-1], rows[1:]):
        if moment > done[0] and (following - moment) * 1e9 > 5:
            words[bits(values, SELECT)] = signed(bits(values, WORD), 8)
    if any(index not in words for index in range(8)):
        raise BenchError(f"read port gave words {sorted(words)} only")
    if words[7] & 0x1F != PAIRS:
        raise BenchError(f"status word {words[7]} does not show {PAIRS} pair")
    stored = {name: words[index] / 4 for index, name in enumerate(measure.CAPACITOR_NAMES)}
    return conversions[:len(LEVELS)], stored


def search_balance(rows, times, values, weights, vref):
    """TOP at the end of C6's searches A and B, against the charge balance of the plate weights.

    Both searches start from the same precharge, so their difference is free of
    the precharge switch's injection: 2 (R6 - C6) plus the difference of the
    cal plates standing at the end, in LSB.
    """
    def plates_at(moment):
        before = [state for when, state in rows if when * 1e9 <= moment]
        if not before:
            raise BenchError(f"no events before {moment:.1f} ns")
        return [before[-1][name] for name in CAL]

    cal = []
    for moment in times["search_ends"]:
        bits = plates_at(moment)
        if None in bits or bits[-1] != 1 or any(plates_at(moment + 10)):
            raise BenchError(f"no search of C6 ends at {moment:.1f} ns (cal plates {bits}, then "
                             f"{plates_at(moment + 10)})")
        cal.append(bits)

    lsb = measure.cal_lsb(weights)
    plates = sum((first - second) * weights[plate] for plate, first, second in zip(CALS, *cal))
    expected = (plates - 2 * measure.excesses(weights, "search_balance")["main6"]) / lsb
    measured = (values["search_end0"] - values["search_end1"]) * 1e-6 / vref / lsb
    return measured, expected


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    if not (ROOT / "build/rtl/sar_controller.vvp").exists():
        raise BenchError("build/rtl/sar_controller.vvp is missing: run make")

    weights, top_ff = measure.plate_weights(header, netlist, folder, vdd, vref)
    expected = measure.expected_errors(weights)

    times = schedule()
    path = folder / "converter.sp"
    path.write_text(deck(header, netlist, vdd, vref, times))
    place_controller(folder)
    began = time.time()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    elapsed = time.time() - began
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    processor = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    (folder / "converter.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}; see {folder / 'converter.log'}")

    values = measure.printed_figures(result.stdout)
    needed = ("subtop_low", "subtop_high", "caltop_low", "caltop_high", "supply_current", "reference_current",
              "top_at_sample2", "top_at_sample5", "stored_at_sample2", "stored_at_sample5",
              "search_end0", "search_end1")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"measures that did not run: {', '.join(missing)}")

    rows = read_events(folder / "events.txt", EVENTS)
    conversions, stored = analyse(rows, times)
    balance_measured, balance_expected = search_balance(rows, times, values, weights, vref)

    # controller power from its gate netlist, replaying the same conversions
    stimulus = folder / "controller_inputs.txt"
    # an input still unknown before the first decision replays as 0
    known = [{name: values[name] or 0 for name in INPUTS + SELECT} for _, values in rows]
    controller_power.write_stimulus(
        [(moment * 1e9, values["clk"], values["rst_n"], 1, 0, PAIRS, values["xconverter.cmp_d"],
          values["xconverter.ready_d"], bits(values, SELECT)) for (moment, _), values in zip(rows, known)],
        stimulus)
    window = (times["samples"][0], times["samples"][-1] + 12 * PERIOD_NS)
    controller_uw, _ = controller_power.controller_power(stimulus, *window, folder)
    codes = np.array([data for _, data, _ in conversions])
    code_error = measure.code_error(np.array(LEVELS), codes)

    # the noiseless model on this run's plate weights and levels, its input
    # offset fitted to the raw decisions
    offset, record, distance = model.fit_offset(folder, weights, vref, LEVELS, [raw for _, _, raw in conversions],
                                                pairs=PAIRS)
    model_error = measure.code_error(np.array(LEVELS), record["code"])
    model_words = {name: record["word"][index] / 4 for index, name in enumerate(measure.CAPACITOR_NAMES)}
    words_differing = sum(model_words[name] != stored[name] for name in measure.CAPACITOR_NAMES)
    word_error = measure.word_error(stored, expected)
    converter_uw = -(values["supply_current"] * vdd + values["reference_current"] * vref) * 1e6

    print(f"note: pairs P = {PAIRS}; ngspice devices are silent in transient, so one pair suffices")
    print(f"note: ngspice run took {elapsed:.0f} s of wall time and {processor:.0f} s of processor time "
          f"on one thread, largest step {STEP_NS:g} ns")
    for level, (_, data, raw) in zip(LEVELS, conversions):
        print(f"note: level {level:.3f} V  code {data:4d}  raw {raw:012b}")
    for name in measure.CAPACITOR_NAMES:
        print(f"note: word {name}  stored {stored[name]:+.2f} LSB  expected {expected[name]:+.3f} LSB")
    print(f"note: TOP capacitance {top_ff:.1f} fF with the preamplifier and switches, from the plate weight run")
    if not os.environ.get("SIGNOFF_SEED"):
        print(f"note: C6 searches A less B at their ends, TOP {balance_measured:+.3f} LSB against "
              f"{balance_expected:+.3f} LSB from the plate weights, {balance_measured - balance_expected:+.3f} LSB "
              f"of charge error")
    print(f"note: SUBTOP {values['subtop_low']:.3f} to {values['subtop_high']:.3f} V and CALTOP "
          f"{values['caltop_low']:.3f} to {values['caltop_high']:.3f} V in estimation")
    print(f"note: before sampling instants 3 and 6, TOP {values['top_at_sample2']:.6f} V and "
          f"{values['top_at_sample5']:.6f} V, preamplifier output {values['stored_at_sample2'] * 1e3:+.3f} mV and "
          f"{values['stored_at_sample5'] * 1e3:+.3f} mV after codes {conversions[1][1]} and {conversions[4][1]}")
    print(f"note: supply {-values['supply_current'] * vdd * 1e6:.1f} uW and VREF "
          f"{-values['reference_current'] * vref * 1e6:.1f} uW over the conversions, controller "
          f"{controller_uw:.1f} uW from OpenSTA on its gate netlist with the same conversions replayed")
    lsb_volts = vref * sum(weights[plate] for plate in measure.MAINS) / 1008
    print(f"note: model, noiseless, input offset fitted to the raw decisions: {offset * 1e6:+.1f} uV "
          f"({offset / lsb_volts:+.2f} LSB) at TOP, raw codes {distance} half LSB apart in all; codes "
          + " ".join(str(code) for code in record["code"])
          + f"; {words_differing} of 7 stored words differ; model code error {model_error:.4f} LSB")
    print(f"max_code_error_lsb = {code_error:.4f}")
    if os.environ.get("SIGNOFF_SEED"):
        print("note: no word error, model agreement or search balance in a mismatch sample: the array run "
              "that gives the expected words and plate weights draws its mismatch apart from the converter run")
    else:
        print(f"max_word_error_lsb = {word_error:.4f}")
        print(f"difference_lsb = {abs(model_error - code_error):.4f}")
    print(f"total_uw = {converter_uw + controller_uw:.2f}")
    print(f"analog_uw = {converter_uw:.2f}")
    print(f"controller_uw = {controller_uw:.2f}")
    print(f"subtop_low_v = {values['subtop_low']:.4f}")
    print(f"caltop_low_v = {values['caltop_low']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, controller_power.PowerError, KeyError,
            subprocess.TimeoutExpired) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
