# ==============================================================================
# test_converter_deck.py    converter deck independent of the checkout's path
# ==============================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("converter_bench", ROOT / "benches/converter.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_deck_from_a_folder_with_capitals(tmp_path):
    bench = load_bench()
    folder = tmp_path / "Clone" / "RunFolder"
    folder.mkdir(parents=True)
    text = bench.deck(folder / "Header.spice", folder / "Cells.spice", 1.8, 1.2, bench.schedule())

    # ngspice lowercases the model line, so its file name must hold no capital
    # and must not depend on the folder
    models = [line for line in text.splitlines() if "d_cosim" in line]
    assert len(models) == 1
    arguments = re.search(r'sim_args=\["([^"]*)"\]', models[0]).group(1)
    assert arguments == arguments.lower()
    assert not Path(arguments).is_absolute() and "/" not in arguments

    # every other file the deck writes lies in the run folder, where ngspice runs
    eprint = [line for line in text.splitlines() if line.startswith("eprint")]
    assert eprint and eprint[0].endswith("> events.txt")


def test_controller_is_placed_beside_the_deck(tmp_path):
    bench = load_bench()
    if not (ROOT / "build/rtl/sar_controller.vvp").exists():
        pytest.fail("build/rtl/sar_controller.vvp is missing: run make")
    folder = tmp_path / "RunFolder"
    folder.mkdir()
    bench.place_controller(folder)
    assert (folder / bench.CONTROLLER).stat().st_size > 0
