# ==============================================================================
# test_controller.py    controller in Icarus against the software reference
# ==============================================================================
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from numeral_sar import measure, reference

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl/sar_controller.sv", ROOT / "rtl/sar_correction.sv", ROOT / "tests/controller_bench.sv"]
RAMP = np.arange(-2.0, 1012.0, 1 / 8) + 0.0123


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    folder = tmp_path_factory.mktemp("controller")
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(path) for path in SOURCES],
                   check=True, capture_output=True, text=True)
    return compiled


def run(bench, folder, weight, levels=(), pairs=1, noise=0.0, offset=0.0, recal=None):
    weights_file = folder / "weights.txt"
    weights_file.write_text("\n".join(f"{weight[plate]!r}" for plate in reference.PLATES) + "\n")
    levels_file = folder / "levels.txt"
    levels_file.write_text("".join(f"{float(level)!r}\n" for level in levels))
    log = folder / "log.txt"
    result = subprocess.run(["vvp", "-n", str(bench), f"+out={log}", f"+weights={weights_file}",
                             f"+levels={levels_file}", f"+pairs={pairs}", f"+noise={noise}",
                             f"+offset={offset}", "+seed=7"] + ([f"+recal={recal}"] if recal else []),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    record = {"count": [], "word": {}, "correction": {}, "code": [], "calibrations": None}
    lines = log.read_text().splitlines()
    assert lines and lines[-1] == "done", "bench did not finish"
    for line in lines[:-1]:
        kind, *values = line.split()
        values = [int(value) for value in values]
        if kind == "count":
            record["count"].append(values)
        elif kind in ("word", "correction"):
            record[kind][values[0]] = values[1]
        elif kind == "code":
            record["code"].append(values)
        elif kind == "calibrations":
            record["calibrations"] = values[0]
        else:
            raise AssertionError(f"unparsed line {line!r}")
    return record


def check_against_reference(record, weight, levels, pairs=1, offset=0.0):
    sums = reference.sums(weight, pairs, offset)
    stored, corrections = reference.words(sums, pairs)
    assert [record["word"][k] for k in range(7)] == stored
    assert [record["correction"][k] for k in range(7)] == corrections
    assert record["word"][7] == -128 + pairs     # cal_done and the pairs in use

    assert [index for index, _, _ in record["code"]] == list(range(len(levels)))
    for index, raw, data in record["code"]:
        expected_raw, expected_data = reference.convert(weight, levels[index], corrections, offset)
        assert (raw, data) == (expected_raw, expected_data), f"level {levels[index]}"
    return stored, corrections


def worst_dnl(record):
    codes = np.array([data for _, _, data in record["code"]])
    _, dnl, _ = measure.linearity(codes)
    return float(np.max(np.abs(dnl)))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
def test_ideal_array_stores_zero_words_and_misses_no_code(bench, tmp_path):
    weight = reference.weights()
    record = run(bench, tmp_path, weight, RAMP)
    stored, corrections = check_against_reference(record, weight, RAMP)
    assert stored[:6] == [0] * 6
    assert stored[6] == -4                      # CR drawn 1 LSB small
    assert corrections == [0, 0, 0, 0, 0, 0, -2]
    assert worst_dnl(record) < 0.1


def test_c6_error_of_two_and_a_half_lsb_is_corrected(bench, tmp_path):
    weight = reference.weights(main6=2.5)
    record = run(bench, tmp_path, weight, RAMP)
    stored, corrections = check_against_reference(record, weight, RAMP)
    assert stored[0] == 10                      # 2.5 LSB in quarter LSB
    assert corrections[0] == 5
    assert worst_dnl(record) <= 0.5


def test_residue_of_point_55_lsb_keeps_dnl_within_half_lsb(bench, tmp_path):
    weight = reference.weights(main6=0.55)
    record = run(bench, tmp_path, weight, RAMP)
    check_against_reference(record, weight, RAMP)
    assert worst_dnl(record) <= 0.5


def test_errors_of_both_signs_with_offset(bench, tmp_path):
    weight = reference.weights(main6=-3.25, main5=1.75, main3=-0.6, main1=2.2, redundant=-3.0)
    levels = RAMP[::7]
    record = run(bench, tmp_path, weight, levels, offset=0.37)
    stored, _ = check_against_reference(record, weight, levels, offset=0.37)
    assert stored[0] < 0 < stored[1]


@pytest.mark.parametrize("pairs", [1, 16])
def test_words_average_the_pairs(bench, tmp_path, pairs):
    weight = reference.weights(main6=1.3, main4=-0.7)
    record = run(bench, tmp_path, weight, pairs=pairs, noise=0.3)
    assert len(record["count"]) == 7 * 2 * pairs
    sums = [0] * 7
    for capacitor, second, kept in record["count"]:
        sums[capacitor] += -kept if second else kept
    stored, corrections = reference.words(sums, pairs)
    assert [record["word"][k] for k in range(7)] == stored
    assert [record["correction"][k] for k in range(7)] == corrections
    assert record["word"][7] == -128 + pairs


def test_calibration_request_during_a_conversion_is_served_after_it(bench, tmp_path):
    weight = reference.weights(main6=1.75, main2=-0.5)
    levels = RAMP[::97]
    record = run(bench, tmp_path, weight, levels, recal=20)
    assert record["calibrations"] == 2
    assert len(record["count"]) == 2 * 7 * 2
    check_against_reference(record, weight, levels)
