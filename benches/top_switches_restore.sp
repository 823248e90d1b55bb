top switches restore bench
* ==============================================================================
* top_switches_restore.sp    TOP restored to VREF after a search
* ==============================================================================

.param edge = 2e-9
.param slew = 0.2e-9

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply    vdd          0 {vdd}
vreference vref_source  0 {vref}
rreference vref_source  vref 0.5

* ------------------------------------------------------------------------------
* Switch drive
* ------------------------------------------------------------------------------
* The switch turns on as at the start of tracking. Reset stays asserted, so
* SUBTOP and CALTOP sit at ground throughout.
vprecharge_n precharge_n 0 pwl(0 {vdd} {edge} {vdd} {edge + slew} 0)
vprecharge   precharge   0 pwl(0 0 {edge} 0 {edge + slew} {vdd})
vreset       reset       0 {vdd}
vreset_n     reset_n     0 0

* ------------------------------------------------------------------------------
* Switches and the array's TOP load
* ------------------------------------------------------------------------------
* 2.94 pF at tt as one MIM plate of 38.19 um square, so the load follows the
* cap corners.
xswitches top subtop caltop vref precharge precharge_n reset reset_n vdd 0 top_switches
xload     top 0 sky130_fd_pr__cap_mim_m3_1 w=38.19 l=38.19

* end of a search: TOP half a volt over VREF with the switch off
.ic v(top) = {vref + 0.5}

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(top) v(vref) v(vref_source) v(vdd) v(precharge_n)
tran 5p 40n

let failed   = 0
let band     = 0.1 * v(vref_source)[0] / 1024
let half     = v(vdd)[0] / 2
let residue  = v(top) - v(vref)
let distance = abs(residue)

* gate edge at half supply
let gate_edge = -1
meas tran gate_edge when v(precharge_n) = $&half fall=1
if gate_edge < 0
  let failed = failed + 1
end

* last time TOP enters the band
let settled = -1
meas tran settled when distance = $&band fall=last
if settled < 0
  let failed = failed + 1
end

let last    = length(time) - 1
let final   = residue[$&last]
let restore = settled - gate_edge

* A run that ends outside the band or lost a measure reads 1000 ns.
if abs(final) > band
  let restore = 1e-6
end
if failed > 0
  let restore = 1e-6
end

let restore_ns  = restore * 1e9
let residue_uv  = final * 1e6
let band_uv     = band * 1e6
echo "restore_ns = $&restore_ns"
echo "residue_uv = $&residue_uv"
echo "band_uv = $&band_uv"
echo "measure_failures = $&failed"
.endc

.end
