#!/usr/bin/env python3
# ==============================================================================
# logic.py    controller reset test in Icarus
# ==============================================================================
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/sar_controller.sv", "rtl/sar_correction.sv", "benches/reset_check.sv"]


def main():
    # the tool passes the analog netlist; the controller is not in it
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist and "sar_controller" in Path(netlist).read_text():
        print("logic bench: the netlist holds the controller, which this bench does not expect", file=sys.stderr)
        return 1

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp())
    compiled = folder / "reset_check.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(compiled)] + [str(ROOT / path) for path in SOURCES],
                           capture_output=True, text=True)
    if build.returncode != 0:
        print(build.stdout + build.stderr, file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    (folder / "reset_check.log").write_text(run.stdout + run.stderr)
    unknowns = re.search(r"^reset_unknowns = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^checks = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or unknowns is None or checks is None or int(checks.group(1)) < 40:
        print(run.stdout + run.stderr, file=sys.stderr)
        return 1
    print(f"note: {checks.group(1)} checks of 56 output bits")
    print(f"reset_unknowns = {unknowns.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
