.. ==============================================================================
.. failures.rst    design failures with cause and fix
.. ==============================================================================

1 Design failures
=================

Each failure met while building the converter is listed with its cause and fix.

==== ================================================ ================================================ ================================================
id   failure                                          cause                                            fix
==== ================================================ ================================================ ================================================
F1   bias current 3 uA per branch, not the 2 uA that   the res_high_po sheet resistance came out near   source resistor to be lengthened to about 40 um
     the preamplifier tails were sized for            380 ohm per square, below the hand estimate      (not yet rerun)
==== ================================================ ================================================ ================================================
