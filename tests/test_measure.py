# ==============================================================================
# test_measure.py    code error, word error and array reading
# ==============================================================================
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from numeral_sar import measure, reference

ROOT = Path(__file__).resolve().parents[1]
FAKE_MIM = """.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
cunit c0 c1 {2e-15 * (w + 0.15) * (l + 0.15)}
.ends
"""

# the converter's loads as plain capacitors: 184 fF on TOP, 1.1 fF on SUBTOP
FAKE_LOADS = """.subckt bias nbias vdd vss
rbias nbias vss 1meg
.ends
.subckt reference_hold vref autozero vref_filtered vdd vss
.ends
.subckt preamp inp inn vref outp outn autozero short nbias vdd vss
cinput inp vss 184f
.ends
.subckt top_switches top subtop caltop vref precharge precharge_n reset reset_n vdd vss
creset subtop vss {subtop_load}
.ends
"""


def array_netlist(path, skewed, subtop_load=0.0):
    command = [sys.executable, str(ROOT / "scripts/gen_dac_array.py")] + (["--skewed"] if skewed else [])
    array = subprocess.run(command, check=True, capture_output=True, text=True).stdout
    path.write_text(FAKE_MIM + FAKE_LOADS.replace("{subtop_load}", f"{subtop_load:g}") + array)
    return path


# ------------------------------------------------------------------------------
# Code error
# ------------------------------------------------------------------------------
def test_code_error_of_a_straight_line_is_zero():
    levels = np.linspace(0.0, 1.2, 8)
    codes = np.round(8 + levels * 840)
    assert measure.code_error(levels, codes) == pytest.approx(0.0, abs=0.6)
    assert measure.code_error(levels, 3 * levels + 100) == pytest.approx(0.0, abs=1e-9)


def test_code_error_picks_the_worst_in_both_orders():
    levels = np.arange(5.0)
    deviation = 0.5 * np.array([3.0, -4.0, 0.0, 0.0, 1.0])
    codes = 200 * levels + 17 + deviation
    assert measure.code_error(levels, codes) == pytest.approx(2.0, abs=1e-9)
    assert measure.code_error(levels[::-1], codes[::-1]) == pytest.approx(2.0, abs=1e-9)


def test_code_error_ignores_offset_and_gain():
    levels = np.arange(5.0)
    codes = 2.5 * levels - 40 + np.array([0.75, -0.75, -0.75, 0.75, 0.0])
    expected = np.max(np.abs(codes - np.polyval(np.polyfit(levels, codes, 1), levels)))
    assert measure.code_error(levels, codes) == pytest.approx(expected, abs=1e-9)
    assert measure.code_error(levels, 5 * codes) == pytest.approx(5 * expected, abs=1e-9)


def test_code_error_refuses_a_single_level():
    with pytest.raises(measure.MeasurementError):
        measure.code_error([0.5, 0.5, 0.5], [10, 11, 12])


# ------------------------------------------------------------------------------
# Code files
# ------------------------------------------------------------------------------
def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("# level code\n0.0 8\n0.6 512\n\n1.2 1016\n")
    levels, codes = measure.read_codes(path)
    assert list(codes) == [8, 512, 1016]
    assert levels[1] == pytest.approx(0.6)


@pytest.mark.parametrize("text", ["0.0 8\n0.6 five\n1.2 1016\n", "0.0 8\n0.6 512 3\n1.2 1016\n",
                                  "0.0 8\n0.6 1024\n1.2 1016\n", "0.0 8\n", "nan 8\n0.6 512\n1.2 1016\n"])
def test_read_codes_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_codes(path)


def test_read_codes_fails_on_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasurementError, match="cannot read"):
        measure.read_codes(tmp_path / "absent.txt")


# ------------------------------------------------------------------------------
# Array and word error
# ------------------------------------------------------------------------------
def test_nominal_weights_give_zero_errors_and_small_cr():
    errors = measure.expected_errors(reference.NOMINAL)
    assert set(errors) == set(measure.CAPACITOR_NAMES)
    for name in measure.CAPACITOR_NAMES[:6]:
        assert errors[name] == pytest.approx(0.0, abs=1e-9)
    assert errors["cr"] == pytest.approx(-1.0, abs=1e-9)


@pytest.mark.parametrize("sign", [+1, -1])
def test_known_skew_gives_its_sign_and_size(sign):
    weight = reference.weights(main6=sign * 3.0, main5=-sign * 1.5, redundant=sign * 0.75)
    errors = measure.expected_errors(weight)
    assert errors["c6"] == pytest.approx(sign * 4.5, abs=1e-9)
    assert errors["c5"] == pytest.approx(-sign * 1.5, abs=1e-9)
    assert errors["c4"] == pytest.approx(0.0, abs=1e-9)
    assert errors["cr"] == pytest.approx(sign * 0.75 - 1, abs=1e-9)


def test_expected_errors_refuse_missing_plates():
    weight = dict(reference.NOMINAL)
    del weight["cal3"]
    with pytest.raises(measure.MeasurementError, match="cal3"):
        measure.expected_errors(weight)


