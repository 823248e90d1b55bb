# ==============================================================================
# test_blocks.py    comparator offset and noise runs
# ==============================================================================
import os
import re
from pathlib import Path

import pytest

from numeral_sar import blocks, measure

ROOT = Path(__file__).resolve().parents[1]
KIT  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
          "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
          "continuous/models_capacitors.spice", "corners/tt.spice", "corners/tt/specialized_cells.spice",
          "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
SWITCHES = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
CELLS    = ["bias", "reference_hold", "preamp", "latch", "top_switches"]


def typical_header(path):
    lines = [f".param {switch}" for switch in SWITCHES] + [f".include {KIT / model}" for model in MODELS]
    lines += [".option seed=1 num_threads=1 reltol=1e-4", ".temp 27", ".param vdd=1.8", ".param vref=1.2"]
    path.write_text("* tt\n" + "\n".join(lines) + "\n")
    return path


def comparator_netlist(path, wider=None):
    """The comparator's cells, with one second-stage device 10 um wide instead of 8 um."""
    text = "".join((ROOT / f"cells/{cell}.sp").read_text() for cell in CELLS)
    if wider:
        text, count = re.subn(rf"(?m)^({wider} .* w=)8 ", r"\g<1>10 ", text)
        assert count == 1
    path.write_text(text)
    return path


def empty_header(path):
    path.write_text("* no models\n")
    return path


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("function", [blocks.comparator_offset, blocks.comparator_noise])
def test_missing_netlist_raises(tmp_path, function):
    with pytest.raises(measure.MeasurementError):
        function(empty_header(tmp_path / "header.spice"), tmp_path / "cells.spice", tmp_path, 1.8, 1.2)


@pytest.mark.parametrize("function", [blocks.comparator_offset, blocks.comparator_noise])
def test_netlist_without_the_cells_raises(tmp_path, function):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other a b\nrother a b 1k\n.ends\n")
    with pytest.raises(measure.MeasurementError):
        function(empty_header(tmp_path / "header.spice"), netlist, tmp_path, 1.8, 1.2)


@pytest.mark.parametrize("printed", ['echo "gain_db = 35"', 'echo "input_noise_mv = nan"'])
def test_deck_without_its_figure_raises(tmp_path, monkeypatch, printed):
    deck = tmp_path / "noise.sp"
    deck.write_text(f"noise deck without its figure\n.control\n{printed}\n.endc\n.end\n")
    monkeypatch.setattr(blocks, "NOISE_DECK", deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* nothing\n")
    with pytest.raises(measure.MeasurementError, match="input_noise_mv"):
        blocks.comparator_noise(empty_header(tmp_path / "header.spice"), netlist, tmp_path, 1.8, 1.2)


# ------------------------------------------------------------------------------
# Search arithmetic on a fixed output text
# ------------------------------------------------------------------------------
def search_output(flip, share=0.94, zero_uv=-75.0):
    """ngspice output of the probes for a comparator that flips at plate position flip."""
    lines, position = [], 0.0
    for index in range(blocks.PROBES):
        higher = position > flip
        lines += [f"top_{index}_uv = {zero_uv + share * position * 1e6:g}",
                  f"decision_{index} = {1.79998 if higher else 1.1e-6:g}"]
        position += blocks.FIRST_STEP / 2 ** index * (-1 if higher else 1)
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("flip", [-1.3e-3, -20e-6, 0.4e-3, 2.2e-3])
def test_offset_sign_from_a_fixed_output(flip):
    # flipping at a plate above zero, the comparator reads TOP as lower than it is
    figures = measure.printed_figures(search_output(flip))
    offset = blocks.flip_offset(figures, 1.8)
    assert offset == pytest.approx(-0.94 * flip, abs=3e-6)
    assert (offset > 0) == (flip < 0)


@pytest.mark.parametrize("flip", [-7e-3, 7e-3])
def test_offset_beyond_the_search_raises(flip):
    with pytest.raises(measure.MeasurementError, match="beyond"):
        blocks.flip_offset(measure.printed_figures(search_output(flip)), 1.8)


# ------------------------------------------------------------------------------
# Runs of the comparator on the kit's models
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("wider, sign", [("xm2p", 1), ("xm2n", -1)])
def test_unbalanced_second_stage_gives_the_offset_sign(tmp_path, wider, sign):
    # The first stage's offset is stored, so the second stage carries the skew.
    # A wider xm2p pulls outn down, and the comparator reads TOP as higher.
    netlist = comparator_netlist(tmp_path / "cells.spice", wider)
    offset = blocks.comparator_offset(typical_header(tmp_path / "header.spice"), netlist, tmp_path, 1.8, 1.2)
    assert sign * offset > 0.5e-3


def test_preamplifier_noise_at_typical(tmp_path):
    netlist = comparator_netlist(tmp_path / "cells.spice")
    noise = blocks.comparator_noise(typical_header(tmp_path / "header.spice"), netlist, tmp_path, 1.8, 1.2)
    assert 20e-6 < noise < 300e-6
    assert noise == pytest.approx(measure.printed_figures(
        (tmp_path / "comparator_noise.log").read_text())["input_noise_mv"] * 1e-3)
