.. ==============================================================================
.. datasheet.rst    numeral-sar converter datasheet
.. ==============================================================================

numeral-sar, 10-bit 500 kS/s self-calibrating SAR ADC
======================================================

1 Description
-------------

numeral-sar is a 10-bit, 500 kS/s single-ended successive-approximation converter for a microcontroller on SKY130. Its input range is 0 to VREF (1.2 V), and it runs from a 6 MHz clock, 12 cycles a conversion, at any supply from 1.62 to 1.98 V and any temperature from -40 to 125 C.

After reset the converter measures the error of each main DAC capacitor against the capacitors below it, using the same comparator and a single reference. Every later conversion is corrected in one final adder by the correction words of its set bits, so no trimming is needed and the capacitors can be small. Calibration can be requested again at any time.

The analog blocks are hand-written SPICE with the kit's devices. The capacitor array, the sampler, the comparator's reference hold, preamplifier, latch and bias, and the top-plate switches are drawn in Magic from the kit's device generators. Each drawn leaf is signed off on its extracted view, and the converter's rows are judged with the array extracted and the other leaves as schematics (section 5.5 gives the reason). The controller is synthesisable SystemVerilog in sky130_fd_sc_hd.

2 Block diagram
---------------

The converter is shown below. TOP is the DAC's top plate, which the comparator always compares with VREF.

::

  vin ──[sampler]── CIN ─┐                                   ┌── precharge PMOS ── vref
                         │                                   │
  main C6..C1, CR ───────┴───────────── TOP ─────────────────┴── preamp ── latch ── cmp, ready
  bridge CB ── SUBTOP ── sub S4..S1    vref ── reference hold ──┘   │
  coupling CC ── CALTOP ── cal K6..K1                              bias
  plate drivers (inverters from vref) on every bottom plate but CIN

  controller ── kit buffers ── phases and plate codes
             ── error words, final adder ── data[9:0], raw[11:0], valid

The array holds 205 units of cap_mim_m3_1, 3 um by 3 um, in a common-centroid arrangement inside a ring of dummies.

.. table:: Capacitor array

   ============== ====================== ============= =============================================
   group          units                  weight        use
   ============== ====================== ============= =============================================
   CIN            61                     input         sampled at its bottom plate
   C6..C1         32, 16, 8, 4, 2, 1     512 to 16 LSB main DAC, calibrated
   CR             1, drawn 1 LSB small   about 15 LSB  redundant decision, calibrated
   CB             1, trimmed             bridge        to the sub-DAC
   S4..S1         8, 4, 2, 1             8 to 1 LSB    sub-DAC, not calibrated
   CC             1, trimmed             coupling      to the calibration DAC
   K6..K1         32, 16, 8, 4, 2, 1     8 to 1/4 LSB  calibration DAC; K2 is the half-LSB trial
   ============== ====================== ============= =============================================

3 Pins
------

The pins of the top level (cells/numeral_sar.sp) are listed below. Digital pins are at VDD levels.

