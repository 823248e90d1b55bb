* ==============================================================================
* sampler.sp    tracking, stress and power bench for the sampler
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.options reltol=1e-5

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply vdd        0 {vdd}
vbuffer vdd_buffer 0 {vdd}
vtop    vref       0 {vref}

* ------------------------------------------------------------------------------
* Input, one level a conversion
* ------------------------------------------------------------------------------
vsource source 0 pwl(0 0.05 1.1u 0.05 1.11u 0.6 3.1u 0.6 3.11u 1.2)
rsource source vin 1k

* ------------------------------------------------------------------------------
* Phases from kit buffers
* ------------------------------------------------------------------------------
* Track is high 70 ns each 2 us. Clamp falls 3 ns before track rises and
* rises 3 ns after track has fallen.
vtrack_in track_in 0 pulse(0 {vdd} 100n 1n 1n 70n 2u)
vclamp_in clamp_in 0 pulse({vdd} 0 96n 1n 1n 78n 2u)
xtrack_buffer track_in 0 0 vdd_buffer vdd_buffer track sky130_fd_sc_hd__buf_2
xclamp_buffer clamp_in 0 0 vdd_buffer vdd_buffer clamp sky130_fd_sc_hd__buf_2
cwire_track track 0 10f $ wire estimate
cwire_clamp clamp 0 10f $ wire estimate

* ------------------------------------------------------------------------------
* Sampler and input capacitor
* ------------------------------------------------------------------------------
xdut vin bottom track clamp vdd 0 sampler

vsense bottom plate 0
xinput_cap vref plate sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ CIN, 61 units in one
cplate plate 0 37f $ met3 plate to substrate, from the array estimate

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(source) v(vin) v(bottom) v(track) v(clamp) v(vdd) v(vdd_buffer)
+ v(xdut.track_n) v(xdut.discharge) v(xdut.release_high) v(xdut.release_low)
+ v(xdut.gate) v(xdut.pgate) v(xdut.boost_top) v(xdut.boost_bottom) v(xdut.middle) v(xdut.hold)
+ i(vsupply) i(vbuffer) i(vsense)
tran 0.1n 6.1u

let error = abs(v(bottom) - v(source))
let drive = v(xdut.gate) - v(vin)

* tracking error, at 60 ns and at the end
let settle_error_mv = -1
let settle_60ns_mv = -1
let gate_drive_v = 10
let clamp_30ns_mv = -1
foreach start 100n 2100n 4100n
  let t_late = $start + 60n
  let t_final = $start + 70.5n
  let t_clamped = $start + 104n
  let late = -1
  let final = -1
  let drive_final = -1
  let clamped = -1
  meas tran clamped find v(bottom) at=$&t_clamped
  let clamp_30ns_mv = ((clamp_30ns_mv + 1000*abs(clamped)) + abs(clamp_30ns_mv - 1000*abs(clamped)))/2
  meas tran late find error at=$&t_late
  meas tran final find error at=$&t_final
  meas tran drive_final find drive at=$&t_final
  let settle_60ns_mv = ((settle_60ns_mv + 1000*late) + abs(settle_60ns_mv - 1000*late))/2
  let settle_error_mv = ((settle_error_mv + 1000*final) + abs(settle_error_mv - 1000*final))/2
  let gate_drive_v = ((gate_drive_v + drive_final) - abs(gate_drive_v - drive_final))/2
end

* settling time and switch resistance at 1.2 V
let settle_time = -1
meas tran settle_time when error=1e-4 fall=last from=4100n to=4171n
let settle_ns = (settle_time - 4100n)*1e9

* The current is read where bottom is 50 mV short of the input, so the
* drop across the switch is a few mV and the gate is fully up.
let t_ron = -1
let vin_ron = 0
let bottom_ron = 0
let current_ron = 1
meas tran t_ron when error=0.05 fall=1 from=4100n to=4171n
meas tran vin_ron find v(vin) at=$&t_ron
meas tran bottom_ron find v(bottom) at=$&t_ron
meas tran current_ron find i(vsense) at=$&t_ron
let ron_ohm = (vin_ron - bottom_ron)/current_ron

