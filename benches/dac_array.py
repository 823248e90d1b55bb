#!/usr/bin/env python3
# ==============================================================================
# dac_array.py    residues and bit weights of the drawn array
# ==============================================================================
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar import measure  # noqa: E402

# The converter's loads on TOP and SUBTOP come from their schematics: listed
# as undrawn cells of a kind analog configuration, they would hold every row
# to the schematic.
LOADS = [ROOT / "cells" / f"{name}.sp" for name in ("bias", "reference_hold", "preamp", "top_switches")]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Extracted wiring on SUBTOP
# ------------------------------------------------------------------------------
def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


def subtop_wiring(netlist):
    """Capacitance of dac_array's plain capacitors on SUBTOP, by far node."""
    wiring = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "dac_array"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "cC" and "subtop" in fields[1:3]:
            other = fields[2] if fields[1] == "subtop" else fields[1]
            wiring[other] = wiring.get(other, 0.0) + spice_number(fields[3])
    return wiring


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    weights, top_ff = measure.plate_weights(header, netlist, folder, vdd, vref, loads=LOADS)
    figures = measure.array_figures(weights)
    bits = figures["bits"]
    worst = max(bits, key=lambda plate: abs(bits[plate]))
    wiring = subtop_wiring(netlist)
    plates = sum(value for node, value in wiring.items() if node.startswith("sub"))

    print(f"note: one LSB at TOP is {figures['lsb'] * 1e3:.4f} mV for a 1 V plate step, TOP {top_ff:.1f} fF "
          f"with the preamplifier and switches")
    print("note: residues " + ", ".join(f"{plate} {value:+.3f}" for plate, value in figures["residues"].items()))
    print("note: bit errors " + ", ".join(f"{plate} {value:+.4f}" for plate, value in bits.items()))
    print(f"note: cal span {figures['cal_span']:.4f} LSB against 15.75")
    print(f"note: extracted SUBTOP wiring {sum(wiring.values()) * 1e15:.3f} fF: {plates * 1e15:.3f} to the sub "
          f"plates, {wiring.get('top', 0.0) * 1e15:.3f} to TOP, "
          f"{(sum(wiring.values()) - plates - wiring.get('top', 0.0)) * 1e15:.3f} to the rest")
    print(f"max_residue_lsb = {max(abs(value) for value in figures['residues'].values()):.4f}")
    print(f"cr_word_lsb = {figures['redundant']:.4f}")
    print(f"bit_error_lsb = {abs(bits[worst]):.4f}")
    print(f"sub_span_lsb = {figures['sub_span']:.4f}")
    print(f"subtop_parasitic_ff = {sum(wiring.values()) * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"dac_array bench: {error}", file=sys.stderr)
        sys.exit(1)
