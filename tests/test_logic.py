# ==============================================================================
# test_logic.py    mismatch draws of the logic bench
# ==============================================================================
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from numeral_sar import reference

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench_script", "benches/logic.py")
generator = load("gen_dac_array", "scripts/gen_dac_array.py")

WEIGHTS = dict(reference.NOMINAL, cin=1008.0)


def quiet():
    return {group: np.zeros(units) for group, units in logic.UNITS.items()}


def test_units_match_the_generator():
    drawn = {prefix: units for _, prefix, _, _, units in generator.GROUPS}
    names = {"cin": "cin", "cr": "redundant", "cb": "bridge", "cc": "coupling"}
    names.update({f"c{index}": f"main{index}" for index in range(1, 7)})
    names.update({f"s{index}": f"sub{index}" for index in range(1, 5)})
    names.update({f"k{index}": f"cal{index}" for index in range(1, 7)})
    assert {names[prefix]: units for prefix, units in drawn.items()} == logic.UNITS


def test_a_quiet_draw_gives_the_nominal_weights():
    assert logic.drawn_weights(WEIGHTS, quiet()) == WEIGHTS


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("group, moved, units", [
    ("main6", ["main6"], 32), ("main3", ["main3"], 4), ("redundant", ["redundant"], 1), ("cin", ["cin"], 61),
    ("sub4", ["sub4"], 8), ("cal2", ["cal2"], 2),
    ("bridge", list(reference.SUBS), 1), ("coupling", list(reference.CALS), 1),
])
def test_one_unit_moves_its_plates_by_its_share(group, moved, units, sign):
    errors = quiet()
    errors[group][-1] = sign * 0.01
    drawn = logic.drawn_weights(WEIGHTS, errors)
    for plate, weight in WEIGHTS.items():
        expected = weight * (1 + sign * 0.01 / units) if plate in moved else weight
        assert drawn[plate] == pytest.approx(expected, rel=1e-12), plate


def test_draws_repeat_from_their_seed():
    first = logic.draw_errors(0.009, (logic.SEED, 1, 7))
    again = logic.draw_errors(0.009, (logic.SEED, 1, 7))
    other = logic.draw_errors(0.009, (logic.SEED, 1, 8))
    assert all(np.array_equal(first[group], again[group]) for group in logic.UNITS)
    assert not np.array_equal(first["main6"], other["main6"])
    assert all(first[group].size == units for group, units in logic.UNITS.items())
