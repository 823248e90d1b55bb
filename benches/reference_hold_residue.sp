reference hold residue bench
* ==============================================================================
* reference_hold_residue.sp    held reference after a large decision
* ==============================================================================

* Each copy has its own reference, bias and supply, so that one copy's kick
* does not reach another through a shared node. Copy high takes the 0.3 V
* overdrive above vref, copy low the same below it, and copy still none.

.param overdrive = 0.3
.param fall      = 200n
.param step      = 250n
.param back      = 400n
.param edge      = 2n

.options reltol=1e-5 vntol=1e-8

* ------------------------------------------------------------------------------
* Supplies and phases
* ------------------------------------------------------------------------------
* autozero high while tracking, low from 200 ns as in a conversion
vautozero autozero_drive 0 pwl(0 {vdd} {fall} {vdd} {fall + edge} 0)
rautozero autozero_drive autozero 1k
vshort    short          0 0

* decision inputs on inp: overdrive from 250 ns, back to vref at 400 ns
vtop_high top_high 0 pwl(0 {vref} {step} {vref} {step + edge} {vref + overdrive}
+                        {back} {vref + overdrive} {back + edge} {vref})
vtop_low  top_low  0 pwl(0 {vref} {step} {vref} {step + edge} {vref - overdrive}
+                        {back} {vref - overdrive} {back + edge} {vref})
vtop_still top_still 0 {vref}

* ------------------------------------------------------------------------------
* Copies
* ------------------------------------------------------------------------------
vsupply_high    supply_high    0 {vdd}
vreference_high source_high    0 {vref}
rreference_high source_high    reference_high 10
xbias_high nbias_high supply_high 0 bias
xhold_high reference_high autozero filtered_high supply_high 0 reference_hold
xdut_high  top_high filtered_high reference_high outp_high outn_high autozero short nbias_high supply_high 0 preamp
cloadp_high outp_high 0 10f
cloadn_high outn_high 0 10f

vsupply_low    supply_low     0 {vdd}
vreference_low source_low     0 {vref}
rreference_low source_low     reference_low 10
xbias_low nbias_low supply_low 0 bias
xhold_low reference_low autozero filtered_low supply_low 0 reference_hold
xdut_low  top_low filtered_low reference_low outp_low outn_low autozero short nbias_low supply_low 0 preamp
cloadp_low outp_low 0 10f
cloadn_low outn_low 0 10f

vsupply_still    supply_still   0 {vdd}
vreference_still source_still   0 {vref}
rreference_still source_still   reference_still 10
xbias_still nbias_still supply_still 0 bias
xhold_still reference_still autozero filtered_still supply_still 0 reference_hold
xdut_still  top_still filtered_still reference_still outp_still outn_still autozero short nbias_still supply_still 0 preamp
cloadp_still outp_still 0 10f
cloadn_still outn_still 0 10f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(filtered_high) v(filtered_low) v(filtered_still) v(source_high) v(source_low) v(source_still)
tran 0.1n 500n 0 0.5n

* read just before the overdrive, and 80 ns after inp is back, when the
* next decision is taken
let lsb    = v(source_high)[0] / 1024
let before = 248e-9
let after  = 482e-9

* Measure each node against its own source: a measure comes back rounded to
* seven digits, 1 uV on the node itself.
let shift_high  = v(filtered_high) - v(source_high)
let shift_low   = v(filtered_low) - v(source_low)
let shift_still = v(filtered_still) - v(source_still)

* A measure that fails keeps its sentinel, which reads as a volt of residue.
let before_high  = 1
let after_high   = 0
let before_low   = 1
let after_low    = 0
let before_still = 1
let after_still  = 0
let peak_high    = 1
let peak_low     = 1
meas tran before_high  find shift_high  at=$&before
meas tran after_high   find shift_high  at=$&after
meas tran before_low   find shift_low   at=$&before
meas tran after_low    find shift_low   at=$&after
meas tran before_still find shift_still at=$&before
meas tran after_still  find shift_still at=$&after
meas tran peak_high    max  shift_high  from=$&before to=$&after
meas tran peak_low     min  shift_low   from=$&before to=$&after

let failed = 0
if before_high = 1 | after_high = 0 | before_low = 1 | after_low = 0
  let failed = failed + 1
end
if before_still = 1 | after_still = 0 | peak_high = 1 | peak_low = 1
  let failed = failed + 1
end

* worse of the two signs
let residue_high = abs(after_high - before_high) / lsb
let residue_low  = abs(after_low - before_low) / lsb
let droop        = abs(after_still - before_still) / lsb
let residue      = (residue_high + residue_low + abs(residue_high - residue_low)) / 2
if failed > 0
  let residue = 1000
end

let kick_high_mv = (peak_high - before_high) * 1e3
let kick_low_mv  = (peak_low - before_low) * 1e3
let held_uv      = before_still * 1e6

echo "residue_lsb = $&residue"
echo "residue_high_lsb = $&residue_high"
echo "residue_low_lsb = $&residue_low"
echo "droop_lsb = $&droop"
echo "kick_high_mv = $&kick_high_mv"
echo "kick_low_mv = $&kick_low_mv"
echo "held_offset_uv = $&held_uv"
echo "measure_failures = $&failed"
.endc

.end
