# ==============================================================================
# test_model.py    real-number model against the software reference
# ==============================================================================
import numpy as np
import pytest

from numeral_sar import measure, model, reference

UNIT = 0.47 / 1008              # change of TOP per LSB, near the drawn array's
VREF = 1.2


def volts_weights(**errors):
    """Model weights in volts per volt from reference weights in LSB, CIN as the main array."""
    lsb = reference.weights(**errors)
    weights = {plate: lsb[plate] * UNIT for plate in reference.PLATES}
    weights["cin"] = 1008 * UNIT
    return weights, lsb


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run(compiled, folder, weights, levels, offset=0.0, noise=0.0, pairs=1, estimation_noise=False):
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, weights, VREF, offset, noise, noise / 3, seed=5)
    return model.run(folder, parameters, levels, np.full(len(levels), noise > 0, int), pairs=pairs,
                     estimation_noise=estimation_noise, compiled=compiled)


@pytest.mark.parametrize("errors, offset", [({}, 0.0), ({"main6": 1.3, "main4": -0.8}, 0.0),
                                            ({"main6": -2.6, "main3": 1.9, "redundant": -3.0}, 0.21e-3)])
def test_noiseless_model_matches_the_reference(compiled, tmp_path, errors, offset):
    weights, lsb = volts_weights(**errors)
    levels = np.array([0.004, 0.29, 0.6, 0.75, 0.9, 1.19])
    record = run(compiled, tmp_path, weights, levels, offset)

    # offset in LSB at TOP; the reference reads its deviation the other way round
    offset_lsb = offset / (UNIT * VREF)
    stored, corrections = reference.words(reference.sums(lsb, 1, offset_lsb), 1)
    assert [record["word"][index] for index in range(7)] == stored
    assert [record["correction"][index] for index in range(7)] == corrections
    for level, raw, code in zip(levels, record["raw"], record["code"]):
        assert (raw, code) == reference.convert(lsb, level * 1008 / VREF, corrections, offset_lsb)


def test_noise_moves_codes_and_words(compiled, tmp_path):
    weights, _ = volts_weights(main5=0.7)
    levels = np.full(64, 0.4321)
    quiet = run(compiled, tmp_path, weights, levels)
    noisy = run(compiled, tmp_path, weights, levels, noise=0.4e-3, pairs=16, estimation_noise=True)
    assert np.ptp(quiet["code"]) == 0
    assert 1 <= np.ptp(noisy["code"]) <= 4
    assert abs(np.mean(noisy["code"]) - quiet["code"][0]) < 1


def test_ideal_model_ramp_has_no_dnl(compiled, tmp_path):
    weights, _ = volts_weights()
    lsb = model.input_lsb(weights, VREF)
    record = run(compiled, tmp_path, weights, np.arange(0.2, 0.4, lsb / 16))
    _, dnl, _ = measure.linearity(record["code"])
    assert np.max(np.abs(dnl)) < 0.1


@pytest.mark.parametrize("text", ["weight_main6 0.2\n", "weight_main6 zero\n" * 23])
def test_model_refuses_a_garbled_parameter_file(compiled, tmp_path, text):
    parameters = tmp_path / "parameters.txt"
    parameters.write_text(text)
    with pytest.raises(measure.MeasurementError):
        model.run(tmp_path, parameters, [0.5], [0], compiled=compiled)


def test_parameters_must_be_complete_and_finite(tmp_path):
    weights, _ = volts_weights()
    del weights["cin"]
    with pytest.raises(measure.MeasurementError):
        model.write_parameters(tmp_path / "p.txt", weights, VREF, 0.0, 0.0, 0.0, 1)
    weights, _ = volts_weights()
    with pytest.raises(measure.MeasurementError):
        model.write_parameters(tmp_path / "p.txt", weights, VREF, float("nan"), 0.0, 0.0, 1)


@pytest.mark.parametrize("text", ["word 0 1\ndone\n", "code 0 1 x\ndone\n", ""])
def test_record_refuses_garbled_output(tmp_path, text):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        model.read_record(path, [0.5])


def test_fitted_offset_reproduces_the_raw_decisions(tmp_path):
    weights, _ = volts_weights(main6=1.4, main2=-0.9)
    true_offset = 0.37 * UNIT * VREF
    levels = np.linspace(0.01, 1.19, 40) + 0.0013
    parameters = tmp_path / "truth.txt"
    model.write_parameters(parameters, weights, VREF, true_offset, 0.0, 0.0, 1)
    truth = model.run(tmp_path, parameters, levels, np.zeros(40, int), estimation_noise=False, name="truth")

    offset, record, distance = model.fit_offset(tmp_path, weights, VREF, levels, truth["raw"])
    assert distance == 0
    assert list(record["code"]) == list(truth["code"])
    assert offset / (UNIT * VREF) == pytest.approx(0.37, abs=0.1)


def test_raw_code_counts_half_lsb():
    assert model.raw_code(0b100000_0_0000_0) == 1024
    assert model.raw_code(0b000000_1_0000_0) == 32
    assert model.raw_code(0b000000_0_1000_1) == 17
    assert model.raw_code(0b111111_1_1111_1) == 2 * (1008 + 16 + 15) + 1


def test_replayed_codes_match_the_model_under_its_own_and_other_words(compiled, tmp_path):
    weights, lsb = volts_weights(main6=1.1, main3=-0.7, redundant=-1.2)
    levels = np.linspace(0.0, 1.2, 53)
    record = run(compiled, tmp_path, weights, levels)
    shifted = {index: record["correction"][index] + (3 if index == 0 else 0) for index in range(7)}

    codes = model.replay_codes(tmp_path, record["raw"], [record["correction"], shifted])
    assert list(codes[0]) == list(record["code"])
    expected = [reference.correct([int(bit) for bit in f"{raw:012b}"], [shifted[index] for index in range(7)])
                for raw in record["raw"]]
    assert list(codes[1]) == expected
    assert np.any(codes[1] != codes[0])


@pytest.mark.parametrize("raws, words", [([], [{index: 0 for index in range(7)}]),
                                         ([5000], [{index: 0 for index in range(7)}]),
                                         ([5], [{index: 0 for index in range(6)}]),
                                         ([5], [{index: 600 for index in range(7)}])])
def test_replay_refuses_bad_input(tmp_path, raws, words):
    with pytest.raises(measure.MeasurementError):
        model.replay_codes(tmp_path, raws, words)