.. table:: Pins

   ================= ========= ==================================================================
   pin               direction function
   ================= ========= ==================================================================
   vin               in        analog input, 0 to VREF, through at most 1 kOhm
   vref              in        1.2 V reference; it also supplies the plate drivers
   vdd, vss          supply    1.62 to 1.98 V
   clk               in        6 MHz clock
   rst_n             in        asynchronous reset, active low; calibration follows its release
   start             in        converts continuously while high and the converter is calibrated
   cal_request       in        one-cycle request for a new calibration
   pairs[4:0]        in        measurement pairs P per capacitor, 1 to 16 (0 reads as 1, above 16
                               as 16); the code error rows were run at P = 1 on transistors and
                               at P = 1 and 16 in the model, and hold at both; the DNL and INL
                               rows were run at P = 16 and hold; DNL at P = 1 was run in the
                               model and fails (section 5.2); INL at P = 1 was not run
   word_select[2:0]  in        read port select: 0 to 6 for C6..C1 and CR, 7 for status
   data[9:0]         out       corrected output code
   raw[11:0]         out       raw decisions b6..b1, r, s4..s1, h of the same conversion
   valid             out       high for one cycle when data and raw are new
   cal_done          out       high once calibration has finished
   word[7:0]         out       selected error word (quarter LSB, two's complement) or status
   ================= ========= ==================================================================

4 Operation
-----------

4.1 Start-up calibration
~~~~~~~~~~~~~~~~~~~~~~~~

After rst_n rises the controller waits 60 cycles for the comparator bias, then measures C6 down to C1 and then CR. Each capacitor is measured against its rest (the capacitors below it and the sub-DAC, or the sub-DAC alone for CR) in P pairs of two measurements of nine cycles. Measurement A precharges the capacitor at VREF and its rest at ground, measurement B the other way round, and in each the calibration DAC searches TOP back to VREF in six steps of a quarter LSB. The difference of the two counts is free of the comparator's offset and of the precharge switch's injection.

The error word of each capacitor is the mean over the pairs of its residue less the nominal 1 LSB, stored with two fractional bits. The correction words, with one fractional bit, are rounded once from the full-precision means, C1 first, each main word riding on CR's word and on the words below it. Every transition is then corrected to within a quarter LSB of its residue, but each rounding carries into every word above it, so the gain that a calibration sets moves by a few percent from one calibration to the next. Calibration takes 60 + 126·P + 196 cycles, 63 us at P = 1 and 379 us at P = 16, after which cal_done rises. The comparator's noise enters every measurement, so the words differ from one calibration to the next. At P = 16 every accuracy row holds over 30 calibrations with noise at each corner. At P = 1 the code error still holds, but the DNL exceeds 0.5 LSB after up to 9 of 30 calibrations, and after up to 22 of 30 once the model holds the offset storage's noise through each measurement (section 5.2). P = 16 is the setting to use where DNL matters.

4.2 Conversion
~~~~~~~~~~~~~~

While start is high the converter samples and converts continuously, one conversion every 12 cycles. The input is tracked on CIN's bottom plate while TOP is held at VREF and the comparator stores its offset. The sampling instant is the falling clock edge that ends tracking, where the precharge switch opens. Twelve decisions follow: C6 to C1, CR, S4 to S1 and a half-LSB trial of K2. The raw code in half LSB is corrected by the words of the set bits, halved, rounded once and lowered by the pedestal of 8, so an input of 0 V gives about code 7 and VREF about code 987 with exact correction words. CIN has 61 units against the main array's 63, which leaves about 36 codes above VREF for the gain that each calibration sets. Codes are clipped to 0 and 1023.

4.3 Timing
~~~~~~~~~~

Each trial settles for half a cycle (83 ns) before its strobe. A conversion's code appears on data, with its raw decisions on raw, at the next sampling instant, 12 cycles after its own, and valid is high for the cycle that follows.

.. table:: Timing at 6 MHz

   ============================================ ===================
   quantity                                     value
   ============================================ ===================
   conversion                                   12 cycles, 2 us
   latency from the sampling instant to valid   12 cycles
   tracking                                     at least 60 ns
   settling before each strobe                  83 ns
   calibration at P = 16                        2272 cycles, 379 us
   ============================================ ===================

4.4 Requests, reset and inputs out of range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A calibration request during a conversion is held until that conversion ends and its code is delivered. Conversions then stop, calibration runs, and conversions resume once cal_done rises again if start is still high. start has no effect while calibration runs. A reset during calibration restarts it from the bias wait. In the controller's logic an input below 0 V gives a code from 0 to about 7, an input above VREF a code above VREF's up to 1023, and neither wraps; the sampler was simulated only within 0 to VREF.

5 Electrical characteristics
----------------------------

Every figure below, unless a table names another run, comes from one CI run of .ci/run on a clean clone of 6b5f707 (the same figures as the runs of 9292743 and 9042618), in which `signoff run` ended SIGNOFF PASS on eight of the nine configurations in signoff/ and SIGNOFF OPEN on numeral_sar, whose one miss (draws_dnl_p1, section 5.2) is listed in signoff/pending. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 125 C), ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 125 C), with VREF at 1.2 V. Mismatch samples use fixed seeds. A figure's view is the whole converter on transistors (the extracted array, the other leaves as schematics, and the controller's RTL under d_cosim), the real-number model, an extracted leaf, or the logic.

5.1 Converter on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole converter was simulated in ngspice, calibrating at P = 1 and then converting eight DC levels: 0, 0.289, 0.301, 0.602, 0.614, 0.916, 0.928 and 1.200 V. They reach both ends of the range and lie 6 mV on either side of the C5, C6 and C6 + C5 transitions (0.295, 0.608 and 0.922 V at tt). The code error is taken after offset and gain removal by a least-squares line. The rows are listed below.

