.. ==============================================================================
.. design_review.rst    review findings and their coverage
.. ==============================================================================

1 Design review
===============

The plan was read against the specification before any circuit was drawn. Every finding below came with a worked failing case, and the plan carries every fix. The table gives the case, its severity, the fix and the test or run that covers it, with its state in this tree.

==== ============================================ ======== ============================================ ===============================================
id   failing case                                 severity fix                                          covered by
==== ============================================ ======== ============================================ ===============================================
R1   SUBTOP reset with the sub-DAC high falls to  high     reset only while every plate on the node is  converter bench prints SUBTOP and CALTOP
     -1.1 V at redistribution, E6 off by 1 LSB             low, raise plates after the reset opens      extremes (bench not assembled yet); word_error
R2   K6 pedestal drives CALTOP to -0.6 V at       high     same ordering for K6                         same converter bench figures; word_error
     ff_hot, pedestal shrinks to 3.3 LSB
R3   nominal +1 LSB residue left in the words     high     subtract 1 LSB from every merged word        logic test with an ideal array (zero words, no
     makes code 192 or 384 go missing                                                                  missing code); dnl row (model not built yet)
R4   C6 - R6 = +3 LSB leaves a band of inputs on  high     redundant unit CR after C1 (15 LSB overlap)  converter DC levels on both sides of the C6 and
     raw 511 that correction cannot split                                                              C5 transitions (bench not assembled yet)
R5   comparator noise of one pair leaves words    high     average P pairs, 1 to 16                     pairs input of the controller; benches run at
     0.12 to 0.15 LSB rms, dnl fails in 21%                                                             P = 1; dnl and inl rows at P = 16 (model)
R6   offset storage doubles the sampled           medium   preamplifier .noise budget of 0.09 mV        comparator_noise figure against 0.09 mV (deck
     preamplifier noise, SNDR 57.3 dB at ss_hot                                                         not written yet); sndr row (model)
R7   SUBTOP parasitic of 1% makes the sub-DAC     medium   SUBTOP parasitic under 0.3% of 16 units, or  estimate of 0.7 fF written beside CB in
     span 0.15 LSB short                                    CB sized from extraction                     cells/dac_array.sp; drawn array row (later)
R8   fractional correction words spread one       high     integer correction words from C1 upward      logic test against a software reference;
     error and skip codes 191, 513, 832                                                                 dnl row (model)
==== ============================================ ======== ============================================ ===============================================

2 Second review
===============

A second reading of the plan raised two cases. Both still stand, and both are listed in signoff/pending.

==== ==================================================================== =================================================
case finding                                                              state
==== ==================================================================== =================================================
1    With whole-LSB correction words, an error of +0.55 LSB on C6 rounds   still open. The raw code has no finer bit, so a
     to a word of zero and leaves code 512 1.55 LSB wide (DNL +0.55).      half-LSB decision (a twelfth decision) is needed.
2    A calibration that corrects nothing passes every row when the drawn   still open. A converter run with known capacitor
     array happens to be good, so a 4 LSB error could ship uncorrected.    errors of both signs up to 5 LSB is to be added.
==== ==================================================================== =================================================
