.. ==============================================================================
.. design_review.rst    review findings and the runs that cover them
.. ==============================================================================

1 Design review
===============

The plan was read three times against the specification before circuits were drawn, each time by readers who had no part in it. Every finding came with a worked failing case, and the plan carries every fix. A fourth reading, of the drawn leaves and the differential 12-bit converter, added R23 to R27, and R27 was found by measuring CI. R28 came from the model over many calibrations with noise. The table below gives the case, its severity, the fix and the test or run that covers it in this tree.

==== ================================================ ======== ================================================ ================================================
id   failing case                                     severity fix                                              covered by
==== ================================================ ======== ================================================ ================================================
R1   SUBTOP reset while the sub-DAC is high falls to  high     reset only while every plate on the node is low; converter bench prints the lowest and highest
     -1.1 V at redistribution, E6 off by 1 LSB                 plates rise after the reset opens, TOP still     SUBTOP and CALTOP voltage in estimation;
                                                               held; the 16 LSB pedestal moved to CR            word_error
R2   K6 pedestal drives CALTOP to -0.6 V at ff_hot,   high     the same ordering for K6                         the same converter bench figures; word_error
     the pedestal shrinks to 3.3 LSB
R3   nominal +1 LSB residue left in the words makes   high     subtract 1 LSB from every merged word            Icarus test of the controller: an ideal array
     code 192 or 384 go missing                                                                                 stores zero words and misses no code
R4   C6 - R6 = +3 LSB leaves a band of inputs on one  high     redundant unit CR after C1 (about 15 LSB of      converter DC levels on both sides of the C6
     raw code that correction cannot split                     overlap)                                         and C5 transitions
R5   comparator noise of one pair leaves words 0.12   high     average P pairs, 1 to 16                         pairs input; Icarus test of the averaging at
     to 0.15 LSB rms                                                                                            P = 1 and 16; benches say they run at P = 1
R6   offset storage doubles the sampled preamplifier  medium   preamplifier .noise budget of 0.09 mV at TOP     comparator_noise deck prints the figure
     noise, SNDR 57.3 dB at ss_hot                                                                              against 0.09 mV; sndr row (model, later)
R7   a SUBTOP parasitic of 1% makes the sub-DAC span  medium   SUBTOP parasitic under 0.3% of 16 units, or CB   CB and CC sized from the extraction; drawn
     0.15 LSB short                                            sized from extraction                            array's bit-weight row and printed sub span at
                                                                                                                every corner
R8   fractional words from the top-down recursion     high     superseded by R9                                 superseded
     skip codes
R9   whole-LSB correction words leave code 512 1.55   high     twelfth decision, a half-LSB trial of K2;        Icarus test of the controller against the
     LSB wide for a residue of +0.55 LSB                       half-LSB words, one rounding after the adder     software reference, with that case
R10  a calibration that corrects nothing passes every high     skewed array with errors of both signs up to 5   signoff/calibration_range.toml, rows
     row on a well-matched array                               LSB, own configuration at every corner           skewed_code_error and skewed_word_error
R11  a positive CR residue cannot be corrected,       high     CR drawn 1 LSB small, skewed array makes CR      skewed-array rows (CR at -5 LSB); CR word row
     inputs near VREF all read one code                        smaller only                                     of the drawn array at every corner
R12  offset storage cannot settle after the tracking  high     both preamplifier stages shorted from the start  converter bench prints TOP before two sampling
     kick of up to 0.5 V at ss_cold                            of tracking until TOP is restored                instants after different codes; preamplifier
                                                                                                                bench prints the kick residue
R13  CB's met3 plate on TOP couples sub units         medium   CB turned round (capm on SUBTOP), only main,     placement map in layout/dac_array.tcl; drawn
     straight into TOP                                         CIN or dummies beside it                         array's bit-weight row, every sub and cal bit
                                                                                                                within 0.05 LSB of its weight, every corner
R14  the CPU budget did not fit the runs              medium   converter bench prints power and agreement from  converter run time printed by the bench and
                                                               its own run; two signoff runs side by side       recorded in the README
R15  correction words rounded twice                   low      round once from the full-precision mean          Icarus test against the software reference
R16  independent half-LSB words fail at the kit's     medium   each main word rounded against CR's residue      Icarus test against the software reference;
     larger MIM mismatch                                       and chained                                      dnl row at every corner (model bench, 3
                                                                                                                samples each); logic bench's 10 draws at each
                                                                                                                of the kit's two MIM mismatch figures
