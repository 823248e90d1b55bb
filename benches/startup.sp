bias start-up bench
* ==============================================================================
* startup.sp    bias start-up from zero current on a supply ramp
* ==============================================================================

.param ramp = 1u

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsupply supply_ideal 0 pwl(0 0 {ramp} {vdd})
rsupply supply_ideal vdd 5

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias nbias vdd 0 bias

* ------------------------------------------------------------------------------
* Preamplifier tails
* ------------------------------------------------------------------------------
* Fourteen unit tails, as many as the preamplifier holds (ten in the first
* stage, four in the second). Their drains share one kit resistor, sized to
* hold them between about 0.6 and 1 V, in saturation; tail 0 is read through
* vsense. Its drain sits away from nbias, so it differs from xmn1 by up to 2%.
xload  vdd    drains 0 sky130_fd_pr__res_high_po_0p35 l=28
vsense drains sensed 0

xtail0  sensed nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail1  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail7  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail8  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail9  drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail10 drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail11 drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail12 drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail13 drains nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save i(vsense)

* Start with uic and no .ic, so every node begins at 0 V and only the
* start-up can lift the bias. An operating point would find the biased state
* at once, and a failed one would quietly fall back to a transient.
tran 10n 30u 0 20n uic

* final current
let final  = -1
let failed = 0
meas tran final avg i(vsense) from=28u to=30u
if final < 0
  let failed = failed + 1
end

* last sample outside the 5% band
let band    = 0.05*final
let outside = abs(i(vsense) - final) gt band
let index   = vector(length(time))
let last    = vecmax(outside*index)
let settle  = time[$&last]

* A bias that never starts reads 1000 us, far over the row.
if final < 0.2e-6
  let settle = 1e-3
end

let settle_us = settle*1e6
let branch_ua = final*1e6
echo "settle_us = $&settle_us"
echo "branch_ua = $&branch_ua"
echo "measure_failures = $&failed"
.endc

.end
