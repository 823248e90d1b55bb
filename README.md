# numeral-sar

numeral-sar is a 10-bit, 500 kS/s single-ended SAR ADC for a microcontroller on SKY130. It measures the errors of its main DAC capacitors at power-up, by top-down estimation against a single reference (VREF = 1.2 V), and corrects every conversion digitally in one final adder. The clock (6 MHz, 12 cycles a conversion) and VREF come from outside, and the input range is 0 to VREF.

## 1 Block diagram

```
  vin ──[sampler]── CIN ─┐                                   ┌── precharge PMOS ── vref
                         │                                   │
  main C6..C1, CR ───────┴───────────── TOP ─────────────────┴── preamp ── latch ── cmp, ready
  bridge CB ── SUBTOP ── sub S4..S1           vref ── RC, held ──┘   │
  coupling CC ── CALTOP ── cal K6..K1                              bias
  plate drivers (inverters from vref) on every bottom plate but CIN

  controller (SystemVerilog) ── kit buffers ── phases and plate codes
                             ── error words, final adder ── data[9:0], raw[11:0], valid
```

Each conversion makes twelve decisions: C6 to C1, the redundant unit CR, the sub-DAC S4 to S1 and a half-LSB trial of the cal DAC's K2. Each main capacitor and CR is measured at power-up against the capacitors below it, twice with the precharge order swapped, and its error word is stored with two fractional bits. Correction words with one fractional bit are rounded once from the full-precision mean and chained through CR. The chain keeps every transition within a quarter LSB of its residue, but each rounding carries into the words above it, so the gain moves by a few percent from one calibration to the next. CIN therefore has 61 units against the main array's 63: VREF converts near code 987 with exact words, and within 963 to 1014 over the model's 30 calibrations with noise at each corner and pairs setting, below the clip at 1023.

## 2 Blocks

One block is one file. The converter's top level is cells/numeral_sar.sp, with the controller under d_cosim in Icarus.

Seven leaves are drawn in Magic, each by its own short script under layout/ from the kit's device generators, on a fixed grid with fixed tracks and no router: the capacitor array (205 cap_mim_m3_1 units and a ring of dummies on a 17 by 17 grid, the placement written as a character map), the sampler, the reference hold, the preamplifier, the latch, the bias and the top-plate switches. `make` writes build/layout/BLOCK.gds for each, which is never committed, and `make figures` draws doc/figures/dac_array.png, preamp.png and sampler.png from them. Each drawn leaf has its own configuration, signoff/BLOCK.toml: zero DRC errors in the kit's KLayout deck and in Magic, an LVS match with cells/BLOCK.sp (which carries no wire estimates), a C-only extraction, and one row on that leaf alone at the four corners on the extracted view. The recovery timer and the plate drivers stay schematics with estimated wire loads. Each block configuration under benches/blocks/ also holds the crossings of the supply and temperature ranges, which `make crossings` runs outside CI (doc/crossings.rst).

The blocks are listed below with their files, layouts and benches.

| block | file | layout and own sign-off | benches |
|---|---|---|---|
| sampler | cells/sampler.sp | layout/sampler.tcl, signoff/sampler.toml | benches/sampler_held_sine.sp, benches/blocks/sampler.sp |
| reference hold | cells/reference_hold.sp | layout/reference_hold.tcl, signoff/reference_hold.toml | benches/reference_hold_residue.sp, benches/blocks/preamp.sp |
| preamplifier | cells/preamp.sp | layout/preamp.tcl, signoff/preamp.toml | benches/blocks/preamp.sp, benches/comparator_noise.sp |
| latch | cells/latch.sp | layout/latch.tcl, signoff/latch.toml | benches/blocks/latch.sp |
| bias | cells/bias.sp | layout/bias.tcl, signoff/bias.toml | benches/startup.sp |
| comparator | cells/comparator.sp | (level above reference hold, preamplifier, latch and bias, never listed as a cell) | benches/converter.py, benches/model.py |
| capacitor array | cells/dac_array.sp, written by scripts/gen_dac_array.py | layout/dac_array.tcl, signoff/dac_array.toml | benches/dac_array.py, benches/converter.py |
| top-plate switches | cells/top_switches.sp | layout/top_switches.tcl, signoff/top_switches.toml | benches/top_switches_restore.sp, benches/converter.py |
| recovery timer | cells/recovery_timer.sp | schematic | benches/converter.py |
| plate drivers | cells/plate_drivers.sp | schematic | benches/converter.py |
| controller | rtl/sar_controller.sv, rtl/sar_correction.sv | routed by benches/flow.py | tests/test_controller.py, benches/logic.py, benches/flow.py |
| real-number model | model/numeral_sar_model.sv, around the controller RTL | | benches/model.py, benches/logic_bench.sv, benches/converter.py |

