# ==============================================================================
# test_held.py    SNDR of the sampler's held values
# ==============================================================================
import numpy as np
import pytest

from numeral_sar import measure

POINTS = measure.HELD_POINTS
BIN    = 31


def sine(amplitude, harmonic=0.0, order=2, offset=0.6):
    phase = 2 * np.pi * BIN * np.arange(POINTS) / POINTS
    return offset + amplitude * np.sin(phase) + harmonic * np.sin(order * phase + 0.3)


def write(path, values):
    path.write_text("".join(f"{index} {value:.12e}\n" for index, value in enumerate(values)))
    return path


def test_pure_sine_is_clean():
    assert measure.held_sndr(sine(0.567), BIN) > 250


@pytest.mark.parametrize("harmonic, expected", [(0.567e-4, 80.0), (2 * 0.567e-4, 80.0 - 6.0206)])
def test_second_harmonic_sets_the_figure(harmonic, expected):
    # bin 62 folds to bin 2, apart from the tone
    assert measure.held_sndr(sine(0.567, harmonic), BIN) == pytest.approx(expected, abs=0.01)


def test_third_harmonic_and_noise_add():
    rng = np.random.default_rng(3)
    values = sine(0.5, 0.5e-4, order=3) + rng.normal(0, 0.5e-4 / np.sqrt(2), POINTS)
    noise = values - sine(0.5, 0.5e-4, order=3)
    rest = 0.5e-4 ** 2 / 2 + np.mean((noise - noise.mean()) ** 2)
    assert measure.held_sndr(values, BIN) == pytest.approx(10 * np.log10(0.125 / rest), abs=0.3)


def test_record_round_trip(tmp_path):
    values = sine(0.567, 0.567e-4)
    read = measure.read_held(write(tmp_path / "held.txt", values))
    assert measure.held_sndr(read, BIN) == pytest.approx(80.0, abs=0.01)


@pytest.mark.parametrize("text", ["", "0 0.6\n1 0.7\n", "0 0.6\n" + "x y\n" * 63,
                                  "".join(f"{index} 0.6\n" for index in range(63)) + "63 nan\n",
                                  "".join(f"{index} 0.6\n" for index in [*range(62), 63, 62])])
def test_garbled_records_fail(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasurementError):
        measure.read_held(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        measure.read_held(tmp_path / "absent.txt")


@pytest.mark.parametrize("values, signal_bin", [(sine(0.5)[:63], BIN), (sine(0.5), 32), (sine(0.5, 0.6), BIN)])
def test_bad_records_fail(values, signal_bin):
    with pytest.raises(measure.MeasurementError):
        measure.held_sndr(values, signal_bin)