@pytest.mark.parametrize("skewed", [False, True])
def test_plate_weights_from_a_run_of_the_array(tmp_path, skewed):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = array_netlist(tmp_path / "cells.spice", skewed)
    weights = measure.plate_weights(header, netlist, tmp_path, 1.8, 1.2)[0]
    errors = measure.expected_errors(weights)
    assert errors["cr"] == pytest.approx(-5.0 if skewed else -1.0, abs=0.15)
    if skewed:
        expected = {"c6": 4.5, "c5": 4.5, "c4": 2.0, "c3": -6.0, "c2": -2.0, "c1": 2.0}
    else:
        expected = dict.fromkeys(measure.CAPACITOR_NAMES[:6], 0.0)
    for name, value in expected.items():
        assert errors[name] == pytest.approx(value, abs=0.15), name

    # CIN has 61 units against the main array's 63
    mains = sum(weights[plate] for plate in reference.MAINS)
    assert weights["cin"] == pytest.approx(mains * 61 / 63, rel=0.01)
    assert 0.3 < weights["cin"] < 0.6


def test_plate_weights_count_the_loads_on_the_floating_nodes(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    light, light_ff = measure.plate_weights(header, array_netlist(tmp_path / "light.spice", False),
                                            tmp_path, 1.8, 1.2)
    unit = 2e-15 * 3.15 ** 2
    heavy, heavy_ff = measure.plate_weights(header, array_netlist(tmp_path / "heavy.spice", False, 16 * unit),
                                            tmp_path, 1.8, 1.2)

    # CB in series with SUBTOP: 15/16 of a unit at TOP, then 31/32 of one
    assert heavy_ff - light_ff == pytest.approx(unit * 1e15 / 32, rel=0.05)

    # sixteen units of load on SUBTOP halve every sub step seen at TOP, so
    # each rest loses 7.5 LSB and each main word gains as much
    for plate in measure.PLATES:
        if plate.startswith("sub"):
            assert heavy[plate] / light[plate] == pytest.approx(0.5, rel=0.01), plate
        else:
            assert heavy[plate] == pytest.approx(light[plate], rel=0.001), plate
    for name in measure.CAPACITOR_NAMES:
        assert measure.expected_errors(heavy)[name] == pytest.approx(
            measure.expected_errors(light)[name] + 7.5, abs=0.1), name


def test_plate_weights_fail_without_the_array(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FAKE_LOADS.replace("{subtop_load}", "1f") + ".subckt other a b\n.ends\n")
    with pytest.raises(measure.MeasurementError):
        measure.plate_weights(header, netlist, tmp_path, 1.8, 1.2)[0]


def test_word_error_picks_the_worst_in_both_orders():
    expected = {"c6": 0.0, "c5": 0.5, "cr": -0.25}
    first = {"c6": 0.25, "c5": -0.25, "cr": -0.25}
    second = dict(reversed(list(first.items())))
    assert measure.word_error(first, expected) == pytest.approx(0.75)
    assert measure.word_error(second, dict(reversed(list(expected.items())))) == pytest.approx(0.75)


def test_word_error_fails_on_missing_words():
    with pytest.raises(measure.MeasurementError):
        measure.word_error({"c6": 0.0}, {"c6": 0.0, "c5": 0.0})


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------
def quantizer(step, widths=None):
    """Codes of a ramp through a quantizer whose code k is widths[k] LSB wide."""
    widths = np.ones(64) if widths is None else widths
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    ramp = np.arange(0.0, edges[-1], step)
    return np.searchsorted(edges, ramp, side="right") - 1


def test_ideal_quantizer_has_no_dnl():
    codes, dnl, inl = measure.linearity(quantizer(1 / 64))
    assert codes[0] == 1 and codes[-1] == 62
    assert np.max(np.abs(dnl)) == pytest.approx(0.0, abs=1e-9)
    assert np.max(np.abs(inl)) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("error", [+0.5, -0.5])
def test_one_capacitor_error_shows_its_sign_and_size(error):
    widths = np.ones(64)
    widths[32] += error
    widths[31] -= error
    codes, dnl, inl = measure.linearity(quantizer(1 / 64, widths))
    assert dnl[codes == 32][0] == pytest.approx(error, abs=0.02)
    assert dnl[codes == 31][0] == pytest.approx(-error, abs=0.02)
    assert inl[codes == 32][0] == pytest.approx(error / 2 - error, abs=0.03)


def test_missing_code_reads_minus_one():
    widths = np.ones(64)
    widths[20] = 0.0
    widths[21] = 2.0
    codes, dnl, _ = measure.linearity(quantizer(1 / 16, widths))
    assert dnl[codes == 20][0] == pytest.approx(-1.0, abs=1e-9)
    assert dnl[codes == 21][0] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("codes", [[1, 2, 3], np.full(40, 5), np.array([1.5] * 40), np.arange(40) - 3])
def test_linearity_refuses_bad_ramps(codes):
    with pytest.raises(measure.MeasurementError):
        measure.linearity(np.asarray(codes))


# ------------------------------------------------------------------------------
# Drawn-array figures
# ------------------------------------------------------------------------------
def test_array_figures_of_a_nominal_array():
    figures = measure.array_figures({plate: 2e-4 * value for plate, value in reference.NOMINAL.items()})
    assert figures["lsb"] == pytest.approx(2e-4)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in figures["residues"].values())
    assert figures["redundant"] == pytest.approx(-1.0)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in figures["bits"].values())
    assert figures["sub_span"] == pytest.approx(15.0)
    assert figures["cal_span"] == pytest.approx(15.75)