## 3 Results

The datasheet, doc/datasheet.rst, describes the converter and lists every row with its figure, corner, view and run, and its plots. The converter, model, noise and start-up figures simulate the extracted capacitor array (C only) and the other leaves as schematics, with the kit's combined models. The schematics of the six newly drawn leaves carry no wire estimates, and the recovery timer and plate drivers keep theirs. The six leaves were also put back extracted into both converter configurations, and that clean-clone CI run missed code_error and skewed_code_error at ss_hot, where the code of the 1.19 V level clipped at 1023 while CIN had 63 units (doc/failures.rst F58, F60). CIN now has 61 units, but the leaves have not been put back and run since, so those configurations simulate the schematics and the item stands in signoff/pending (extracted_leaves_in_converter). Each leaf's own row is judged on its extracted view. The model takes its parameters from block runs of the same netlists at each corner and sample. The skewed test array of calibration_range is a schematic with its own estimates. A row not met stands in signoff/pending with its reason.

The rows of the specification are listed below.

| row | limit | figure | run and view |
|---|---|---|---|
| conversion_typical | at most 2 LSB | 0.67 LSB | converter bench at tt, extracted array, other leaves as schematics |
| code_error | at most 2 LSB | 0.44 (ss_hot) to 0.67 LSB (tt) | converter bench at each corner, extracted array, other leaves as schematics |
| code_error_mismatch | at most 2 LSB | 0.35 to 0.48 LSB | converter bench at tt, 3 fixed-seed samples, extracted array, other leaves as schematics |
| word_error | at most 0.5 LSB | 0.13 (ss_cold) to 0.22 LSB (ff_hot) | converter bench at each corner, extracted array, other leaves as schematics |
| comparator_noise | at most 0.35 mV rms | 0.089 mV rms | .noise estimate of the preamplifier at ss_hot, schematic without wire estimates (0.083 mV extracted, datasheet section 5.5) |
| power | at most 220 uW | 102 uW | converter bench at tt: 73.1 uW supply and VREF, 29.3 uW controller from OpenSTA |
| bias_startup | at most 10 us | 1.01 to 1.10 us over the four corners | start-up deck with the preamplifier as load, schematics |
| dnl | within 0.5 LSB | 0.25 to 0.41 LSB | model bench at each corner, 3 samples each, extracted array's weights |
| inl | within 1 LSB | 0.22 to 0.52 LSB | model bench at each corner, 3 samples each |
| sndr | at least 57 dB | 58.1 (ff_hot) to 59.1 dB | model bench at each corner |
| sndr_nyquist (stretch) | at least 59 dB | 58.1 (ff_hot) to 59.1 dB, missed but at ss_cold | model bench at each corner |
| model_agreement | at most 0.5 LSB | 0.16 LSB | converter bench at tt, noiseless model with its offset fitted (+0.12 LSB) |
| logic_bench | 0 failures | 0 in 228340 checks | logic bench in Icarus, nominal and skewed arrays |
| logic_reset | 0 unknown bits | 0 | Icarus reset test of the controller RTL |
| flow_setup | at least 0 ns | 2.10 ns | routed controller, slow corner, 5% derate |
| flow_hold | at least 0 ns | 0.108 ns | routed controller, fast corner, 5% derate |
| flow_violations | 0 | 0 | routed controller, routing and DRC |

