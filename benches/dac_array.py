#!/usr/bin/env python3
# ==============================================================================
# dac_array.py    plate weights of the drawn array with the converter's loads
# ==============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar.measure import ARRAY_PORTS, printed_figures  # noqa: E402

MAINS    = [f"main{index}" for index in range(6, 0, -1)]
SUBS     = [f"sub{index}" for index in range(4, 0, -1)]
CALS     = [f"cal{index}" for index in range(6, 0, -1)]
PLATES   = MAINS + ["redundant"] + SUBS + CALS
SUB_LSB  = dict(zip(SUBS, (8, 4, 2, 1)))
CAL_LSB  = dict(zip(CALS, (8, 4, 2, 1, 0.5, 0.25)))

START_NS  = 300     # autozero opens at 100 ns, then the preamplifier settles
WINDOW_NS = 200
READ_NS   = 78      # TOP is read 78 ns after each edge, near a decision's 83 ns
BASE_NS   = 40      # drift of TOP measured over this time before each edge
LSB_STEP  = 0.01    # V on every main plate at once for the LSB
AC_HZ     = 1e6
LOADS     = ("preamp", "bias", "top_switches")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist under test
# ------------------------------------------------------------------------------
def subtop_devices(netlist):
    """MIM devices of dac_array on SUBTOP, and its wiring capacitance by far node."""
    devices, wiring = [], {}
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
        if not inside or "subtop" not in fields[1:3]:
            continue
        if "sky130_fd_pr__cap_mim_m3_1" in fields:
            devices.append(" ".join(fields[3:]))
        elif fields[0][0] in "cC":
            other = fields[2] if fields[1] == "subtop" else fields[1]
            wiring[other] = wiring.get(other, 0.0) + spice_number(fields[3])
    if not devices:
        raise BenchError(f"{netlist}: dac_array has no MIM device on subtop")
    return devices, wiring


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.match(r"^([-+0-9.eE]+)([a-zA-Z]?)", text)
    if not match:
        raise BenchError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2).lower(), 1.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def measurements():
    """Windows in run order: (name, plates that rise, plates that fall)."""
    windows = []
    # C_k against R_k as estimation compares them: R_k is raised while TOP is
    # held, then C_k and R_k swap, so TOP ends near VREF. A lone 1 V step of
    # C6 would move TOP by 0.24 V, where the preamplifier's input capacitance
    # changes enough to shift C6 by several LSB.
    for position, plate in enumerate(MAINS + ["redundant"]):
        rest = (MAINS[position + 1:] if plate != "redundant" else []) + SUBS
        windows.append((f"swap_{plate}", [plate], rest))
    for plate in SUBS + CALS:
        windows.append((f"step_{plate}", [plate], []))
    windows.append(("step_lsb", MAINS, []))
    return windows


def sources(windows, vdd):
    """PWL sources for every plate and for the ideal TOP tie."""
    events = {plate: [] for plate in PLATES}
    tie = []
    for index, (name, rising, falling) in enumerate(windows):
        edge = START_NS + index * WINDOW_NS + WINDOW_NS / 2
        high = LSB_STEP if name == "step_lsb" else 1.0
        for plate in falling:
            events[plate] += [(edge - 90, high), (edge, 0.0)]
        for plate in rising:
            events[plate] += [(edge, high), (edge + 80, 0.0)]
        tie += [(edge - 60, 0.0), (edge + 90, vdd)]

    def pwl(changes, start):
        points = [f"0 {start}"]
        level = start
        for time, value in sorted(changes):
            points.append(f"{time}n {level} {time + 0.1}n {value}")
            level = value
        return "pwl(" + " ".join(points) + ")"

    lines = [f"v{plate} {plate} 0 {pwl(events[plate], 0.0)}" for plate in PLATES]
    lines.append(f"vtie tie 0 {pwl(tie, vdd)}")
    return lines


