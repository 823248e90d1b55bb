# ==============================================================================
# measure.py    code error, word error and array capacitances
# ==============================================================================
import re

import numpy as np
from scipy import stats

CODES = 1024
CAPACITOR_NAMES = ("c6", "c5", "c4", "c3", "c2", "c1", "cr")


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
# Array capacitances from a netlist
# ------------------------------------------------------------------------------
UNIT = re.compile(r"^x(cin|c6|c5|c4|c3|c2|c1|cr|cb|s4|s3|s2|s1|cc|k6|k5|k4|k3|k2|k1)_\d+\s+(\S+)\s+(\S+)\s+"
                  r"sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")
WIRE = re.compile(r"^c(\w+)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([fpn]?)\s*$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9}
# nominal kit figures, so that wire estimates in farads weigh right against the units
MIM_FARAD_PER_UM2 = 2e-15
MIM_GROWTH_UM     = 0.15


def read_array(path):
    """Sum the MIM units of dac_array by group, and its wire estimates by node, in farads."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read netlist ({error.strerror})") from None

    body = re.search(r"^\.subckt\s+dac_array\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if body is None:
        raise MeasurementError(f"{path}: no dac_array subcircuit")

    groups, wires = {}, {}
    for line in body.group(1).replace("\n+", " ").splitlines():
        line = line.split("$", 1)[0].strip()
        unit = UNIT.match(line)
        if unit:
            values = {key.lower(): float(value) for key, value in PARAMETER.findall(unit.group(4))}
            if "w" not in values or "l" not in values:
                raise MeasurementError(f"{path}: MIM unit without w and l: {line!r}")
            area = (values["w"] + MIM_GROWTH_UM) * (values["l"] + MIM_GROWTH_UM)
            groups[unit.group(1).lower()] = groups.get(unit.group(1).lower(), 0.0) + area * MIM_FARAD_PER_UM2
            continue
        wire = WIRE.match(line)
        if wire:
            node = wire.group(2).lower() if wire.group(3).lower() in ("vss", "0") else wire.group(3).lower()
            wires[node] = wires.get(node, 0.0) + float(wire.group(4)) * SCALE[wire.group(5).lower()]

    missing = [name for name in ("cin", "c6", "c5", "c4", "c3", "c2", "c1", "cr", "cb", "s4", "s3", "s2", "s1",
                                 "cc", "k6", "k5", "k4", "k3", "k2", "k1") if name not in groups]
    if missing:
        raise MeasurementError(f"{path}: dac_array lacks the groups {', '.join(missing)}")
    return groups, wires


def expected_errors(groups, wires):
    """Error of each main capacitor and CR against its rest, less the nominal 1 LSB, in LSB."""
    sub = groups["s4"] + groups["s3"] + groups["s2"] + groups["s1"]
    sub_at_top = groups["cb"] * sub / (groups["cb"] + sub + wires.get("subtop", 0.0))
    cal = sum(groups[f"k{i}"] for i in range(1, 7))
    quarter = groups["cc"] * groups["k1"] / (groups["cc"] + cal + wires.get("caltop", 0.0))
    lsb = 4 * quarter

    mains = [groups[f"c{i}"] for i in (6, 5, 4, 3, 2, 1)]
    errors = {}
    for index, name in enumerate(CAPACITOR_NAMES[:6]):
        rest = sum(mains[index + 1:]) + sub_at_top
        errors[name] = (mains[index] - rest) / lsb - 1
    errors["cr"] = (groups["cr"] - sub_at_top) / lsb - 1
    return errors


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
