.. ==============================================================================
.. crossings.rst    block benches at the crossings of the ranges
.. ==============================================================================

1 Crossings
===========

The sign-off corners pair slow devices with low supply and fast devices with high supply. Each block's own bench was also run once, outside CI, at the crossings that the specification's ranges allow, with `make crossings`. The crossing corners are defined in each block configuration under benches/blocks/.

The crossings are listed below.

================= ======= ====== ======== ================
corner            process supply temp     resistors and
                                          capacitors
================= ======= ====== ======== ================
ff_hot_low        ff      1.62 V 125 C    low
ff_cold_high      ff      1.98 V -40 C    low
ss_hot_high       ss      1.98 V 125 C    high
ss_passives_low   ss      1.80 V 27 C     low
ff_passives_high  ff      1.80 V 27 C     high
ss_cold           ss      1.62 V -40 C    high
================= ======= ====== ======== ================

2 Results
=========

Every figure comes from the schematic with its wire estimates. The table gives the worst value of each row over the six crossings, the crossing where it occurs and the run that made it.

================ =============================== ================= ========== ========== ======================================
block            figure                          worst crossing    worst      limit      result
================ =============================== ================= ========== ========== ======================================
bias             start-up settling               ss_cold           1.12 us    10 us      met at every crossing
bias             loop gain                       ff_hot_low        0.50       0.8        met at every crossing
bias             step overshoot                  ss_cold           0.0002 %   5 %        met, no ringing at any crossing
latch            resolution of 1 mV              ss_cold           2.81 ns    20 ns      met at every crossing
latch            wrong decisions, ready faults   every crossing    0          0          met at every crossing
latch            power at 6 MHz                  ss_hot_high       1.59 uW    5 uW       met at every crossing
preamplifier     gain                            ff_hot_low        34.3 dB    32 dB      met at every crossing
preamplifier     settling after 0.3 V            ss_hot_high       72.4 ns    83 ns      met at every crossing
preamplifier     fine settling after the CR      ss_hot_high       77.5 ns    83 ns      met at every crossing
                 trial
preamplifier     offset shift after overdrive    ss_hot_high       0.034 LSB  0.1 LSB    met; 3.94 LSB at ff_hot_low before
                                                                                         the mend (F21), kept as a row
preamplifier     strobe signal                   ff_hot_low        1.36 mV    1 mV       met at every crossing
preamplifier     kick residue                    ss_cold           0.021 LSB  0.05 LSB   met at every crossing
preamplifier     output common mode              ff_hot_low and    0.918 to   0.9 to     met; 1.556 V at ff_cold_high before
                                                 ff_cold_high      1.496 V    1.5 V      the mend (F23), kept as a row
preamplifier     noise at TOP (.noise estimate)  ff_hot_low        0.096 mV   0.09 mV    missed at ff_hot_low only, listed in
                                                                                         signoff/pending (F25)
sampler          tracking error at 60 ns         ff_hot_low        0.019 mV   0.1 mV     met at every crossing
sampler          switch resistance               ff_hot_low        149 Ohm    200 Ohm    met at every crossing
sampler          largest terminal voltage        ss_hot_high       2.043 V    1.98 V     missed at ss_hot_high and ff_cold_high
sampler          largest held terminal voltage   ff_cold_high      1.989 V    1.98 V     missed at ss_hot_high (1.986 V) and
                                                                                         ff_cold_high
================ =============================== ================= ========== ========== ======================================

The sampler misses only where the supply is 1.98 V, exactly as at ff_hot. The kit buffers that drive its track and clamp inputs overshoot the supply by about 17 mV themselves, so every device with its gate on those nodes and a terminal on a rail sees more than the supply. The miss stays listed in signoff/pending (sampler_terminal_voltage).

The preamplifier's supply row is set at 1.8 V and 27 C only, so it is not judged at the crossings (45.8 uA at ss_passives_low, where the kit's resistors are low).

Runs: `make crossings`, which calls `signoff sim benches/blocks/BLOCK.toml BENCH` with the six crossings for the sampler, preamplifier (also its noise deck), latch and bias benches, folders build/crossings/BLOCK.
