# ==============================================================================
# measure.py    code error, word error and array capacitances
# ==============================================================================
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import stats

from numeral_sar.reference import CALS, CAPACITORS, MAINS, NOMINAL, PLATES, SUBS

CODES = 1024
CAPACITOR_NAMES = CAPACITORS

# DC levels of the converter bench (V): both ends of the range and 6 mV either
# side of the C5, C6 and C6 + C5 transitions (0.295, 0.608 and 0.922 V)
DC_LEVELS = (0.000, 0.289, 0.301, 0.602, 0.614, 0.916, 0.928, 1.200)


class MeasurementError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Code files
# ------------------------------------------------------------------------------
def read_codes(path):
    """Read 'input_volts code' lines; blank lines and '#' comments are passed over."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read code file ({error.strerror})") from None

    levels, codes = [], []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected 'volts code', got {line.strip()!r}")
        try:
            level = float(fields[0])
            code = int(fields[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not np.isfinite(level) or not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{number}: value out of range in {line.strip()!r}")
        levels.append(level)
        codes.append(code)

    if len(codes) < 3:
        raise MeasurementError(f"{path}: {len(codes)} codes, at least 3 are needed")
    return np.array(levels), np.array(codes)


# ------------------------------------------------------------------------------
# Code error after offset and gain removal
# ------------------------------------------------------------------------------
def code_error(levels, codes):
    """Largest distance in LSB of a code from the least-squares line through all codes."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 3:
        raise MeasurementError("code_error needs at least 3 matching levels and codes")
    if np.ptp(levels) == 0:
        raise MeasurementError("code_error needs at least two distinct input levels")
    fit = stats.linregress(levels, codes)
    residual = codes - (fit.intercept + fit.slope * levels)
    return float(np.max(np.abs(residual)))


# ------------------------------------------------------------------------------
# Plate weights of the array under test
# ------------------------------------------------------------------------------
ARRAY_PORTS = ("top cin_bottom main6 main5 main4 main3 main2 main1 redundant "
               "subtop sub4 sub3 sub2 sub1 caltop cal6 cal5 cal4 cal3 cal2 cal1 vss")
STEP_NS = 20
SETTLE_NS = 9
TOP_STEP = 0.01
STEPPED = PLATES + ("cin_bottom",)


