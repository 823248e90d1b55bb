#!/usr/bin/env python3
# ==============================================================================
# sampler_held_sine.py    SNDR of the sampler's held values
# ==============================================================================
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar import measure  # noqa: E402

SIGNAL_BIN = 31


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "held.txt"
    try:
        values = measure.read_held(path)
        sndr = measure.held_sndr(values, SIGNAL_BIN)
    except measure.MeasurementError as error:
        print(f"sampler_held_sine: {error}", file=sys.stderr)
        return 1
    print(f"held_sndr_db = {sndr:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