.. table:: Converter on transistors

   ==================== ================ ============================ ============== ====================== ======================
   row                  limit            figure                       corner         view                   run
   ==================== ================ ============================ ============== ====================== ======================
   conversion_typical   at most 2 LSB    0.67 LSB                     tt             transistors,           converter bench
                                                                                     extracted array
   code_error           at most 2 LSB    0.44 (ss_hot) to             every corner   transistors,           converter bench
                                         0.67 LSB (tt)                               extracted array
   code_error_mismatch  at most 2 LSB    0.35 to 0.48 LSB             tt, 3 samples  transistors,           converter bench
                                                                                     extracted array
   word_error           at most 0.5 LSB  0.13 (ss_cold) to            every corner   transistors,           converter bench
                                         0.22 LSB (ff_hot)                           extracted array
   power                at most 220 uW   102 uW (73 analog and        tt             transistors; gate      converter bench
                                         VREF, 29 controller)                        netlist in OpenSTA
   model_agreement      at most 0.5 LSB  0.16 LSB                     tt             model and              converter bench
                                                                                     transistors
   skewed_code_error    at most 2 LSB    0.32 to 0.55 LSB (ss_cold)   every corner   transistors,           calibration_range
                                                                                     skewed schematic array
   skewed_word_error    at most 0.5 LSB  0.15 to 0.25 LSB (ss_cold)   every corner   transistors,           calibration_range
                                                                                     skewed schematic array
   ==================== ================ ============================ ============== ====================== ======================

VREF converted to codes 966 (tt) to 998 (tt, sample 2) on the nominal array and to 979 to 1006 on the skewed array, and 0 V to code 7 or 8 (2 or 3 on the skewed array, whose CR is 5 LSB small). For the agreement row the noiseless model runs on the converter run's own plate weights and levels, with its single input offset fitted to the run's raw decisions. At tt the fitted offset was +65.6 uV (+0.12 LSB) at TOP, the code error differed by 0.16 LSB, and the model's raw decisions equalled the transistors' at all eight levels. Two of the seven stored words differed, which moved the model's chained gain (VREF at code 989 against 966), and the code error removes gain. The controller's power fell from 103 uW to 28 uW when its calibration and output registers were put behind clock gates.

5.2 Model
~~~~~~~~~

The model bench takes the plate weights and C_TOP from a run of the extracted array with the preamplifier and switches on TOP, the comparator's residual offset from a transient with offset storage, and its noise from .noise, at each corner and sample. It then calibrates at P = 16 with noise, finds the static DNL and INL from a noiseless ramp of 64 steps a LSB, and converts two 4096-point sines at -0.5 dBFS (bins 819 and 2039) with every noise term. The rows are listed below.

.. table:: Model

   ==================== ================ ============================ ============== ====================== ======================
   row                  limit            figure                       corner         view                   run
   ==================== ================ ============================ ============== ====================== ======================
   dnl                  within 0.5 LSB   0.25 to 0.41 LSB             every corner,  model                  model bench
                                         (tt, sample 1)               3 samples
   inl                  within 1 LSB     0.22 to 0.52 LSB             every corner,  model                  model bench
                                         (ff_hot, sample 1)           3 samples
   sndr                 at least 57 dB   58.1 (ff_hot) to 59.1 dB     every corner   model                  model bench
   sndr_nyquist         at least 59 dB   58.1 (ff_hot) to 59.1 dB     every corner   model                  model bench
                        (stretch)
   ==================== ================ ============================ ============== ====================== ======================