def weights_deck(header, netlist, vdd, vref, loads=()):
    """ngspice deck that steps each plate by 1 V in turn with TOP held at VREF.

    Each plate's weight is the charge it pushes into TOP over the charge that a
    TOP step of TOP_STEP draws, both with SUBTOP and CALTOP floating. The
    converter's own loads stay on the nodes: the biased preamplifier on TOP,
    the precharge switch and its dummy off as in a conversion, and the open
    SUBTOP and CALTOP resets.
    """
    lines = ["* plate weights of dac_array with the converter's loads", f".include {header}", f".include {netlist}",
             *[f".include {path}" for path in loads],
             f"xarray {ARRAY_PORTS.replace('vss', '0')} dac_array",
             "",
             "* loads as in a conversion; offset storage on for a clean operating point",
             f"vsupply vdd 0 {vdd}",
             f"vreference vref 0 {vref}",
             "xbias nbias vdd 0 bias",
             "xreference vref vdd vref_filtered vdd 0 reference_hold",
             "xpreamp top vref_filtered vref outp outn vdd 0 nbias vdd 0 preamp",
             "xswitches top subtop caltop vref 0 vdd 0 vdd vdd 0 top_switches",
             "",
             "* SUBTOP and CALTOP start at ground, as after a reset",
             "rsubtop subtop 0 1e15", "rcaltop caltop 0 1e15",
             ".ic v(subtop)=0 v(caltop)=0"]
    for index, plate in enumerate(STEPPED):
        edge = (index + 1) * STEP_NS
        back = edge + SETTLE_NS + 1
        lines.append(f"v{plate} {plate} 0 pwl(0 0 {edge}n 0 {edge + 0.1}n 1 {back}n 1 {back + 0.1}n 0)")
    last = (len(STEPPED) + 1) * STEP_NS
    lines.append(f"vtop top 0 pwl(0 {vref} {last}n {vref} {last + 0.1}n {vref + TOP_STEP})")

    # The simulator integrates TOP's current on 1 pF, one volt a picocoulomb.
    # meas integ over the output points loses a few percent of a fast edge.
    lines += ["fcharge 0 charge vtop 1", "ccharge charge 0 1p", "rcharge charge 0 1e15", ".ic v(charge)=0"]

    lines += [".control", f"tran 0.1n {last + STEP_NS}n", "let charge_fc = v(charge) * 1e3"]
    for index, plate in enumerate(STEPPED):
        edge = (index + 1) * STEP_NS
        lines.append(f"meas tran before_{plate} find charge_fc at={edge - 1}n")
        lines.append(f"meas tran after_{plate} find charge_fc at={edge + SETTLE_NS}n")
    lines += [f"meas tran before_top find charge_fc at={last - 1}n",
              f"meas tran after_top find charge_fc at={last + SETTLE_NS}n",
              f"let top_ff = (before_top - after_top) / {TOP_STEP}",
              'echo "top_ff = $&top_ff"']
    for plate in STEPPED:
        lines.append(f"let weight_{plate} = (after_{plate} - before_{plate}) / top_ff")
        lines.append(f'echo "weight_{plate} = $&weight_{plate}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def plate_weights(header, netlist, folder, vdd, vref, loads=(), ngspice="ngspice"):
    """Change of TOP for a 1 V step of each plate and of CIN's bottom plate (cin), and TOP's capacitance in fF.

    Taken from a run of the netlist under test. A decision is taken with TOP
    at VREF, so only the linear plate charges count and TOP is held there.
    loads names files with the bias, preamp and top_switches subcircuits
    where the netlist lacks them.
    """
    folder = Path(folder).resolve()
    deck = folder / "weights.sp"
    deck.write_text(weights_deck(header, netlist, vdd, vref, loads))
    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, capture_output=True,
                                text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MeasurementError(f"plate weight run failed: {error}") from None
    (folder / "weights.log").write_text(result.stdout + result.stderr)

    figures = printed_figures(result.stdout)
    weights = {name[len("weight_"):]: value for name, value in figures.items() if name.startswith("weight_")}
    missing = [plate for plate in STEPPED if plate not in weights]
    if result.returncode != 0 or missing or "top_ff" not in figures:
        raise MeasurementError(f"plate weight run gave no weight for {', '.join(missing) or 'some plates'}; "
                               f"see {folder / 'weights.log'}")
    if min(weights.values()) <= 0 or figures["top_ff"] <= 0:
        raise MeasurementError("plate weight run gave a weight that is not positive")
    weights["cin"] = weights.pop("cin_bottom")
    return weights, figures["top_ff"]


def printed_figures(text):
    """Values of the 'name = number' lines that an ngspice deck echoed."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def cal_lsb(weights):
    """One LSB as the controller counts it: four steps of the cal DAC, the step being its mean."""
    return 4 * sum(weights[plate] for plate in CALS) / 63


def excesses(weights, caller):
    """C_k less its rest R_k for C6..C1 and CR, in the weights' own unit.

    The rest is the main capacitors below and the sub-DAC, as in estimation.
    """
    missing = [plate for plate in PLATES if plate not in weights]
    if missing:
        raise MeasurementError(f"{caller} lacks the plates {', '.join(missing)}")
    subs = sum(weights[plate] for plate in SUBS)
    result = {}
    for position, plate in enumerate(MAINS):
        result[plate] = weights[plate] - sum(weights[lower] for lower in MAINS[position + 1:]) - subs
    result["redundant"] = weights["redundant"] - subs
    return result


def expected_errors(weights):
    """Error word of each main capacitor and CR against its rest, less the nominal 1 LSB.

    One LSB is four cal DAC steps, the step being the mean of the whole cal DAC.
    """
    excess = excesses(weights, "expected_errors")
    lsb = cal_lsb(weights)
    return {name: excess[plate] / lsb - 1 for name, plate in zip(CAPACITOR_NAMES, MAINS + ("redundant",))}


def array_figures(weights):
    """Residues, CR's word, and sub and cal bit errors, in LSB of the main array.

    One LSB is the main array's weight over 1008, a sixteenth of its mean unit.
    A residue is C_k - R_k - 1 LSB.
    """
    excess = excesses(weights, "array_figures")
    lsb = sum(weights[plate] for plate in MAINS) / 1008
    residues = {plate: excess[plate] / lsb - 1 for plate in MAINS}
    bits = {plate: weights[plate] / lsb - NOMINAL[plate] for plate in SUBS + CALS}
    return {"lsb": lsb, "residues": residues, "redundant": excess["redundant"] / lsb - 1, "bits": bits,
            "sub_span": sum(weights[plate] for plate in SUBS) / lsb,
            "cal_span": sum(weights[plate] for plate in CALS) / lsb}


# ------------------------------------------------------------------------------
# Word error
# ------------------------------------------------------------------------------
def word_error(stored, expected):
    """Largest distance in LSB between stored error words and the computed ones."""
    if set(stored) != set(expected):
        raise MeasurementError(f"word_error: words {sorted(stored)} do not match {sorted(expected)}")
    return float(max(abs(stored[name] - expected[name]) for name in expected))


# ------------------------------------------------------------------------------
# Linearity from a uniform ramp
# ------------------------------------------------------------------------------
def linearity(codes):
    """DNL and INL in LSB of every code strictly between the lowest and highest code hit.

    The ramp must step uniformly in input. Each code's width is its count over the
    mean count of the inner codes, so gain is removed; INL is the running sum of DNL.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size < 16:
        raise MeasurementError("linearity needs a ramp of at least 16 codes")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError("linearity needs integer codes from 0 to 1023")
    lowest, highest = int(codes.min()), int(codes.max())
    if highest - lowest < 3:
        raise MeasurementError("linearity needs a ramp over more than three codes")

    counts = np.bincount(codes, minlength=CODES)[lowest + 1:highest].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    return np.arange(lowest + 1, highest), dnl, inl


# ------------------------------------------------------------------------------
# SNDR from a coherent sine record
# ------------------------------------------------------------------------------
RECORD = 4096


def sndr(codes, signal_bin, points=RECORD):
    """Signal to noise and distortion in dB of a coherent sine record of output codes.

    The tone must sit exactly in signal_bin, with the bin and the record length
    coprime, so no window is needed. Everything from bin 1 to the Nyquist bin
    other than the tone counts as noise and distortion.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size != points:
        raise MeasurementError(f"sndr needs a record of exactly {points} codes, got {codes.size}")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() >= CODES:
        raise MeasurementError("sndr needs integer codes from 0 to 1023")
    signal, rest = tone_and_rest(codes, signal_bin, points)
    if rest <= 0:
        raise MeasurementError("the record has no noise at all, so it is not a quantized sine")
    return float(10 * np.log10(signal / rest))


def tone_and_rest(record, signal_bin, points):
    """Power of the tone in signal_bin and of every other bin up to Nyquist."""
    if not 0 < signal_bin < points // 2 or np.gcd(signal_bin, points) != 1:
        raise MeasurementError(f"bin {signal_bin} is not coherent with {points} points")
    spectrum = np.abs(np.fft.rfft(record - record.mean())) ** 2
    spectrum[1:-1] *= 2
    tone = int(np.argmax(spectrum[1:])) + 1
    if tone != signal_bin:
        raise MeasurementError(f"the record's tone is in bin {tone}, not in bin {signal_bin}")
    signal = spectrum[signal_bin]
    return signal, spectrum[1:].sum() - signal


def sine_levels(signal_bin, low, high, dbfs=-0.5, points=RECORD):
    """Input levels of a coherent sine at dbfs of the range low to high."""
    centre = (low + high) / 2
    amplitude = (high - low) / 2 * 10 ** (dbfs / 20)
    return centre + amplitude * np.sin(2 * np.pi * signal_bin * np.arange(points) / points)


# ------------------------------------------------------------------------------
# Held values of the sampler
# ------------------------------------------------------------------------------
HELD_POINTS = 64


def read_held(path, points=HELD_POINTS):
    """Read 'index volts' lines of held values, indices 0 to points - 1 in order."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read held values ({error.strerror})") from None

    values = []
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        try:
            index, value = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise MeasurementError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if len(fields) != 2 or index != len(values) or not np.isfinite(value):
            raise MeasurementError(f"{path}:{number}: expected 'index volts' for sample {len(values)}, "
                                   f"got {line.strip()!r}")
        values.append(value)

    if len(values) != points:
        raise MeasurementError(f"{path}: {len(values)} held values, {points} expected")
    return np.array(values)


def held_sndr(values, signal_bin, points=HELD_POINTS):
    """SNDR in dB of a coherent record of held analog values.

    As sndr, but for voltages with no quantizer: a record with no noise or
    distortion at all gives a very large figure, never an error.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size != points or not np.all(np.isfinite(values)):
        raise MeasurementError(f"held_sndr needs {points} finite values, got {values.size}")
    signal, rest = tone_and_rest(values, signal_bin, points)
    return float(10 * np.log10(signal / max(rest, signal * 1e-30)))