R17  the placement rules could not all be met: too    high     only CIN and C6..C3 centred, C2, C1 and CR next  placement map in layout/dac_array.tcl; drawn
     few sites next to the centre for the small                to the centre, sub and cal blocks common-        array's rows (largest residue, CR word, bit
     groups and both DAC blocks                                centroid within themselves and side by side      weights) at every corner; the sub block's
                                                                                                                centroid stands 2.00 pitches from the centre
R18  a DNL ramp with decision noise fails a perfect   high     static DNL and INL from the noiseless conversion dnl and inl rows (model bench at every corner,
     converter                                                 after a noisy calibration                        noisy estimation at P = 16, then a noiseless
                                                                                                                ramp of 64 steps a LSB); tests of the DNL code
                                                                                                                on an ideal quantizer in tests/test_measure.py
R19  sub and cal plates couple straight into TOP      high     no TOP unit on a sub or cal unit's strip side,   drawn array's bit-weight row at every corner;
     through the unit's strip and a met2 track under           no track under CB, CB joins TOP through a main   dnl row on the extracted array (model bench)
     CB                                                        unit; bit limit 0.05 LSB of absolute weight
R20  plate weights from the array alone miss the      medium   plate weights, TOP capacitance and expected      converter bench's plate weight run, with the
     preamplifier and switch loads on TOP and SUBTOP           words from a run with the switches off and the   loads tested in tests/test_measure.py;
                                                               biased preamplifier on TOP; CB sized from such a word_error
                                                               run
R21  an offset difference alone nearly fills the      medium   the noiseless model's input offset fitted to the model_agreement row: the converter bench at
     agreement limit                                           transistor run's raw decisions                   tt prints the fitted offset, the distance of
                                                                                                                the raw codes and the words that differ
R22  the default reltol leaves charge errors in       medium   converter benches run with reltol = 1e-4; the    word_error at every corner; the converter bench
     estimation, C6 +0.5 LSB at ff_hot                         rest of the ff_hot bias came from the precharge  prints C6's search balance against the plate
                                                               switch opening on the plate swap edge, now       weights (the same within 0.002 LSB at reltol
                                                               opened half a cycle before it (doc/failures.rst  1e-4 and 1e-5 at tt); make balance runs ff_hot
                                                               F33)                                             at 1e-5
R23  per-half correction words of the 12-bit          high     one chained word a capacitor from the summed     open: numeral_sar12 is not built yet (its own
     converter put two roundings on every transition           means of both halves, rounded once to 12 bits    issue covers dnl12 and the logic bench's sum
                                                                                                                check)
R24  sixteen pairs leave the 12-bit words too noisy   high     P up to 128 for numeral_sar12                    open: numeral_sar12 is not built yet (dnl12 and
     at ff_hot                                                                                                  inl12 from the model at P = 128)
R25  the 12-bit transistor runs do not fit CI         high     shorter 12-bit runs (estimation of each half,    open for numeral_sar12; .ci/run prints its
                                                               conversions from written words); the sampler     processor time
                                                               bench simulates 64 samples (128 us)
R26  the 12-bit halves' sub-DAC steps differ and      medium   the behavioural check sets the sub-DAC at both   open: numeral_sar12 is not built yet
     nothing absorbs it at the 0.9% figure                     MIM figures before any circuit
R27  the converter bench's 0.5 ns step caps CI time,  medium   CI planned by processor time, printed at the end converter bench at tt and ff_hot against make
     and CI time varies twofold between machines               of .ci/run; the converter bench's largest step   balance at reltol 1e-5 (same codes and stored
                                                               is 5 ns, taken from the deck's accuracy          words); .ci/run's processor time
R28  the chained words move the gain between noisy    high     CIN of 61 units, VREF near code 987              the model bench's draws rows at P = 1 and 16
     calibrations, and VREF, near code 1019, clipped           (doc/failures.rst F60)
     at 1023
==== ================================================ ======== ================================================ ================================================

2 Cases of the second review
============================

Two cases were raised against the plan's first version before the second review. Both held.

==== ================================================================ ========================================================
case finding                                                          state in this tree
==== ================================================================ ========================================================
1    whole-LSB correction words cannot hold DNL within 0.5 LSB (a     fixed by R9; the Icarus test runs the case and holds DNL
     residue of +0.55 LSB on C6 leaves code 512 1.55 LSB wide)         within 0.5 LSB
2    every row can pass with a calibration that corrects nothing      fixed by R10; the skewed array runs the converter with
                                                                      known errors of both signs up to 5 LSB
==== ================================================================ ========================================================
