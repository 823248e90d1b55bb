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

Every figure comes from the extracted view of the drawn leaves (sampler, reference hold, preamplifier, latch and bias), from `make crossings` on the tree that drew the latch. The table gives the worst value of each row over the six crossings, the crossing where it occurs and the result.

================ =============================== ================= ========== ========== ======================================
block            figure                          worst crossing    worst      limit      result
================ =============================== ================= ========== ========== ======================================
bias             start-up settling               ss_cold           1.19 us    10 us      met at every crossing
bias             loop gain                       ss_passives_low   0.53       0.8        met at every crossing
bias             step overshoot                  ss_cold           0.0002 %   5 %        met, no ringing at any crossing
latch            resolution of 1 mV              ss_cold           9.08 ns    20 ns      met at every crossing
latch            wrong decisions, ready faults   every crossing    0          0          met at every crossing
latch            power at 6 MHz                  ss_hot_high       3.70 uW    5 uW       met at every crossing
preamplifier     gain                            ss_cold           34.4 dB    32 dB      met at every crossing
preamplifier     settling after 0.3 V            ss_hot_high       70.9 ns    83 ns      met at every crossing
preamplifier     fine settling after the CR      ss_hot_high       76.5 ns    83 ns      met at every crossing
                 trial
preamplifier     offset shift after overdrive    ss_hot_high       0.049 LSB  0.1 LSB    met; 3.94 LSB at ff_hot_low before
                                                                                         the mend (F21), kept as a row
preamplifier     strobe signal                   ss_cold           1.35 mV    1 mV       met at every crossing
preamplifier     kick residue                    ss_cold           0.025 LSB  0.05 LSB   met at every crossing
preamplifier     output common mode              ff_hot_low and    0.863 to   0.9 to     missed at ff_hot_low, listed in
                                                 ff_cold_high      1.492 V    1.5 V      signoff/pending; 1.556 V at
                                                                                         ff_cold_high before the mend (F23)
preamplifier     noise at TOP (.noise estimate)  ff_hot_low        0.094 mV   0.09 mV    missed at ff_hot_low only, listed in
                                                                                         signoff/pending (F25)
sampler          tracking error at 60 ns         ff_hot_low        0.020 mV   0.1 mV     met at every crossing
sampler          switch resistance               ff_hot_low        149 Ohm    200 Ohm    met at every crossing
sampler          largest terminal voltage        ss_hot_high       2.068 V    1.98 V     missed at ss_hot_high and ff_cold_high
                                                                                         (2.061 V)
sampler          largest held terminal voltage   ss_hot_high       1.991 V    1.98 V     missed at ss_hot_high and ff_cold_high
                                                                                         (1.988 V)
================ =============================== ================= ========== ========== ======================================

The sampler's rows were run again at the six crossings with its bench loaded by a CIN of 61 units, and gave the same figures. The sampler misses only where the supply is 1.98 V, exactly as at ff_hot. The kit buffers that drive its track and clamp inputs overshoot the supply by about 17 mV themselves, so every device with its gate on those nodes and a terminal on a rail sees more than the supply. The drawn sampler adds about 25 mV to the schematic's 2.043 V. The miss stays listed in signoff/pending (sampler_terminal_voltage).

The preamplifier's output common mode at ff_hot_low is new with the drawn bias. Its xmn2 is simulated as the four unit fingers that are drawn (F53), and these give about 8% more tail current at ff than the single device of the schematic did, so the second stage drops more across its 134 kOhm loads at 1.62 V. It is met at the four sign-off corners (0.907 V at ss_hot) and stays listed in signoff/pending (preamp_output_cm_ff_hot_low).

Before the leaves were drawn, the same benches on the schematics with wire estimates gave 1.12 us of start-up, 2.81 ns and 1.59 uW for the latch, 77.5 ns of fine settling, 0.918 V of output common mode and 0.096 mV of noise at ff_hot_low, and 2.043 V across a sampler device.

The preamplifier's supply row is set at 1.8 V and 27 C only, so it is not judged at the crossings (48.5 uA at ff_hot_low).
