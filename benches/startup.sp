bias start-up and loop step bench
* ==============================================================================
* startup.sp    bias start-up and loop step response
* ==============================================================================

.param ramp = 1u

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply supply_ideal 0 pwl(0 0 {ramp} {vdd})
rsupply supply_ideal vdd 5
vreference reference_ideal 0 pwl(0 0 {ramp} {vref})
rreference reference_ideal vref 5

* ------------------------------------------------------------------------------
* Bias and its load
* ------------------------------------------------------------------------------
* The preamplifier itself loads the bias, with its input at VREF and offset
* storage on, as in tracking. Its supply current is the bias copied into
* seventeen tails, read through vsense.
xbias   nbias vdd 0 bias
vsense  vdd preamp_supply 0
xreference vref vdd vref_filtered preamp_supply 0 reference_hold
xpreamp vref vref_filtered vref outp outn vdd 0 nbias preamp_supply 0 preamp
clatchp outp 0 10f $ latch input gates
clatchn outn 0 10f

* Loop step: 0.2 uA, a tenth of one branch, into nbias from 32 to 36 us
istep 0 nbias pulse(0 0.2u 32u 5n 5n 4u 100u)

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save i(vsense) v(nbias)

* Start with uic and no .ic, so every node begins at 0 V and only the
* start-up can lift the bias. An operating point would find the biased state
* at once, and a failed one would quietly fall back to a transient.
tran 10n 40u 0 10n uic

let failed = 0
let current = i(vsense)

* final current
let final = -1
meas tran final avg current from=28u to=30u
if final < 0
  let failed = failed + 1
end

* last sample before the step outside the 5% band
let band    = 0.05*final
let index   = vector(length(time))
let early   = time lt 31u
let outside = (abs(current - final) gt band) * early
let last    = vecmax(outside*index)
let settle  = time[$&last]

* A bias that never starts reads 1000 us, far over the row.
if final < 5e-6
  let settle = 1e-3
end

* Step response: the overshoot past the level reached at the end of each
* edge's window, as a share of the step. A loop near its limit rings or
* overshoots here, and one that latches up never comes back.
let stepped  = -1
let restored = -1
let peak     = -1
let trough   = -1
meas tran stepped  avg current from=35.5u to=36u
meas tran restored avg current from=39.5u to=40u
meas tran peak     max current from=32u to=36u
meas tran trough   min current from=36u to=40u
if stepped < 0
  let failed = failed + 1
end
let rise = stepped - final
let rise_overshoot = 100*(peak - stepped)/rise
let fall_overshoot = 100*(restored - trough)/(stepped - restored)
let overshoot = rise_overshoot
if fall_overshoot > overshoot
  let overshoot = fall_overshoot
end
let return_error = 100*abs(restored - final)/final

* Without the loop the seventeen tails would copy the injected 0.2 uA
* seventeen times; the loop multiplies that by 1/(1 - T). The estimate
* takes the tails as exact copies of the bias diode.
let loop_gain = 1 - 17*0.2e-6/rise

let settle_us = settle*1e6
let preamp_ua = final*1e6
let step_response_ua = rise*1e6
echo "settle_us = $&settle_us"
echo "preamp_ua = $&preamp_ua"
echo "step_response_ua = $&step_response_ua"
echo "loop_gain = $&loop_gain"
echo "step_overshoot_pct = $&overshoot"
echo "step_return_error_pct = $&return_error"
echo "measure_failures = $&failed"
.endc

.end