* turn-off, from the middle of the falling track input
let t_off = -1
meas tran t_off when v(xdut.gate)=0.4 fall=1 from=4171n to=4200n
let off_ns = (t_off - 4171.5n)*1e9

* power over three whole conversions
let sampler_power = -v(vdd)*i(vsupply)
let buffer_power = -v(vdd_buffer)*i(vbuffer)
let sampler_w = -1
let buffer_w = -1
meas tran sampler_w avg sampler_power from=50n to=6050n
meas tran buffer_w avg buffer_power from=50n to=6050n
let sampler_uw = sampler_w*1e6
let buffer_uw = buffer_w*1e6
let supply_uw = sampler_uw + buffer_uw

* terminal voltages of every device
* Four terminals a device, bulk included. Capacitors and the p-wells over
* their deep n-well (on vdd) repeat their two nodes.
set devices = ( track_p track_n release_p release_p_slow release_n release_n_slow
+ release_high_rail release_low_rail boost_cap charge_low charge_high boost
+ pgate_high pgate_n pgate_p gate_cascode gate_low gate_hold_upper gate_hold_lower
+ middle_high middle_cap input switch clamp switch_well cascode_well )
set terminals = (
+ xdut.track_n       track              vdd                vdd
+ xdut.track_n       track              ground             ground
+ xdut.discharge     track              xdut.release_high  vdd
+ xdut.release_high  ground             vdd                vdd
+ xdut.discharge     track              xdut.release_low   ground
+ xdut.release_low   vdd                ground             ground
+ xdut.release_high  xdut.track_n       vdd                vdd
+ xdut.release_low   xdut.track_n       ground             ground
+ xdut.boost_top     xdut.boost_bottom  xdut.boost_top     xdut.boost_bottom
+ xdut.boost_bottom  xdut.discharge     ground             ground
+ xdut.boost_top     xdut.gate          vdd                xdut.boost_top
+ xdut.gate          xdut.pgate         xdut.boost_top     xdut.boost_top
+ xdut.pgate         track              vdd                vdd
+ xdut.pgate         track              xdut.boost_bottom  ground
+ xdut.pgate         xdut.track_n       xdut.boost_bottom  vdd
+ xdut.gate          vdd                xdut.middle        xdut.middle
+ xdut.middle        xdut.track_n       ground             ground
+ xdut.middle        xdut.discharge     xdut.hold          xdut.boost_bottom
+ xdut.hold          xdut.track_n       xdut.boost_bottom  xdut.boost_bottom
+ xdut.middle        xdut.track_n       vdd                vdd
+ xdut.middle        vdd                xdut.middle        vdd
+ xdut.boost_bottom  xdut.gate          vin                xdut.boost_bottom
+ bottom             xdut.gate          vin                xdut.boost_bottom
+ bottom             clamp              ground             ground
+ xdut.boost_bottom  vdd                xdut.boost_bottom  vdd
+ xdut.middle        vdd                xdut.middle        vdd )
set first_terminal  = ( 1 1 1 2 2 3 )
set second_terminal = ( 2 3 4 3 4 4 )

* limit of both terminal_voltage rows
set terminal_limit = 1.98