The stretch row sndr_nyquist was missed at tt (58.7 dB), ss_hot (58.8 dB) and ff_hot (58.1 dB, where the comparator's noise is largest) against 59 dB, and met at ss_cold (59.1 dB). CIN of 61 units costs about 0.3 dB of signal against the 63 units before. The row gates nothing, and stands in signoff/pending as a figure not met.

The model bench also calibrates 30 times with noise (seeds 1010 to 1039) at P = 1 and at P = 16, at each corner without mismatch. After each calibration it converts the eight DC levels of section 5.1 without noise, and it replays the ramp's raw decisions through the controller's final adder with that calibration's correction words for the DNL. A noiseless conversion's raw decisions do not depend on the words, so the replay gives the codes that the model would convert. The rows, which are the project's own, are listed below.

.. table:: Model over 30 calibrations with noise

   ==================== ================ ============================ ============== ====================== ======================
   row                  limit            figure                       corner         view                   run
   ==================== ================ ============================ ============== ====================== ======================
   draws_code_error_p16 at most 2 LSB    0.56 (ss_cold) to            every corner   model                  model bench
                                         0.80 LSB (ss_hot)
   draws_code_error_p1  at most 2 LSB    0.62 (tt) to                 every corner   model                  model bench
                                         0.80 LSB (ss_hot)
   draws_dnl_p16        within 0.5 LSB   0.44 (ff_hot) to             every corner   model                  model bench
                                         0.49 LSB (tt)
   draws_dnl_p1         within 0.5 LSB   0.69 (ss_hot) to             every corner   model                  model bench
                                         0.87 LSB (ss_cold), failing
   ==================== ================ ============================ ============== ====================== ======================

Over these calibrations VREF converted to codes 963 to 1014, so the gain that a calibration sets moves by about 2.5% either way (section 4.1) and stays below the clip at 1023. At P = 1 the DNL exceeded 0.5 LSB after 6 to 9 of the 30 calibrations at each corner. The correction grid is half an LSB, because the raw code's last trial is half an LSB, so each main transition keeps a quarter LSB for the error of its estimate, and one pair leaves about 0.2 LSB rms of comparator noise and up to a quarter LSB of search quantization in it. Four changes were tried in the model and none held all 30 calibrations at every corner (doc/failures.rst F61, F63, F64 and F66); the best, one offset storage for both measurements of a pair, still left 1 to 6 of 30 above 0.5 LSB. The model draws the comparator's whole noise anew at each decision, while the offset storage samples half of its power once a measurement and holds it; run so in a scratch copy of the model, 6 to 22 of 30 calibrations at P = 1 exceeded 0.5 LSB (up to 0.99 LSB at ff_hot), and at P = 16 the DNL stayed at 0.49 LSB (tt) and 0.44 LSB (ff_hot) (F65). The parameters that the model took at each corner are listed below.

.. table:: Model parameters from the block runs, no mismatch

   ======== ========== ========== ================ ================== ====================
   corner   C_TOP (fF) kT/C (uV)  offset V_os (uV) preamplifier noise per decision (uV)
                                                   (uV, .noise)       with offset storage
   ======== ========== ========== ================ ================== ====================
   tt       2898       37.8       +19.1            79.9               113
   ss_hot   3356       40.5       -19.1            89.0               126
   ss_cold  3358       31.0       +8.2             68.7               97
   ff_hot   2493       47.0       +41.0            97.1               137
   ======== ========== ========== ================ ================== ====================

The logic bench also converts with the model over mismatch draws of the array's units at the kit's two MIM mismatch figures, 0.15% (the combined models that signoff loads) and 0.9% (the kit's other model), estimating at P = 16 and finding DNL from a ramp of 16 steps a LSB. In CI, 10 of 10 draws at each figure held DNL within 0.5 LSB (worst 0.47 and 0.43 LSB). `make yield` ran 300 draws at each figure once, while CIN still had 63 units, and was not run again since: 300 of 300 held at 0.15% (worst 0.49 LSB) and 298 of 300 at 0.9% (the two misses read 0.55 and 0.56 LSB). The draws scale the plate weights to first order in each unit's error.

5.3 Comparator, bias and logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The remaining rows are listed below. The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. The routed controller is timed at the slow and fast corners with a 5% derate.

.. table:: Comparator, bias and logic

   ==================== ================ ============================ ============== ====================== ======================
   row                  limit            figure                       corner         view                   run
   ==================== ================ ============================ ============== ====================== ======================
   comparator_noise     at most 0.35 mV  0.089 mV rms                 ss_hot         schematic, .noise      comparator_noise deck
                                                                                     estimate
   bias_startup         at most 10 us    1.01 to 1.10 us              every corner   schematic              startup deck
   logic_bench          0 failures       0 in 228340 checks           none           RTL and model          logic bench
   logic_reset          0 unknown bits   0 in 50 checks               none           RTL                    reset test
   flow_setup           at least 0 ns    2.10 ns                      slow, 5%        routed controller      flow script
   flow_hold            at least 0 ns    0.108 ns                     fast, 5%        routed controller      flow script
   flow_violations      0                0                            none           routed controller      flow script
   ==================== ================ ============================ ============== ====================== ======================


5.4 Drawn leaves
~~~~~~~~~~~~~~~~

Every analog leaf but the recovery timer and the plate drivers is drawn in Magic and signed off on its own configuration (signoff/BLOCK.toml): zero DRC errors in the kit's KLayout deck and in Magic, an LVS match with its schematic, a C-only extraction, and one row on the extracted leaf at the four corners. The rows are listed below, from the CI run of section 5.

.. table:: Drawn leaves, extracted view

   ================ ============================ ============== ========================== ==================================
   leaf             row                          limit          figure over four corners   bench
   ================ ============================ ============== ========================== ==================================
   sampler          SNDR of the held values,     at least 74 dB 102.2 (ff_hot) to          benches/sampler_held_sine.sp
                    bin 31 of 64, -0.5 dBFS                     106.5 dB
   reference_hold   held reference 80 ns after   at most        0.011 to 0.029 LSB (tt)    benches/reference_hold_residue.sp
                    a 0.3 V overdrive            0.05 LSB
   preamp           fine settling after the CR   at most 83 ns  50.2 to 75.1 ns (ss_hot)   benches/blocks/preamp.sp
                    trial
   latch            resolution of a 1 mV input   at most 20 ns  3.9 to 9.1 ns (ss_cold)    benches/blocks/latch.sp
   bias             start-up with the            at most 10 us  0.95 to 1.11 us (ss_cold)  benches/startup.sp
                    preamplifier's tails
   top_switches     TOP within 0.1 LSB of VREF   at most 25 ns  4.3 to 12.9 ns (ss_cold)   benches/top_switches_restore.sp
                    after a 0.5 V step
   dac_array        largest main residue         at most 6 LSB  0.26 to 0.34 LSB           benches/dac_array.py
   ================ ============================ ============== ========================== ==================================

The layouts measure 57 by 68 um (preamplifier), 22 by 28 um (sampler), 38 by 35 um (reference hold), 30 by 39 um (latch), 18 by 15 um (bias) and 9 by 6.5 um (top-plate switches). The sampler's switch and cascode stand in two p-wells inside one deep n-well on vdd, and the planted fault that leaves out that deep n-well is caught by LVS. The sampler's bench loads it with a CIN of 61 units.

5.5 Schematic and extracted views
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures that moved when the leaves were drawn are listed below, with the schematic carrying its wire estimates on the left. The block figures come from the block benches at the corner named, run once each on the tree before this issue (5b44db8) and on the drawn leaves. The converter and model figures come from one clean-clone CI run (16990c2) in which both converter configurations simulated every drawn leaf extracted, against the CI run of 5b44db8.

.. table:: Schematic with wire estimates against extracted

   ==================================== ========== ==================== ==================== ===========================
   figure                               corner     schematic            extracted            run
   ==================================== ========== ==================== ==================== ===========================
   preamplifier fine settling           tt         60.0 ns              60.3 ns              preamplifier block bench
   preamplifier fine settling           ss_hot     75.6 ns              75.1 ns              preamplifier block bench
   preamplifier gain                    tt         35.8 dB              35.8 dB              preamplifier block bench
   preamplifier noise at TOP (.noise)   ss_hot     0.082 mV             0.083 mV             comparator_noise deck
   comparator residual offset at TOP    tt         +19.1 uV             +170.7 uV            model bench block run
   comparator residual offset at TOP    ff_hot     +51.9 uV             +219.3 uV            model bench block run
   preamplifier stored offset, 10       tt         0.96 mV at most      1.17 mV at most      preamplifier block bench
   samples                                         (0.53 mV rms)        (0.59 mV rms)
   sampler tracking error at 60 ns      tt         0.049 mV             0.050 mV             sampler block bench
   sampler switch resistance            tt         104 Ohm              111 Ohm              sampler block bench
   latch resolution of 1 mV             ss_cold    2.8 ns               9.1 ns               latch block bench
   power from supply, VREF and          tt         101 uW               102 uW               converter bench
   controller
   code error, nominal array            tt         0.53 LSB             0.26 LSB             converter bench
   code error, nominal array            ss_hot     0.34 to 0.55 LSB     6.92 LSB (clipped)   converter bench
                                                   over the corners
   processor time of one converter run  tt         570 s                976 s                converter bench, 5 ns step
   ==================================== ========== ==================== ==================== ===========================

With every leaf extracted and CIN of 63 units, the converter met every row at tt, ss_cold and ff_hot, but at ss_hot the code of the 1.19 V level clipped at 1023 on both arrays (code_error 6.92 LSB, skewed_code_error 5.25 LSB). That calibration's chained words had set a gain near the top of their spread, and VREF then lay above code 1023 (doc/failures.rst F58, F60). CIN now has 61 units, which leaves about 36 codes above VREF. The leaves have not been put back extracted in the converter's rows since, so those rows still simulate their schematics, and the item stands in signoff/pending.

6 Typical curves
----------------

The first three curves are drawn by scripts/plot_datasheet.py (`make figures`) from the sign-off folder of the CI run of 9042618, whose figures section 5 repeats, and each plot names its generator and run. The array, the preamplifier and the sampler are drawn by scripts/plot_layout.py from the GDS that their layout scripts write.

.. figure:: figures/dnl_inl.png

   Static DNL and INL after calibration at the worst corner and sample of the dnl row (model).

.. figure:: figures/spectrum.png

   Output spectrum of a -0.5 dBFS sine near fs/5 at the corner of the lowest SNDR (model, every noise term on).

.. figure:: figures/code_error.png

   Code error at the eight DC levels after offset and gain removal, at each corner (transistors, extracted array).

.. figure:: figures/dac_array.png

   The drawn capacitor array (Magic, from the kit's cap_mim_m3_1 generator).

.. figure:: figures/preamp.png

   The drawn preamplifier: the load chains at the top, the common-centroid first pair and the mirrored capacitor pairs in the middle, the tail row at the foot.

.. figure:: figures/sampler.png

   The drawn sampler: the deep n-well with its two p-wells (grey) and the bootstrap capacitor.

7 What was not simulated
------------------------

The model has no sampler, so its SNDR carries neither the sampler's bandwidth nor its distortion, and the figure near Nyquist is the model's alone. The comparator's noise is an estimate from .noise of the preamplifier, doubled in power for offset storage, and the kT/C noise of TOP is computed from its capacitance. The transistor runs calibrate at P = 1, because ngspice devices are silent in transient. The precharge switch's residual injection and the slow leakage onto TOP at hot corners are in the transistor runs but not in the model's block runs, so the model's input offset is fitted to the transistor run for the agreement row. The converter's rows simulate the comparator's leaves, the sampler and the top-plate switches as schematics without wire estimates, because with them extracted the code of the 1.19 V level clipped at ss_hot (section 5.5). The recovery timer and the plate drivers are not drawn. The mismatch draws of the logic bench and of `make yield` move the plate weights to first order in each unit's error and leave the units' loading of TOP, SUBTOP and CALTOP unchanged.

8 Open items
------------

Every open item stands in signoff/pending with its reason. The six newly drawn leaves are not yet simulated extracted in the converter's rows. With them extracted, the code of VREF clipped at ss_hot while CIN had 63 units, and that run has not been repeated with 61 units (section 5.5). Calibrated at P = 1, the converter exceeds 0.5 LSB of DNL after up to 9 of 30 calibrations in the model, and after up to 22 of 30 with the offset storage's noise held through each measurement; four recorded attempts did not mend it (section 5.2). With the leaves drawn, the preamplifier's output common mode falls to 0.863 V against 0.9 V at the crossing ff_hot_low, its stored offset reaches 1.17 mV in one of ten samples against its 1 mV budget, and the latch draws 5.12 uW against its 5 uW budget at ff_hot. One converter run takes about 1,000 s of processor time with the leaves extracted, against the plan's 10 minutes. The sampler still puts 2.046 V across one device at ff_hot (extracted), because the kit buffers that drive its track and clamp inputs overshoot VDD by 17 mV themselves, and the preamplifier's .noise estimate is 0.094 mV against its own 0.09 mV budget at the crossing ff_hot_low, while the specification's noise row is met. The stretch row sndr_nyquist is missed at tt, ss_hot and ff_hot.
