# numeral-sar

numeral-sar is a 10-bit, 500 kS/s single-ended SAR ADC for a microcontroller on SKY130. It measures the errors of its main DAC capacitors at power-up, by top-down estimation against a single reference (VREF = 1.2 V), and corrects every conversion digitally in one final adder. The clock (6 MHz, 12 cycles a conversion) and VREF come from outside, and the input range is 0 to VREF.

## 1 Block diagram

```
  vin ──[sampler]── CIN ─┐                                  ┌── precharge PMOS ── vref
                         │                                  │
  main C6..C1, CR ───────┴──────────── TOP ─────────────────┴── preamp ── latch ── cmp, ready
  bridge CB ── SUBTOP ── sub S4..S1          vref ── RC ───────┘   │
  coupling CC ── CALTOP ── cal K6..K1                            bias
  plate drivers (inverters from vref) on every bottom plate but CIN

  controller (SystemVerilog) ── kit buffers ── phases and plate codes
                             ── error words, final adder ── data[9:0], raw[11:0], valid
```

## 2 Results

The table lists every row of the specification with its figure, the run that made it and its view. A row not yet met is listed in signoff/pending with its reason.

| row | limit | figure | run and view |
|---|---|---|---|
| conversion_typical | at most 2 LSB | not measured yet | converter bench, transistors |

## 3 Commands

Set up and run the whole converter at typical:

    python3 -m pip install scipy pytest && make sim

Run the tests and the sign-off:

    make test

`make test` runs the Python and Icarus tests and `signoff run` on every configuration in signoff/, side by side. `make blocks` runs each block bench at typical.

## 4 Sign-off

The project needs the `signoff` command, which judges every row of signoff/numeral_sar.limits.toml (a copy of the locked limits) at its corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every item that failed is listed in signoff/pending, which CI prints.