def deck(header, netlist, vdd, vref, devices):
    ports = ARRAY_PORTS.replace(" vss", " 0")
    windows = measurements()
    lines = [
        "* plate weights of dac_array with the converter's loads",
        f".include {header}",
        f".include {netlist}",
    ]
    # The loads are the schematics themselves: listed as cells of a kind
    # analog configuration, undrawn blocks hold every row to the schematic.
    lines += [f".include {ROOT / 'cells' / name}.sp" for name in LOADS]
    lines += [
        # K1 moves TOP by about 0.1 mV, so the solution is held to 0.1 uV
        ".option reltol=1e-5 vntol=1e-7 abstol=1e-14",
        f"vsupply vdd 0 {vdd}",
        f"vreference vref 0 {vref}",
        f"xarray {ports} dac_array",
        "xbias nbias vdd 0 bias",
        "xpreamp top vref outp outn autozero short nbias vdd 0 preamp",
        "xswitches top subtop caltop vref 0 vdd 0 vdd vdd 0 top_switches",
        f"vautozero autozero 0 pwl(0 {vdd} 100n {vdd} 101n 0)",
        "vshort short 0 0",
        "vcin cin_bottom 0 0",
        # The bench's own ideal switch returns TOP to VREF between windows
        # without charge injection. The ties set the operating point: above
        # 1e10 ohm the simulator's junction conductance (gmin) pulls the
        # nodes away, and at 1e10 ohm a window loses under 0.01% of a step.
        "stie top vref tie 0 tieswitch",
        f".model tieswitch sw vt={vdd / 2} vh=0.1 ron=1 roff=1e12",
        "rtie top vref 1e10",
        "rsubtop subtop 0 1e10",
        "rcaltop caltop 0 1e10",
        "isubtop 0 subtop dc 0 ac 1",
        "ireference 0 reference dc 0 ac 1",
        "rreference reference 0 1e10",
    ]
    for index, device in enumerate(devices):
        lines.append(f"xreference{index} reference 0 {device}")
    lines += sources(windows, vdd)

    stop = START_NS + len(windows) * WINDOW_NS
    lines += [".control", "save top subtop reference", f"tran 0.5n {stop}n"]
    for index, (name, rising, falling) in enumerate(windows):
        edge = START_NS + index * WINDOW_NS + WINDOW_NS / 2
        lines.append(f"meas tran base_{name} find v(top) at={edge - 1 - BASE_NS}n")
        lines.append(f"meas tran before_{name} find v(top) at={edge - 1}n")
        lines.append(f"meas tran after_{name} find v(top) at={edge + READ_NS}n")
        # Junction leakage moves a floating TOP by up to 15 uV in a window at
        # ff_hot, 0.03 LSB on every step. The drift before the edge is
        # carried over the window and taken off.
        drift = f"(before_{name} - base_{name}) * {(READ_NS + 1) / BASE_NS}"
        lines.append(f"let {name} = (after_{name} - before_{name} - {drift}) * 1e6")
        lines.append(f'echo "{name} = $&{name}"')
    # the AC run starts from the operating point, with TOP tied to VREF
    lines += [
        f"ac lin 1 {AC_HZ} {AC_HZ}",
        f"let subtop_total = 1 / (2 * pi * {AC_HZ} * abs(v(subtop)))",
        f"let subtop_devices = 1 / (2 * pi * {AC_HZ} * abs(v(reference)))",
        'echo "subtop_total = $&subtop_total"',
        'echo "subtop_devices = $&subtop_devices"',
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(values):
    """LSB in volts, sub span, residues, CR's word and bit errors, all in LSB."""
    lsb = values["step_lsb"] * 1e-6 / (LSB_STEP * 63 * 16)
    weights = {plate: values[f"step_{plate}"] * 1e-6 / lsb for plate in SUBS + CALS}
    sub_span = sum(weights[plate] for plate in SUBS)
    residues = {plate: values[f"swap_{plate}"] * 1e-6 / lsb - 1 for plate in MAINS}
    redundant = values["swap_redundant"] * 1e-6 / lsb - 1
    bits = {plate: weights[plate] - SUB_LSB[plate] for plate in SUBS}
    bits.update({plate: weights[plate] - CAL_LSB[plate] for plate in CALS})
    cal_span = sum(weights[plate] for plate in CALS)
    return lsb, sub_span, cal_span, residues, redundant, bits


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    devices, wiring = subtop_devices(netlist)
    path = folder / "dac_array.sp"
    path.write_text(deck(header, netlist, vdd, vref, devices))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    (folder / "dac_array.log").write_text(result.stdout + result.stderr)
    values = printed_figures(result.stdout)
    missing = [name for name, _, _ in measurements() if name not in values]
    if result.returncode != 0 or missing or "subtop_total" not in values:
        raise BenchError(f"ngspice gave no value for {', '.join(missing) or 'the AC run'}; "
                         f"see {folder / 'dac_array.log'}")

    lsb, sub_span, cal_span, residues, redundant, bits = figures(values)
    worst_bit = max(bits, key=lambda plate: abs(bits[plate]))

    print(f"note: one LSB at TOP is {lsb * 1e3:.4f} mV for a 1 V plate step")
    print("note: residues " + ", ".join(f"{plate} {value:+.3f}" for plate, value in residues.items()))
    print("note: bit errors " + ", ".join(f"{plate} {value:+.4f}" for plate, value in bits.items()))
    print(f"note: cal span {cal_span:.4f} LSB against 15.75")
    plates = sum(value for node, value in wiring.items() if node in SUBS)
    print(f"note: extracted SUBTOP wiring {sum(wiring.values()) * 1e15:.3f} fF: "
          f"{plates * 1e15:.3f} to the sub plates, {wiring.get('top', 0.0) * 1e15:.3f} to TOP, "
          f"{(sum(wiring.values()) - plates - wiring.get('top', 0.0)) * 1e15:.3f} to the rest")
    print(f"note: SUBTOP carries {(values['subtop_total'] - values['subtop_devices']) * 1e15:.3f} fF "
          f"besides its MIM devices, the reset switches included")
    print(f"max_residue_lsb = {max(abs(value) for value in residues.values()):.4f}")
    print(f"cr_word_lsb = {redundant:.4f}")
    print(f"bit_error_lsb = {abs(bits[worst_bit]):.4f}")
    print(f"sub_span_lsb = {sub_span:.4f}")
    print(f"subtop_parasitic_ff = {sum(wiring.values()) * 1e15:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, OSError) as error:
        print(f"dac_array bench: {error}", file=sys.stderr)
        sys.exit(1)
