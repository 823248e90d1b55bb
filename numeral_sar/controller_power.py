# ==============================================================================
# controller_power.py    controller power from OpenSTA on replayed activity
# ==============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class PowerError(RuntimeError):
    pass


def cell_models():
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def liberty():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


def write_stimulus(rows, path):
    """rows: (time in ns, clk, rst_n, start, cal_request, pairs, cmp, ready, word_select)."""
    with open(path, "w") as handle:
        for row in rows:
            handle.write(f"{row[0]:.4f} " + " ".join(str(int(value)) for value in row[1:]) + "\n")


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=900)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PowerError(f"{what} failed: {error}") from None
    (Path(folder) / f"{what}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PowerError(f"{what} exited with {result.returncode}; see {Path(folder) / what}.log")
    return result.stdout


def controller_power(stimulus, from_ns, to_ns, folder, netlist=ROOT / "build/rtl/sar_controller_netlist.v"):
    """Average power in uW of the gate-level controller over the window, clock at 6 MHz."""
    folder = Path(folder)
    if not Path(netlist).exists():
        raise PowerError(f"{netlist} is missing: run make")

    compiled = folder / "replay.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1", "-o", str(compiled)]
        + [str(path) for path in cell_models()] + [str(netlist), str(ROOT / "benches/controller_replay.sv")],
        folder, "replay_compile")
    dump = folder / "controller.vcd"
    run(["vvp", "-n", str(compiled), f"+stimulus={stimulus}", f"+vcd={dump}", f"+from={from_ns}", f"+to={to_ns}"],
        folder, "replay")

    script = folder / "power.tcl"
    script.write_text(f"read_liberty {liberty()}\n"
                      f"read_verilog {netlist}\n"
                      "link_design sar_controller\n"
                      "create_clock -name clk -period 166.667 [get_ports clk]\n"
                      f"read_vcd -scope controller_replay/dut {dump}\n"
                      "report_power\n"
                      "exit\n")
    report = run(["sta", "-no_init", "-exit", str(script)], folder, "sta_power")
    match = re.search(r"^Total\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)", report, re.MULTILINE)
    if match is None:
        raise PowerError(f"no Total line in the power report; see {folder / 'sta_power.log'}")
    annotated = re.search(r"Annotated\s+(\d+)\s+pin activities", report)
    if annotated is None or int(annotated.group(1)) == 0:
        raise PowerError(f"no pin activity read from the replay; see {folder / 'sta_power.log'}")
    return float(match.group(4)) * 1e6, report
