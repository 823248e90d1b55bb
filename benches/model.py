#!/usr/bin/env python3
# ==============================================================================
# model.py    block runs at the corner, then the real-number model
# ==============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from numeral_sar import blocks, measure, model  # noqa: E402
from numeral_sar.reference import PLATES  # noqa: E402

PAIRS         = 16
RAMP_STEPS    = 64              # ramp steps per LSB
BIN_FS5       = 819             # near fs/5 in 4096 points
BIN_NYQUIST   = 2039            # near fs/2
DBFS          = -0.5
SEED_BASE     = 1009

# Power-ups with their own noise, each converting the DC levels and, through
# the final adder, the ramp's raw decisions
DRAW_PAIRS    = (1, 16)
DRAW_SEEDS    = range(1010, 1040)
DRAW_STEP     = 2               # every second ramp level, 32 a LSB
CODE_LIMIT    = 2.0
DNL_LIMIT     = 0.5


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    celsius = float(os.environ["SIGNOFF_TEMP"])
    seed = SEED_BASE + int(os.environ.get("SIGNOFF_SEED") or 0)

    # block runs at this corner and sample
    weights, top_ff = measure.plate_weights(header, netlist, folder, vdd, vref)
    offset = blocks.comparator_offset(header, netlist, folder, vdd, vref)
    preamp_noise = blocks.comparator_noise(header, netlist, folder, vdd, vref)

    # offset storage samples the noise once and the decision once more
    comparator_noise = math.sqrt(2) * preamp_noise
    ktc = model.ktc_noise(top_ff, celsius)
    parameters = folder / "parameters.txt"
    model.write_parameters(parameters, weights, vref, offset, comparator_noise, ktc, seed)

    # noiseless ramp, then the two sines with every noise term
    lsb = model.input_lsb(weights, vref)
    ramp = np.arange(0.0, vref, lsb / RAMP_STEPS)
    fs5 = measure.sine_levels(BIN_FS5, 0.0, vref, DBFS)
    nyquist = measure.sine_levels(BIN_NYQUIST, 0.0, vref, DBFS)
    levels = np.concatenate([ramp, fs5, nyquist])
    noisy = np.concatenate([np.zeros(ramp.size, int), np.ones(fs5.size + nyquist.size, int)])
    compiled = model.compile_model(folder)
    record = model.run(folder, parameters, levels, noisy, pairs=PAIRS, estimation_noise=True, compiled=compiled)

    codes = record["code"]
    ramp_codes = codes[:ramp.size]
    fs5_codes = codes[ramp.size:ramp.size + fs5.size]
    nyquist_codes = codes[ramp.size + fs5.size:]
    inner, dnl, inl = measure.linearity(ramp_codes)
    sndr = measure.sndr(fs5_codes, BIN_FS5)
    sndr_nyquist = measure.sndr(nyquist_codes, BIN_NYQUIST)

    # curves for the datasheet
    np.savetxt(folder / "linearity.txt", np.column_stack([inner, dnl, inl]), fmt=["%d", "%.5f", "%.5f"],
               header="code dnl_lsb inl_lsb, model after noisy estimation, noiseless ramp")
    np.savetxt(folder / "sine_fs5.txt", np.column_stack([fs5, fs5_codes]), fmt=["%.7f", "%d"],
               header=f"volts code, bin {BIN_FS5} of 4096, model with noise")

    print(f"note: model parameters from this corner's block runs (sample seed {os.environ.get('SIGNOFF_SEED') or 'none'})")
    for plate in PLATES + ("cin",):
        print(f"note: a_{plate} = {weights[plate]:.6e}")
    print(f"note: C_TOP {top_ff:.1f} fF, kT/C {ktc * 1e6:.1f} uV rms")
    print(f"note: comparator residual offset {offset * 1e6:+.1f} uV at TOP")
    print(f"note: preamplifier noise {preamp_noise * 1e6:.1f} uV rms (.noise estimate), "
          f"{comparator_noise * 1e6:.1f} uV per decision with offset storage")
    print(f"note: input LSB {lsb * 1e3:.4f} mV; ramp of {ramp.size} levels, {RAMP_STEPS} a LSB; "
          f"estimation at P = {PAIRS} with noise")
    print("note: stored words " + " ".join(f"{record['word'][index] / 4:+.2f}" for index in range(7))
          + " LSB (C6..C1, CR)")
    worst = int(inner[np.argmax(np.abs(dnl))])
    print(f"note: worst DNL at code {worst}; codes {inner[0]} to {inner[-1]} judged")
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"sndr_db = {sndr:.3f}")
    print(f"sndr_nyquist_db = {sndr_nyquist:.3f}")
    print(f"comparator_offset_uv = {offset * 1e6:.2f}")
    if not os.environ.get("SIGNOFF_SEED"):
        draws(folder, compiled, weights, vref, offset, comparator_noise, ktc, ramp[::DRAW_STEP],
              record["raw"][:ramp.size][::DRAW_STEP])
    else:
        print("note: the calibration draws run at the corners without mismatch")
    return 0


# ------------------------------------------------------------------------------
# Calibrations with distinct noise
# ------------------------------------------------------------------------------
def draws(folder, compiled, weights, vref, offset, comparator_noise, ktc, ramp, ramp_raws):
    """Code error at the DC levels and ramp DNL after each of many noisy calibrations."""
    folder = folder / "draws"
    folder.mkdir(exist_ok=True)
    levels = np.array(sorted(set(measure.DC_LEVELS) | {0.0, vref}))
    top = int(np.argmax(levels))

    for pairs in DRAW_PAIRS:
        code_errors, dnls, top_codes, corrections = [], [], [], []
        for seed in DRAW_SEEDS:
            parameters = folder / f"parameters_{pairs}_{seed}.txt"
            model.write_parameters(parameters, weights, vref, offset, comparator_noise, ktc, seed)
            record = model.run(folder, parameters, levels, np.zeros(levels.size, int), pairs=pairs,
                               estimation_noise=True, name=f"draw_{pairs}_{seed}", compiled=compiled)
            code_errors.append(measure.code_error(levels, record["code"]))
            top_codes.append(int(record["code"][top]))
            corrections.append(record["correction"])

        for codes in model.replay_codes(folder, ramp_raws, corrections):
            dnls.append(float(np.max(np.abs(measure.linearity(codes)[1]))))

        code_errors, dnls = np.array(code_errors), np.array(dnls)
        print(f"note: P = {pairs}, {len(DRAW_SEEDS)} calibrations with noise (seeds {DRAW_SEEDS[0]} to "
              f"{DRAW_SEEDS[-1]}), noiseless conversions: code error over {levels.size} levels "
              f"{code_errors.min():.2f} to {code_errors.max():.2f} LSB, above {CODE_LIMIT:g} LSB in "
              f"{int(np.sum(code_errors > CODE_LIMIT))}; DNL over a ramp of {ramp.size} levels "
              f"{dnls.min():.2f} to {dnls.max():.2f} LSB, above {DNL_LIMIT:g} LSB in {int(np.sum(dnls > DNL_LIMIT))}; "
              f"code at {vref:g} V from {min(top_codes)} to {max(top_codes)}")
        print(f"draws_code_error_p{pairs}_lsb = {code_errors.max():.4f}")
        print(f"draws_dnl_p{pairs}_lsb = {dnls.max():.4f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasurementError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
