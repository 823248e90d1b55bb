#!/usr/bin/env python3
# ==============================================================================
# gen_dac_array.py    writes the capacitor array netlist to stdout
# ==============================================================================

import argparse
import math
import sys

UNIT_SIDE   = 3.0
MIM_GROWTH  = 0.15
UNIT_FARAD  = 20e-15
LSB_PER_UNIT = 16

# group, instance prefix, c0 (capm) node, c1 (met3) node, units
GROUPS = [
    ("input", "cin", "top", "cin_bottom", 61),
    ("main 6", "c6", "top", "main6", 32),
    ("main 5", "c5", "top", "main5", 16),
    ("main 4", "c4", "top", "main4", 8),
    ("main 3", "c3", "top", "main3", 4),
    ("main 2", "c2", "top", "main2", 2),
    ("main 1", "c1", "top", "main1", 1),
    ("redundant", "cr", "top", "redundant", 1),
    ("bridge", "cb", "subtop", "top", 1),
    ("sub 4", "s4", "subtop", "sub4", 8),
    ("sub 3", "s3", "subtop", "sub3", 4),
    ("sub 2", "s2", "subtop", "sub2", 2),
    ("sub 1", "s1", "subtop", "sub1", 1),
    ("coupling", "cc", "top", "caltop", 1),
    ("cal 6", "k6", "caltop", "cal6", 32),
    ("cal 5", "k5", "caltop", "cal5", 16),
    ("cal 4", "k4", "caltop", "cal4", 8),
    ("cal 3", "k3", "caltop", "cal3", 4),
    ("cal 2", "k2", "caltop", "cal2", 2),
    ("cal 1", "k1", "caltop", "cal1", 1),
]

PORTS = ("top cin_bottom main6 main5 main4 main3 main2 main1 redundant "
         "subtop sub4 sub3 sub2 sub1 caltop cal6 cal5 cal4 cal3 cal2 cal1 vss")

# CR is drawn 1 LSB small so that its residue stays negative
RESIZED = {"cr": -1.0}

# CB and CC as drawn (w, l in um). They are trimmed so that benches/dac_array.py
# finds a sub span of 15 LSB and a cal span of 15.75 LSB on the extracted array
# with the converter's loads, so trim them again after any layout change. Sides
# stay on the 10 nm grid because the kit's generator draws from the centre.
TRIMMED = {"cb": (2.9, 3.1), "cc": (2.9, 3.06)}

# deliberate errors of the skewed test array, LSB, on one unit of each group
SKEWED = {"c6": +5.0, "c5": +2.5, "c3": -4.0, "c1": +2.0, "cr": -5.0}

# wire and plate parasitic estimates
TOP_PARASITIC    = 150e-15
BOTTOM_FRACTION  = 0.03
SUBTOP_PARASITIC = 0.5e-15
CALTOP_PARASITIC = 2.0e-15

# nodes that no plate driver holds
FLOATING = {"subtop", "caltop", "top"}


def femto(value):
    return f"{value * 1e15:.3f}f"


def resized_side(error_lsb):
    """Square unit side that adds error_lsb to a whole unit, on the 5 nm grid."""
    area = (UNIT_SIDE + MIM_GROWTH) ** 2 * (1 + error_lsb / LSB_PER_UNIT)
    return round((math.sqrt(area) - MIM_GROWTH) / 0.005) * 0.005


def main(out, skewed):
    errors = dict(RESIZED)
    trimmed = {} if skewed else dict(TRIMMED)
    if skewed:
        errors.update(SKEWED)

    name = "dac_array_skewed.sp" if skewed else "dac_array.sp"
    rule = "* " + "=" * 78
    out.write(rule + "\n")
    out.write(f"* {name:<16}capacitor array, written by scripts/gen_dac_array.py\n")
    out.write(rule + "\n\n")
    out.write("* Generated file: edit scripts/gen_dac_array.py and rerun make.\n")
    out.write("* c0 of sky130_fd_pr__cap_mim_m3_1 is the capm plate and c1 the met3 plate\n")
    out.write("* with the substrate parasitic beneath it. Every top plate node gets c0,\n")
    out.write("* except CB, whose met3 plate is on TOP so that SUBTOP stays light. Only\n")
    out.write("* main, CIN or grounded dummy units may be drawn beside CB.\n")
    if not skewed:
        out.write("* layout/dac_array.tcl draws every unit at the size given here. The\n")
        out.write("* parasitics come from the extracted layout, so no wire estimate is added.\n")
    if skewed:
        out.write("* Skewed test copy: one unit of C6, C5, C3, C1 and CR is resized by\n")
        out.write("* " + ", ".join(f"{key.upper()} {value:+.1f}" for key, value in SKEWED.items())
                  + " LSB at nominal.\n")
    out.write(f"\n.subckt dac_array {PORTS}\n")

    bottom_units = {}
    for label, prefix, upper, lower, units in GROUPS:
        out.write(f"\n* {label}, {units} u\n")
        for index in range(units):
            width = length = UNIT_SIDE
            note = ""
            if index == 0 and prefix in errors:
                width = length = resized_side(errors[prefix])
                note = f"  $ {errors[prefix]:+.1f} LSB"
            elif index == 0 and prefix in trimmed:
                width, length = trimmed[prefix]
                note = "  $ trimmed on the extracted array"
            out.write(f"x{prefix}_{index} {upper} {lower} sky130_fd_pr__cap_mim_m3_1 "
                      f"w={width:g} l={length:g}{note}\n")
        if lower not in FLOATING:
            bottom_units[lower] = bottom_units.get(lower, 0) + units

    if not skewed:
        out.write("\n.ends dac_array\n")
        return

    rule = "* " + "-" * 78
    out.write(f"\n{rule}\n* Wire estimates\n{rule}\n")
    out.write(f"cwire_top    top    vss {femto(TOP_PARASITIC):>10}  $ routing, plate edges, CB met3\n")
    out.write(f"cwire_subtop subtop vss {femto(SUBTOP_PARASITIC):>10}  "
              f"$ 0.16% of 16 u, under the 0.3% that keeps the sub span\n")
    out.write(f"cwire_caltop caltop vss {femto(CALTOP_PARASITIC):>10}  $ CC met3 plate and cal routing\n")
    out.write(f"\n* met3 plate to substrate, {BOTTOM_FRACTION * 100:.0f}% of each plate\n")
    for node, units in bottom_units.items():
        value = BOTTOM_FRACTION * units * UNIT_FARAD
        out.write(f"cwire_{node:<10} {node:<10} vss {femto(value):>10}\n")

    out.write("\n.ends dac_array\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--skewed", action="store_true", help="write the skewed test array")
    main(sys.stdout, parser.parse_args().skewed)