The project's own rows are listed below.

| row | limit | figure | run and view |
|---|---|---|---|
| skewed_code_error | at most 2 LSB | 0.32 to 0.55 LSB (ss_cold) over the four corners | converter bench on tests/cases/dac_array_skewed.sp |
| skewed_word_error | at most 0.5 LSB | 0.15 to 0.25 LSB over the four corners | converter bench on the skewed array |
| draws_code_error_p16 | at most 2 LSB | 0.56 to 0.80 LSB (ss_hot) | model bench at each corner, 30 calibrations at P = 16 with noise, DC levels |
| draws_code_error_p1 | at most 2 LSB | 0.62 to 0.80 LSB (ss_hot) | the same at P = 1 |
| draws_dnl_p16 | within 0.5 LSB | 0.44 to 0.49 LSB (tt) | model bench at each corner, 30 calibrations at P = 16, ramp replayed through the final adder |
| draws_dnl_p1 | within 0.5 LSB | 0.69 to 0.87 LSB (ss_cold), missed and listed after four recorded attempts | the same at P = 1 |
| bias_loop_gain | at most 0.8 | 0.49 to 0.52 over the four corners | start-up deck, 0.2 uA step into nbias, schematics |
| bias_step_overshoot | at most 5% | 0% | start-up deck, schematics |
| main_residue (dac_array) | at most 6 LSB | 0.26 to 0.34 LSB | drawn-array bench at each corner, extracted array |
| redundant_word (dac_array) | -6 to -0.3 LSB | -0.87 to -0.84 LSB | drawn-array bench at each corner, extracted array |
| bit_weight (dac_array) | at most 0.05 LSB | 0.010 to 0.028 LSB (ss_cold) | drawn-array bench at each corner, extracted array |
| held_sndr (sampler) | at least 74 dB | 102.2 (ff_hot) to 106.5 dB | held-sine bench at each corner, extracted sampler |
| held_residue (reference_hold) | at most 0.05 LSB | 0.011 to 0.029 LSB | residue bench at each corner, extracted reference hold |
| fine_settling (preamp) | at most 83 ns | 50.2 to 75.1 ns (ss_hot) | preamplifier bench at each corner, extracted preamplifier |
| resolution (latch) | at most 20 ns | 3.9 to 9.1 ns (ss_cold) | latch bench at each corner, extracted latch |
| bias_startup (bias) | at most 10 us | 0.95 to 1.11 us | start-up deck at each corner, extracted bias |
| restore_time (top_switches) | at most 25 ns | 4.3 to 12.9 ns (ss_cold) | restore bench at each corner, extracted switches |

All figures are from one CI run of this tree (6b5f707, whose later commits change only documents; its figures equal those of the runs of 9292743 and 9042618) on a clean clone in a folder with capitals, with an empty HOME, in which eight configurations ended SIGNOFF PASS and numeral_sar ended SIGNOFF OPEN with its one miss, draws_dnl_p1, listed in signoff/pending. The five planted faults (tests/faults/) were caught: the bias start-up gate by bias_startup, CB drawn 10% small by the model's SNDR, measurement B left unswapped by the logic bench, a shared met2 track in the array by LVS, and the sampler's deep n-well left out by LVS; pytest 119 passed. An earlier clean-clone run (16990c2) with the six newly drawn leaves extracted in both converter configurations and CIN of 63 units missed code_error and skewed_code_error at ss_hot, where the code of the 1.19 V level clipped at 1023 (datasheet section 5.5, doc/failures.rst F58). The block benches were also run at the crossings of the supply and temperature ranges on the drawn leaves, outside CI (doc/crossings.rst). The figures outside the rows that stay open are listed in signoff/pending with their reasons.


