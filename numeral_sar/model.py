# ==============================================================================
# model.py    parameters and runs of the real-number model
# ==============================================================================
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np

from numeral_sar.measure import MeasurementError
from numeral_sar.reference import MAINS, PLATES

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_controller.sv", "rtl/sar_correction.sv", "model/numeral_sar_model.sv", "benches/model_run.sv"]
BOLTZMANN = 1.380649e-23


def ktc_noise(top_ff, celsius):
    """rms of kT/C on TOP in volts."""
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / (top_ff * 1e-15))


def input_lsb(weights, vref):
    """One output LSB at the input in volts: a sixteenth of the mean main unit, seen through CIN."""
    return vref * sum(weights[plate] for plate in MAINS) / 1008 / weights["cin"]


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------
def write_parameters(path, weights, vref, offset, comparator_noise, ktc, seed):
    missing = [plate for plate in PLATES + ("cin",) if plate not in weights]
    if missing:
        raise MeasurementError(f"model parameters lack the weights of {', '.join(missing)}")
    values = [(f"weight_{plate}", weights[plate]) for plate in PLATES + ("cin",)]
    values += [("vref", vref), ("offset", offset), ("comparator_noise", comparator_noise),
               ("ktc_noise", ktc), ("seed", seed)]
    for name, value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is not finite")
    Path(path).write_text("".join(f"{name} {float(value)!r}\n" for name, value in values))


def write_levels(path, levels, noisy):
    noisy = np.broadcast_to(np.asarray(noisy, dtype=int), np.shape(levels))
    Path(path).write_text("".join(f"{float(level)!r} {int(flag)}\n" for level, flag in zip(np.asarray(levels, float), noisy)))


