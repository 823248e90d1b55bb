comparator noise at top
* ==============================================================================
* comparator_noise.sp    preamplifier noise referred to top
* ==============================================================================

* This is an estimate from .noise: ngspice has no periodic noise analysis, so
* the sampling by offset storage is not simulated. input_noise_mv integrates
* from 1 kHz, although the stored offset removes most noise below about
* 100 kHz; input_noise_100khz_mv shows the difference. The noise that offset
* storage samples and holds is left to the converter's budget.
* Keep the default solver, because KLU breaks .noise.

* ------------------------------------------------------------------------------
* Decision state
* ------------------------------------------------------------------------------
* autozero and short are low, so every switch in the preamp is off. The
* second stage's gates hold their tracked value in decisions, so two large
* inductors set them to vref for the operating point and are open in the
* band. Left to the off switches' leakage, they drift to vdd at the hot
* corners and the gain collapses. The tail fixes the pair's
* current and the pair stays saturated, so its gm is the one in decisions.
* The reference filter's resistor sits behind the off hold switch, so its
* noise is absent here. It is sampled with the stored offset and cancels.
vsupply    supply    0 {vdd}
vreference reference 0 {vref}
vtop       top       0 dc {vref} ac 1
vautozero  autozero  0 0
vshort     short     0 0

xbias nbias supply 0 bias
xhold reference autozero filtered supply 0 reference_hold
xdut  top filtered reference outp outn autozero short nbias supply 0 preamp

* latch input gates and wire
cload_p outp 0 10f
cload_n outn 0 10f

* held gates: stored value for the operating point, open above a few Hz
lkeep_p xdut.second_p reference 1g
lkeep_n xdut.second_n reference 1g

.control
op
let second_gate_v = v(xdut.second_p)
let output_cm_v   = v(outp)
echo "second_stage_gate_v = $&second_gate_v"
echo "output_cm_v = $&output_cm_v"

* gain from top, flat between the coupling corner and the band limit
ac dec 20 10 10g
let gain = abs(v(outp) - v(outn))
meas ac gain_low  find gain at=1k
meas ac gain_mid  find gain at=100k
meas ac bandwidth when gain=0.7071*gain_mid fall=1

* output noise, whole band
noise v(outp, outn) vtop dec 20 1k 10g
setplot noise2
let input_noise_mv = 1e3*onoise_total/ac1.gain_mid

* output noise from 100 kHz
noise v(outp, outn) vtop dec 20 100k 10g
setplot noise4
let input_noise_100khz_mv = 1e3*onoise_total/ac1.gain_mid

let gain_db       = 20*log10(ac1.gain_mid)
let gain_1khz_db  = 20*log10(ac1.gain_low)
let bandwidth_mhz = ac1.bandwidth/1e6
echo "gain_db = $&gain_db"
echo "gain_1khz_db = $&gain_1khz_db"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "input_noise_mv = $&noise2.input_noise_mv"
echo "input_noise_100khz_mv = $&input_noise_100khz_mv"
echo "note: the preamplifier budget is 0.09 mV rms at TOP, a quarter of the power the row allows"
.endc

.end