define hi(ta,tb) ((ta)+(tb)+abs((ta)-(tb)))/2
define lo(ta,tb) ((ta)+(tb)-abs((ta)-(tb)))/2
let ground = 0*v(vdd)
let max_terminal_v = 0
set worst_device = none
set worst_first = none
set worst_second = none
set spreads = ( )
let index = 0
foreach device $devices
  let base = 4*index
  let slot = base + 1
  set node = $terminals[$&slot]
  let term1 = $node
  let slot = base + 2
  set node = $terminals[$&slot]
  let term2 = $node
  let slot = base + 3
  set node = $terminals[$&slot]
  let term3 = $node
  let slot = base + 4
  set node = $terminals[$&slot]
  let term4 = $node
  let s_$device = hi(hi(term1,term2),hi(term3,term4)) - lo(lo(term1,term2),lo(term3,term4))
  set spreads = ( $spreads s_$device )
  let peak = vecmax(s_$device)
  echo terminal spread of $device: $&peak V
  if peak > max_terminal_v
    let max_terminal_v = peak
    set worst_device = $device
    let pair_peak = -1
    let pair = 1
    repeat 6
      set first = $first_terminal[$&pair]
      set second = $second_terminal[$&pair]
      let across = vecmax(abs(term$first - term$second))
      if across > pair_peak
        let pair_peak = across
        let slot = base + $first
        set worst_first = $terminals[$&slot]
        let slot = base + $second
        set worst_second = $terminals[$&slot]
      end
      let pair = pair + 1
    end
  end
  let index = index + 1
end
let terminal_margin_mv = 1000*($terminal_limit - max_terminal_v)

* The phase inputs come from kit buffers, whose own edges carry track and
* clamp beyond the rails. Whatever they reach sets a floor for every device
* with a gate on them.
let phase_overshoot = hi(hi(v(track) - v(vdd), -v(track)), hi(v(clamp) - v(vdd), -v(clamp)))
set spreads = ( $spreads phase_overshoot )
let phase_overshoot_mv = 1000*vecmax(phase_overshoot)

* forward bias of the junctions in the switch p-well
let forward = hi(v(xdut.boost_bottom) - v(bottom), v(xdut.boost_bottom) - v(vin))
let forward_bias_v = vecmax(forward)

echo settle_error_mv = $&settle_error_mv
echo settle_60ns_mv = $&settle_60ns_mv
echo settle_ns = $&settle_ns
echo ron_ohm = $&ron_ohm
echo gate_drive_v = $&gate_drive_v
echo off_ns = $&off_ns
echo max_terminal_v = $&max_terminal_v
echo terminal_margin_mv = $&terminal_margin_mv
echo worst terminal pair: $worst_device between $worst_first and $worst_second
echo phase_overshoot_mv = $&phase_overshoot_mv
echo forward_bias_v = $&forward_bias_v
echo sampler_uw = $&sampler_uw
echo buffer_uw = $&buffer_uw
echo supply_uw = $&supply_uw
echo clamp_30ns_mv = $&clamp_30ns_mv

* The same stress without edge kicks: the largest spread that lasts 0.3 ns,
* on a 0.1 ns grid.
linearize $spreads
let worst_spread = 0*phase_overshoot
let max_held_device_v = -1
set held_device = none
foreach device $devices
  let worst_spread = hi(worst_spread, s_$device)
  let held = s_$device
  repeat 3
    let last = length(held) - 1
    let before = length(held) - 2
    let held = lo(held[0,$&before], held[1,$&last])
  end
  let peak = vecmax(held)
  if peak > max_held_device_v
    let max_held_device_v = peak
    set held_device = $device
  end
end
let held = worst_spread
repeat 3
  let last = length(held) - 1
  let before = length(held) - 2
  let held = lo(held[0,$&before], held[1,$&last])
end
let max_held_terminal_v = vecmax(held)
let held_margin_mv = 1000*($terminal_limit - max_held_terminal_v)
let held = phase_overshoot
repeat 3
  let last = length(held) - 1
  let before = length(held) - 2
  let held = lo(held[0,$&before], held[1,$&last])
end
let phase_held_overshoot_mv = 1000*vecmax(held)
echo max_held_terminal_v = $&max_held_terminal_v
echo held_margin_mv = $&held_margin_mv
echo worst held device: $held_device
echo phase_held_overshoot_mv = $&phase_held_overshoot_mv
.endc

.end
