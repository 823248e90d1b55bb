* ==============================================================================
* comparator.sp    reference hold, preamplifier, latch and bias
* ==============================================================================

.subckt comparator top vref autozero short strobe cmp cmp_n ready vdd vss

xbias      nbias vdd vss bias
xreference vref autozero vref_filtered vdd vss reference_hold
xpreamp    top vref_filtered vref outp outn autozero short nbias vdd vss preamp
xlatch     outp outn strobe cmp cmp_n ready vdd vss latch

.ends comparator