CI is planned by processor time, because a later machine may have two cores and 120 minutes. .ci/run prints its wall and processor time (user and system, of every process it waited for) as its last line. The converter bench's largest time step is 5 ns. With `tran 0.5n` ngspice capped every step at 0.5 ns, since it takes the smaller of TSTEP and a fiftieth of the span as its largest step. One converter run at tt, run alone through `signoff sim` with its plate weight run, took 1,124 s of processor time with the 0.5 ns step and 570 s with 5 ns. At tt the 5 ns run gave the same eight codes, the same seven stored words and the same C6 balance (+0.217 LSB) as the 0.5 ns run and as `make balance BALANCE_CORNER=tt` (reltol 1e-5, 1,085 s). At ff_hot the 5 ns run and `make balance` (reltol 1e-5) gave the same codes and stored words, and C6's balance differed by 0.002 LSB (-0.292 against -0.294 LSB, against -0.270 LSB from the plate weights). On the tree as it stands (CIN of 61 units, levels from 0 to 1.2 V), the CI run's 5 ns converter runs and `make balance` at reltol 1e-5 gave the same eight codes and seven stored words at tt and at ff_hot, with C6's balance at +0.212 against +0.213 LSB at tt and +0.198 LSB in both at ff_hot (the 1e-5 runs took 598 and 581 s of processor time after CI). Longer steps were tried once at tt on the tree with every leaf but the latch drawn: 10 ns left C6's search balance 0.143 LSB from the plate weights and changed its stored word, and 20 ns matched 5 ns but saved only 6% of the time (867 s against 925 s of processor time), so 5 ns stays. The whole of .ci/run on the clean clone of 6b5f707, with a copy of the shared folder beside it and an empty HOME, took 1,231 s of wall time and 6,849 s (114 minutes) of processor time on 8 logical cores (6,735 s user and 113 s system), so halved it is 57 minutes, within the aim of 100 minutes and the 120 minutes that CI has on a two-core machine. The runs of 9292743 and 9042618 before it gave the same figures in 1,224 s and 6,831 s, and 1,233 s and 6,912 s. Each of the eleven converter runs spent 290 to 351 s of processor time in ngspice there. The machine of that run was faster than the one of the earlier runs: the clean clone of 2a1bcd3 took 3,028 s and 16,330 s (272 minutes) there, with each converter run near 920 s, and the run of 16990c2, with the leaves extracted in the converter configurations, took 3,428 s and 19,819 s. No other saving was taken: the rest would drop corners, samples or simulated cycles.

## 4 Commands

Set up and run the whole converter at typical (it prints the codes of the eight DC levels and the stored words):

    make sim

`make sim` is one run at tt, without the mismatch samples. `make`, whose default target is all, first builds a Python virtual environment in build/venv from requirements.txt (numpy, scipy, pytest) with whatever `python3` comes first on PATH, or the one named by `make PYTHON3=...`. Every script and bench runs in it. It then writes the array netlists, the controller's simulation and gate netlist, and every drawn layout under build/layout/.

Run the tests and the sign-off:

    make test

`make test` runs the Python and Icarus tests and `signoff run` on every configuration in signoff/, side by side. `make blocks` runs each block bench at typical, `make crossings` runs them at the crossings of the ranges, `make balance` runs the converter at ff_hot with reltol 1e-5 and prints its notes (`make balance BALANCE_CORNER=tt` at tt), `make yield` runs the model's DNL over 300 mismatch draws at each of the kit's two MIM mismatch figures (about 45 minutes on two cores, into build/yield.txt), and `make figures` draws the layout plot and, from the last sign-off run, the datasheet's curves (it installs matplotlib from requirements-figures.txt).

## 5 Sign-off

The project needs the `signoff` command, which judges every row of signoff/numeral_sar.limits.toml (a copy of the locked limits), of signoff/calibration_range.toml and of signoff/dac_array.toml (the drawn array's DRC, LVS, extraction and rows) at their corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, which CI prints after the run.