def read_record(path, levels):
    """Words, correction words and (raw, code) of every level from a model run's output."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read model output ({error.strerror})") from None
    if not lines or lines[-1] != "done":
        raise MeasurementError(f"{path}: the model run did not finish")

    record = {"word": {}, "correction": {}, "raw": {}, "code": {}}
    for number, line in enumerate(lines[:-1], 1):
        fields = line.split()
        try:
            values = [int(value) for value in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}") from None
        if fields[0] in ("word", "correction") and len(values) == 2:
            record[fields[0]][values[0]] = values[1]
        elif fields[0] == "code" and len(values) == 3:
            record["raw"][values[0]] = values[1]
            record["code"][values[0]] = values[2]
        else:
            raise MeasurementError(f"{path}:{number}: unparsed line {line!r}")

    if sorted(record["word"]) != list(range(8)) or sorted(record["correction"]) != list(range(7)):
        raise MeasurementError(f"{path}: words or correction words missing")
    if sorted(record["code"]) != list(range(len(levels))):
        raise MeasurementError(f"{path}: {len(record['code'])} codes for {len(levels)} levels")
    record["raw"] = np.array([record["raw"][index] for index in range(len(levels))])
    record["code"] = np.array([record["code"][index] for index in range(len(levels))])
    return record


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def compile_model(folder, sources=SOURCES, name="model"):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    compiled = Path(folder) / f"{name}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"the {name.replace('_', ' ')} does not compile: {result.stdout + result.stderr}")
    return compiled


def simulate(compiled, plusargs, what):
    """Runs a compiled bench in vvp; returns its output and whether it ended without error or $fatal."""
    try:
        result = subprocess.run(["vvp", "-n", str(compiled)] + plusargs, capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"the {what} timed out") from None
    output = result.stdout + result.stderr
    return output, result.returncode == 0 and "FATAL" not in output


def run(folder, parameters, levels, noisy, pairs=16, estimation_noise=True, name="model", compiled=None):
    """One model run: estimation with P pairs, then the levels in order."""
    folder = Path(folder)
    compiled = compiled or compile_model(folder)
    levels_file = folder / f"{name}_levels.txt"
    write_levels(levels_file, levels, noisy)
    out = folder / f"{name}_out.txt"
    output, finished = simulate(compiled, [f"+parameters={parameters}", f"+levels={levels_file}", f"+out={out}",
                                           f"+pairs={pairs}", f"+estimation_noise={int(estimation_noise)}"], "model run")
    (folder / f"{name}.log").write_text(output)
    if not finished:
        raise MeasurementError(f"the model run failed; see {folder / name}.log")
    return read_record(out, levels)


# ------------------------------------------------------------------------------
# Offset fitted to a transistor run
# ------------------------------------------------------------------------------
def raw_code(raw):
    """Raw code in half LSB from the twelve decisions b6..b1, r, s4..s1, h."""
    raw = int(raw)
    mains, redundant, subs, half = raw >> 6, (raw >> 5) & 1, (raw >> 1) & 15, raw & 1
    return 2 * (16 * mains + 16 * redundant + subs) + half


def fit_offset(folder, weights, vref, levels, raws, pairs=1, span_lsb=3.0):
    """Model input offset at TOP whose noiseless raw decisions come nearest a transistor run's.

    The distance is the summed difference of raw codes in half LSB. A coarse
    grid over +-span_lsb is refined to a hundredth of an LSB, and of the offsets
    that tie the middle one is kept. Returns the offset in volts, the model's
    record at it and the remaining distance.
    """
    folder = Path(folder)
    compiled = compile_model(folder)
    lsb = vref * sum(weights[plate] for plate in MAINS) / 1008
    target = np.array([raw_code(raw) for raw in raws])
    parameters = folder / "fit_parameters.txt"

    def distance(offset_lsb):
        write_parameters(parameters, weights, vref, offset_lsb * lsb, 0.0, 0.0, 1)
        record = run(folder, parameters, levels, np.zeros(len(levels), int), pairs=pairs, estimation_noise=False,
                     name="fit", compiled=compiled)
        return int(np.abs(np.array([raw_code(raw) for raw in record["raw"]]) - target).sum()), record

    coarse = np.round(np.arange(-span_lsb, span_lsb + 1e-9, 0.1), 2)
    scores = [distance(offset)[0] for offset in coarse]
    centre = coarse[int(np.argmin(scores))]
    fine = np.round(np.arange(centre - 0.15, centre + 0.15 + 1e-9, 0.01), 3)
    scores = np.array([distance(offset)[0] for offset in fine])
    best = fine[scores == scores.min()]
    offset_lsb = float(np.median(best))
    score, record = distance(offset_lsb)
    return offset_lsb * lsb, record, score


# ------------------------------------------------------------------------------
# Codes of recorded raw decisions under other correction words
# ------------------------------------------------------------------------------
def replay_codes(folder, raws, corrections):
    """Output codes of the controller's final adder for every raw code and every set of words.

    corrections is a list of correction word sets, each indexed 0 (C6) to 6 (CR).
    A noiseless conversion's raw decisions do not depend on the words, so this
    gives the codes that the model would convert after each calibration.
    Returns an array of shape (sets, raws).
    """
    folder = Path(folder)
    raws = np.asarray(raws, dtype=int)
    if raws.ndim != 1 or raws.size == 0 or raws.min() < 0 or raws.max() > 4095:
        raise MeasurementError("replay needs raw codes from 0 to 4095")
    for words in corrections:
        if sorted(words) != list(range(7)) or any(not -512 <= words[index] < 512 for index in range(7)):
            raise MeasurementError("replay needs seven correction words of 10 bits each")
    compiled = compile_model(folder, ["rtl/sar_correction.sv", "benches/adder_replay.sv"], "adder_replay")

    raws_file, words_file, out = folder / "replay_raws.txt", folder / "replay_words.txt", folder / "replay_out.txt"
    raws_file.write_text("".join(f"{raw}\n" for raw in raws))
    words_file.write_text("".join(" ".join(str(words[index]) for index in range(7)) + "\n" for words in corrections))
    output, finished = simulate(compiled, [f"+raws={raws_file}", f"+words={words_file}", f"+out={out}"], "adder replay")
    if not finished:
        raise MeasurementError(f"the adder replay failed: {output.strip()[-400:]}")

    lines = out.read_text().splitlines()
    if not lines or lines[-1] != "done" or len(lines) != len(corrections) + 1:
        raise MeasurementError(f"{out}: the adder replay did not finish")
    try:
        codes = np.array([[int(value) for value in line.split()] for line in lines[:-1]], dtype=int)
    except ValueError:
        raise MeasurementError(f"{out}: unparsed codes") from None
    if codes.shape != (len(corrections), raws.size):
        raise MeasurementError(f"{out}: {codes.shape} codes for {len(corrections)} sets of {raws.size} raw codes")
    return codes
