sampler held sine bench
* ==============================================================================
* sampler_held_sine.sp    held values of a sine sampled onto CIN
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ------------------------------------------------------------------------------
* Record
* ------------------------------------------------------------------------------
.param period    = 2u
.param tracking  = 70n
.param slew      = 0.2n
.param tone      = {31 / (64 * period)}
.param amplitude = {vref / 2 * pwr(10, -0.5 / 20)}

* ------------------------------------------------------------------------------
* Supply and input
* ------------------------------------------------------------------------------
vsupply    vdd    0 {vdd}
vreference vref   0 {vref}
vsource    source 0 sin({vref / 2} {amplitude} {tone} 0 0 30)
rsource    source vin 1k

* ------------------------------------------------------------------------------
* Phases from kit buffers, as in the converter
* ------------------------------------------------------------------------------
* hold_a and track_a stand for the controller's bridged outputs, which rise
* and fall together. Sample k is taken at the falling edge near (k + 1) periods.
vhold  hold_a  0 pulse(0 {vdd} {period - tracking} {slew} {slew} {tracking} {period})
vtrack track_a 0 pulse(0 {vdd} {period - tracking} {slew} {slew} {tracking} {period})

xprecharge_drive hold_a          0 0 vdd vdd precharge_n sky130_fd_sc_hd__inv_4
xtrack_invert    track_a         0 0 vdd vdd track_b     sky130_fd_sc_hd__inv_1
xtrack_gate      track_b clamp   0 0 vdd vdd track_g     sky130_fd_sc_hd__nor2_1
xclamp_gate      track_a track   0 0 vdd vdd clamp_g     sky130_fd_sc_hd__nor2_1
xtrack_drive     track_g         0 0 vdd vdd track       sky130_fd_sc_hd__buf_2
xclamp_drive     clamp_g         0 0 vdd vdd clamp       sky130_fd_sc_hd__buf_2
cwire_track track 0 10f $ wire estimate
cwire_clamp clamp 0 10f $ wire estimate

* ------------------------------------------------------------------------------
* Sampler and CIN
* ------------------------------------------------------------------------------
xdut vin bottom track clamp vdd 0 sampler

xinput_cap top bottom sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 $ CIN, 61 units in one
cplate     bottom 0 37f                                          $ met3 plate to substrate

* The top-plate switch is ideal: 10 mS with precharge_n below a tenth of the
* supply, open once it passes half, as the precharge PMOS is with its source
* at VREF. Tied to the whole swing, it kept a fraction of a microsiemens
* wherever precharge_n settled a few tens of microvolts short of VDD, and that
* drained the held step by tenths of a percent.
* rtop_leak only gives the floating plate a DC path, for the operating point.
bprecharge vref top i = 10m * max(0, min(1, (0.5 - v(precharge_n) / {vdd}) / 0.4)) * (v(vref) - v(top))
rtop_leak  top vref 1T

* ------------------------------------------------------------------------------
* Held values
* ------------------------------------------------------------------------------
* Each value is TOP 100 ns after the falling edge of hold_a, long after the
* clamp, less TOP at that edge. The record is read from a copy on the output
* grid, whose points fall on both instants, and written as 'index volts'
* lines into held.txt in the run folder. The control section cannot read
* .param values, so the period (2u) is repeated in it.
*
* The 5 ns step only caps the quiet hold phases. On the extracted sampler at
* ff_hot, a 1 ns step and reltol 1e-6 each moved no held value by more than
* 6 uV.
.control
save v(top)
tran 5n 128.2u

linearize v(top)
let grid = time[1] - time[0]
let sample = 0
repeat 64
  let release = floor((sample + 1) * 2u / grid + 0.5)
  let settled = floor(((sample + 1) * 2u + 100n) / grid + 0.5)
  let held = v(top)[settled] - v(top)[release]
  if sample = 0
    echo "$&sample $&held" > held.txt
  else
    echo "$&sample $&held" >> held.txt
  end
  let sample = sample + 1
end
.endc

.end