def test_array_figures_find_errors_of_both_signs():
    weight = reference.weights(main5=+3.0, sub2=-0.125, cal1=+0.0625)
    figures = measure.array_figures(weight)
    scale = 1011 / 1008

    # C5 gains 3 LSB against its rest, and C6's rest gains as much
    assert figures["residues"]["main5"] == pytest.approx((256 + 3 - 255 + 0.125) / scale - 1, abs=1e-9)
    assert figures["residues"]["main6"] == pytest.approx((512 - 514 + 0.125) / scale - 1, abs=1e-9)
    assert figures["bits"]["sub2"] == pytest.approx(1.875 / scale - 2, abs=1e-9)
    assert figures["bits"]["cal1"] == pytest.approx(0.3125 / scale - 0.25, abs=1e-9)
    assert figures["sub_span"] == pytest.approx(14.875 / scale)


def test_array_figures_refuse_missing_plates():
    weight = dict(reference.NOMINAL)
    del weight["sub2"]
    with pytest.raises(measure.MeasurementError, match="sub2"):
        measure.array_figures(weight)


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------
SIGNAL_BIN = 819


def quantized_sine(dbfs=-0.5, main6_error=0.0, signal_bin=SIGNAL_BIN):
    """Codes of a 10-bit quantizer whose upper half is shifted by main6_error LSB."""
    levels = measure.sine_levels(signal_bin, 0.0, 1024.0, dbfs)
    analog = levels + main6_error * (levels >= 512)
    return np.clip(np.floor(analog), 0, 1023).astype(int)


def test_ideal_quantizer_at_minus_half_dbfs():
    expected = 6.02 * 10 + 1.76 - 0.5
    assert measure.sndr(quantized_sine(), SIGNAL_BIN) == pytest.approx(expected, abs=0.1)


def test_halved_amplitude_loses_six_db():
    full = measure.sndr(quantized_sine(), SIGNAL_BIN)
    half = measure.sndr(quantized_sine(-0.5 - 6.0206), SIGNAL_BIN)
    assert full - half == pytest.approx(6.02, abs=0.2)


@pytest.mark.parametrize("error", [+3.0, -3.0])
def test_one_capacitor_error_lowers_sndr_by_its_computed_amount(error):
    # A step of e at mid-scale is e/2 plus e/2 times a square wave. The square
    # wave's fundamental only changes the gain; the rest of its power,
    # 1 - 8/pi^2, is distortion.
    amplitude = 512 * 10 ** (-0.5 / 20)
    distortion = (error / 2) ** 2 * (1 - 8 / np.pi ** 2)
    signal = (amplitude + 2 * error / np.pi) ** 2 / 2
    expected = 10 * np.log10(signal / (1 / 12 + distortion))
    measured = measure.sndr(quantized_sine(main6_error=error), SIGNAL_BIN)
    assert measured == pytest.approx(expected, abs=0.3)
    assert measured < measure.sndr(quantized_sine(), SIGNAL_BIN) - 5


def test_sndr_at_nyquist_bin():
    assert measure.sndr(quantized_sine(signal_bin=2039), 2039) == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.1)


@pytest.mark.parametrize("codes, signal_bin", [
    (quantized_sine()[:4000], SIGNAL_BIN),                  # short record
    (quantized_sine().astype(float) + 0.5, SIGNAL_BIN),     # not codes
    (quantized_sine() + 1024, SIGNAL_BIN),                  # out of range
    (quantized_sine(), 820),                                # bin not coherent
    (quantized_sine(), 821),                                # tone elsewhere
    (np.full(4096, 512), SIGNAL_BIN),                       # no tone
])
def test_sndr_refuses_bad_records(codes, signal_bin):
    with pytest.raises(measure.MeasurementError):
        measure.sndr(codes, signal_bin)


def test_sndr_from_garbled_or_missing_code_files_fails(tmp_path):
    path = tmp_path / "sine.txt"
    levels = measure.sine_levels(SIGNAL_BIN, 0.0, 1.2)
    lines = [f"{level:.6f} {code}" for level, code in zip(levels, quantized_sine())]
    path.write_text("\n".join(lines) + "\n")
    _, codes = measure.read_codes(path)
    assert measure.sndr(codes, SIGNAL_BIN) > 61

    lines[100] = "0.5 x7"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_codes(path)
    path.write_text("\n".join(lines[:50]) + "\n")
    with pytest.raises(measure.MeasurementError):
        measure.sndr(measure.read_codes(path)[1], SIGNAL_BIN)
    with pytest.raises(measure.MeasurementError):
        measure.read_codes(tmp_path / "absent.txt")
