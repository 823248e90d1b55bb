* ==============================================================================
* latch.sp    latch decisions, resolution, ready order and power
* ==============================================================================

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period = 166.667n
.param first  = 10n
.param common = 1.0

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vlatch vdd_latch 0 {vdd}
vlogic vdd_logic 0 {vdd}

* ------------------------------------------------------------------------------
* Strobe through a kit buffer
* ------------------------------------------------------------------------------
vclock clock 0 pulse(0 {vdd} {first} 1n 1n {period/2 - 1n} {period})
xdriver clock 0 0 vdd_logic vdd_logic strobe sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Preamplifier outputs, 20 kOhm per side
* ------------------------------------------------------------------------------
* Cycles 0 to 4 see -0.3 V (sets a known state), +1 mV, -1 mV, +0.3 V and
* -1 mV. Each input moves in the middle of the reset phase before its strobe.
.param input0 = -0.3
.param input1 = 1m
.param input2 = -1m
.param input3 = 0.3
.param input4 = -1m
.param move1 = {first + 1*period - period/4}
.param move2 = {first + 2*period - period/4}
.param move3 = {first + 3*period - period/4}
.param move4 = {first + 4*period - period/4}

vsourcep sourcep 0 dc {common + input0/2} ac 1 pwl(0 {common + input0/2}
+ {move1} {common + input0/2} {move1 + 2n} {common + input1/2}
+ {move2} {common + input1/2} {move2 + 2n} {common + input2/2}
+ {move3} {common + input2/2} {move3 + 2n} {common + input3/2}
+ {move4} {common + input3/2} {move4 + 2n} {common + input4/2})
vsourcen sourcen 0 dc {common - input0/2} ac 0 pwl(0 {common - input0/2}
+ {move1} {common - input0/2} {move1 + 2n} {common - input1/2}
+ {move2} {common - input1/2} {move2 + 2n} {common - input2/2}
+ {move3} {common - input2/2} {move3 + 2n} {common - input3/2}
+ {move4} {common - input3/2} {move4 + 2n} {common - input4/2})
rsourcep sourcep inp 20k
rsourcen sourcen inn 20k

* ------------------------------------------------------------------------------
* Latch and its loads
* ------------------------------------------------------------------------------
xlatch inp inn strobe outp outn ready vdd_latch 0 latch

xloadp outp  0 0 vdd_logic vdd_logic loadp sky130_fd_sc_hd__buf_2
xloadn outn  0 0 vdd_logic vdd_logic loadn sky130_fd_sc_hd__buf_2
xloadr ready 0 0 vdd_logic vdd_logic loadr sky130_fd_sc_hd__buf_2
cwirep outp  0 5f
cwiren outn  0 5f
cwirer ready 0 5f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save strobe outp outn ready inp sourcep i(vlatch) v(vdd_latch)

* input capacitance in reset
ac lin 1 1meg 1meg
let current      = (v(sourcep) - v(inp))/20e3
let input_cap_ff = imag(current/v(inp))/(2*pi*1e6)*1e15
echo "input_cap_ff = $&input_cap_ff"

tran 20p 850n 0 50p

let supply   = vecmax(v(vdd_latch))
let half     = 0.5*supply
let high     = 0.9*supply
let low      = 0.1*supply
let period   = 166.667e-9
let first    = 10e-9
compose expect values (-1) 1 (-1) 1 (-1)
compose small  values 0 1 1 0 1

let resolve       = -1
let resolve_large = -1
let early         = -1e9
let errors        = 0
let ready_faults  = 0
let failed        = 0

* per cycle
foreach k 1 2 3 4
  let expected = expect[$k]
  let edge     = first + $k*period
  let start    = edge - 5e-9
  let falling  = edge + period/2
  let hold     = edge + period - 1e-9
  let sample   = falling + 10e-9
  let before   = edge - 1e-9
  let late     = falling - 1e-9

  * resolution
  let tstrobe = -1
  let tready  = -1
  meas tran tstrobe when v(strobe)=$&half rise=1 td=$&start
  meas tran tready  when v(ready)=$&half  rise=1 td=$&start
  if tstrobe < -0.5 or tready < -0.5
    let failed = failed + 1
  end
  let delay = tready - tstrobe
  if small[$k] > 0
    if delay > resolve
      let resolve = delay
    end
  else
    let resolve_large = delay
  end

  * held outputs final against ready
  let tp = -1
  let tn = -1
  if expected > 0
    meas tran tp when v(outp)=$&high rise=1 td=$&start
    meas tran tn when v(outn)=$&low  fall=1 td=$&start
  else
    meas tran tp when v(outp)=$&low  fall=1 td=$&start
    meas tran tn when v(outn)=$&high rise=1 td=$&start
  end
  if tp < -0.5 or tn < -0.5
    let failed = failed + 1
  end
  let settle = tp
  if tn > tp
    let settle = tn
  end
  if settle - tready > early
    let early = settle - tready
  end

  * decisions after the falling edge and before the next strobe
  let vp1 = -1
  let vn1 = -1
  let vp2 = -1
  let vn2 = -1
  meas tran vp1 find v(outp) at=$&sample
  meas tran vn1 find v(outn) at=$&sample
  meas tran vp2 find v(outp) at=$&hold
  meas tran vn2 find v(outn) at=$&hold
  if vp1 < -0.5 or vn1 < -0.5 or vp2 < -0.5 or vn2 < -0.5
    let failed = failed + 1
  end
  if expected > 0
    let wrong1 = vp1 lt high or vn1 gt low
    let wrong2 = vp2 lt high or vn2 gt low
  else
    let wrong1 = vn1 lt high or vp1 gt low
    let wrong2 = vn2 lt high or vp2 gt low
  end
  let errors = errors + wrong1 + wrong2

  * ready low before the strobe, high before it falls
  let rb = -1
  let rl = -1
  meas tran rb find v(ready) at=$&before
  meas tran rl find v(ready) at=$&late
  if rb < -0.5 or rl < -0.5
    let failed = failed + 1
  end
  if rb > low or rl < high
    let ready_faults = ready_faults + 1
  end
end

* supply over cycles 1 to 4
let begin  = first + period
let finish = first + 5*period
let iavg   = 1
meas tran iavg avg i(vlatch) from=$&begin to=$&finish
if iavg > 0
  let failed = failed + 1
end
let power = -iavg*supply

let resolve_ns       = resolve*1e9
let resolve_large_ns = resolve_large*1e9
let ready_early_ns   = early*1e9
let supply_uw        = power*1e6
echo "resolve_ns = $&resolve_ns"
echo "resolve_large_ns = $&resolve_large_ns"
echo "ready_early_ns = $&ready_early_ns"
echo "errors = $&errors"
echo "ready_faults = $&ready_faults"
echo "measure_failures = $&failed"
echo "supply_uw = $&supply_uw"
.endc

.end
