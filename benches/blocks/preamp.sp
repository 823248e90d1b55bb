preamp block bench
* ==============================================================================
* preamp.sp    preamplifier overdrive, kick and gain bench
* ==============================================================================

* Two copies share one bias. Copy a takes the 0.5 V tracking kick and copy b
* does not, so their outputs after the sampling instant differ by the kick's
* residue alone. Copies c and d run the fine-settling case, each on its own
* bias so that the other copies' overdrive does not reach its tail.

.param lsb   = 0.55m
.param cdac  = 2.55p
.param ctop  = 0.15p
.param plate = {lsb*(cdac + ctop)/cdac}

.options reltol=1e-5 vntol=1e-8

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vsupply_a  supply_a        0         {vdd}
vsupply_b  supply_b        0         {vdd}
vsupply_c  supply_c        0         {vdd}
vsupply_d  supply_d        0         {vdd}
vsupply    supply          0         {vdd}
vreference reference_ideal 0         {vref}
rreference reference_ideal reference 10

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* autozero until 200 ns, decisions to 600 ns, tracking from 600 to 683 ns
vautozero autozero_drive 0 pwl(0 {vdd} 200n {vdd} 202n 0 600n 0 602n {vdd} 683n {vdd} 685n 0)
vshort    short_drive    0 pwl(0 0 600n 0 602n {vdd} 625n {vdd} 627n 0)
vhold     hold           0 pwl(0 1 200n 1 202n 0 600n 0 602n 1 683n 1 685n 0)
rautozero autozero_drive autozero 1k
rshort    short_drive    short    1k

* ------------------------------------------------------------------------------
* Top plates
* ------------------------------------------------------------------------------
* The array is a capacitor from a plate node to top. The precharge switch is
* modelled as 1 kOhm to vref while hold is 1, open when it is 0.
* 250 ns: full overdrive, 0.3 V above vref
* 400 ns: to 1 LSB below vref
* 600 ns: copy a only, plates reset, 0.5 V below
* 760 ns: 0.05 LSB step
vplates_a plates_a 0 pwl(0 0 250n 0 252n 0.32 400n 0.32 402n {-plate}
+                        600n {-plate} 602n {-plate - 0.53}
+                        760n {-plate - 0.53} 762n {-0.95*plate - 0.53})
vplates_b plates_b 0 pwl(0 0 250n 0 252n 0.32 400n 0.32 402n {-plate}
+                        760n {-plate} 762n {-0.95*plate})

cdac_a plates_a top_a {cdac}
ctop_a top_a    0     {ctop}
bhold_a reference top_a i = 1m*v(hold)*(v(reference) - v(top_a))

cdac_b plates_b top_b {cdac}
ctop_b top_b    0     {ctop}
bhold_b reference top_b i = 1m*v(hold)*(v(reference) - v(top_b))

* ------------------------------------------------------------------------------
* Fine settling after the CR trial
* ------------------------------------------------------------------------------
* With r the residue after C1 and CR near 15 LSB, TOP sits at CR - r above
* vref during the CR trial. S4..S1 and K2 span 15.5 LSB, so a residue that
* the conversion can still resolve lies between 0 and CR + 15.5 LSB, and the
* CR trial puts TOP at most 15.5 LSB below and CR above vref. Both copies
* take 15.5 LSB for the whole cycle of the trial (167 ns). The next input
* has the other sign: 8 LSB (S4) or a 0.05 LSB residue. In a conversion TOP
* moves by only +8 or -7 LSB from the CR trial to the S4 trial, so these
* steps of 23.5 and 15.55 LSB bound every decision after CR.
* 250 ns: CR trial, 15.5 LSB (c below vref, d above)
* 417 ns: 0.05 LSB of the other sign
* 700 ns: CR trial again, after a tracking phase
* 867 ns: 8 LSB (S4) of the other sign
vplates_c plates_c 0 pwl(0 0 250n 0 252n {-15.5*plate} 417n {-15.5*plate} 419n {0.05*plate}
+                        600n {0.05*plate} 602n 0 700n 0 702n {-15.5*plate}
+                        867n {-15.5*plate} 869n {8*plate})
vplates_d plates_d 0 pwl(0 0 250n 0 252n {15.5*plate} 417n {15.5*plate} 419n {-0.05*plate}
+                        600n {-0.05*plate} 602n 0 700n 0 702n {15.5*plate}
+                        867n {15.5*plate} 869n {-8*plate})

cdac_c plates_c top_c {cdac}
ctop_c top_c    0     {ctop}
bhold_c reference top_c i = 1m*v(hold)*(v(reference) - v(top_c))

cdac_d plates_d top_d {cdac}
ctop_d top_d    0     {ctop}
bhold_d reference top_d i = 1m*v(hold)*(v(reference) - v(top_d))

* ------------------------------------------------------------------------------
* Devices under test
* ------------------------------------------------------------------------------
xbias nbias supply 0 bias

xhold_a reference autozero filtered_a supply_a 0 reference_hold
xhold_b reference autozero filtered_b supply_b 0 reference_hold
xdut_a  top_a filtered_a reference outp_a outn_a autozero short nbias supply_a 0 preamp
xdut_b  top_b filtered_b reference outp_b outn_b autozero short nbias supply_b 0 preamp

xbias_c nbias_c supply_c 0 bias
xbias_d nbias_d supply_d 0 bias
xhold_c reference autozero filtered_c supply_c 0 reference_hold
xhold_d reference autozero filtered_d supply_d 0 reference_hold
xdut_c  top_c filtered_c reference outp_c outn_c autozero short nbias_c supply_c 0 preamp
xdut_d  top_d filtered_d reference outp_d outn_d autozero short nbias_d supply_d 0 preamp

* latch input gates and wire
cload_pa outp_a 0 10f
cload_na outn_a 0 10f
cload_pb outp_b 0 10f
cload_nb outn_b 0 10f
cload_pc outp_c 0 10f
cload_nc outn_c 0 10f
cload_pd outp_d 0 10f
cload_nd outn_d 0 10f

.control
let lsb   = 0.55e-3
let plate = lsb*(2.55 + 0.15)/2.55
save v(top_a) v(top_b) v(outp_a) v(outn_a) v(outp_b) v(outn_b) i(vsupply_b) i(vsupply)
+    v(xdut_b.first_p) v(xdut_b.first_n) v(xdut_b.tail1) v(xdut_b.tail2) v(nbias)
+    v(top_c) v(top_d) v(outp_c) v(outn_c) v(outp_d) v(outn_d) v(reference)
+    v(xdut_b.second_p) v(xdut_b.second_n) v(supply_b)
tran 0.1n 1100n 0 0.5n

* operating levels, tracking
meas tran output_p    find v(outp_b)         at=195n
meas tran output_n    find v(outn_b)         at=195n
meas tran first_level find v(xdut_b.first_p) at=195n
meas tran tail1_level find v(xdut_b.tail1)   at=195n
meas tran tail2_level find v(xdut_b.tail2)   at=195n
meas tran nbias_level find v(nbias)          at=195n
meas tran supply_avg  avg  i(vsupply_b)      from=0 to=1000n
meas tran bias_avg    avg  i(vsupply)        from=0 to=1000n

* top per plate volt, from the overdrive step
meas tran top_before     find v(top_b) at=248n
meas tran top_overdriven find v(top_b) at=398n
let ratio = (top_overdriven - top_before)/0.32

* second-stage gates in overdrive, against vdd
meas tran second_p_peak max v(xdut_b.second_p) from=250n to=400n
meas tran second_n_peak max v(xdut_b.second_n) from=250n to=400n
let second_peak_v = (second_p_peak + second_n_peak + abs(second_p_peak - second_n_peak))/2
meas tran supply_level  find v(supply_b) at=300n
let second_headroom_v = supply_level - second_peak_v

* gain from vref to vref - 1 LSB, both in decisions
let output = v(outp_b) - v(outn_b)
meas tran output_zero find output  at=245n
meas tran output_lsb  find output  at=595n
meas tran top_lsb     find v(top_b) at=595n
let gain = (output_lsb - output_zero)/(top_lsb - top_before)

* 0.05 LSB step, read 83 ns later and at the end
meas tran small_before find output at=760n
meas tran small_83ns   find output at=845n
meas tran small_end    find output at=1000n
let small_top     = ratio*0.05*plate
let strobe_signal = abs(small_83ns - small_before)
let small_gain    = (small_end - small_before)/small_top

* settling from the overdrive to within 0.5 and 0.05 LSB, input-referred
let settle_error = abs(output - output_lsb)/abs(small_gain)/lsb - 0.5
let fine_error   = abs(output - output_lsb)/abs(small_gain)/lsb - 0.05
meas tran settle_end when settle_error=0 cross=last from=402n to=595n
meas tran fine_end   when fine_error=0   cross=last from=402n to=595n
meas tran memory_83ns find output at=485n
let memory = abs(memory_83ns - output_lsb)/abs(small_gain)/lsb

* kick residue at the output, both copies at top = vref after sampling
let output_a = v(outp_a) - v(outn_a)
meas tran kicked       find output_a at=758n
meas tran unkicked     find output   at=758n
meas tran top_kicked   find v(top_a) at=758n
meas tran top_unkicked find v(top_b) at=758n

let residue = abs(kicked - unkicked)/abs(small_gain)/lsb

* residual offset, input-referred at top, after the second sampling instant
meas tran reference_unkicked find v(reference) at=758n
let residual_offset = unkicked/small_gain - (top_unkicked - reference_unkicked)

* fine settling after the CR trial, both signs
let sign     = small_gain/abs(small_gain)
let output_c = v(outp_c) - v(outn_c)
let output_d = v(outp_d) - v(outn_d)
meas tran zero_c      find output_c at=245n
meas tran zero_d      find output_d at=245n
meas tran residue_c   find output_c at=598n
meas tran residue_d   find output_d at=598n
meas tran strobe_c    find output_c at=500n
meas tran strobe_d    find output_d at=500n
meas tran s4_c        find output_c at=1098n
meas tran s4_d        find output_d at=1098n
let residue_error_c = abs(output_c - residue_c)/abs(small_gain)/lsb - 0.05
let residue_error_d = abs(output_d - residue_d)/abs(small_gain)/lsb - 0.05
let s4_error_c      = abs(output_c - s4_c)/abs(small_gain)/lsb - 0.05
let s4_error_d      = abs(output_d - s4_d)/abs(small_gain)/lsb - 0.05
meas tran residue_end_c when residue_error_c=0 cross=last from=419n to=598n
meas tran residue_end_d when residue_error_d=0 cross=last from=419n to=598n
meas tran s4_end_c      when s4_error_c=0      cross=last from=869n to=1098n
meas tran s4_end_d      when s4_error_d=0      cross=last from=869n to=1098n

* later of the two signs, smaller of the two strobe signals
let residue_settle = (residue_end_c + residue_end_d + abs(residue_end_c - residue_end_d))/2 - 417e-9
let s4_settle      = (s4_end_c + s4_end_d + abs(s4_end_c - s4_end_d))/2 - 867e-9
let strobe_above   = sign*(strobe_c - zero_c)
let strobe_below   = -sign*(strobe_d - zero_d)
let fine_strobe    = (strobe_above + strobe_below - abs(strobe_above - strobe_below))/2

* offset left by the overdrive, from the two gain readings
let shift = abs((output_lsb - output_zero)/small_gain - (top_lsb - top_before))/lsb

let gain_db            = 20*log10(abs(gain))
let small_step_gain_db = 20*log10(abs(small_gain))
let settle_ns          = (settle_end - 400e-9)*1e9
let settle_fine_ns     = (fine_end - 400e-9)*1e9
let strobe_signal_mv   = strobe_signal*1e3
let supply_ua          = -supply_avg*1e6
let bias_ua            = -bias_avg*1e6
let kick_top_uv        = (top_kicked - top_unkicked)*1e6
let output_cm_v        = (output_p + output_n)/2
let output_offset_mv   = output_zero*1e3
let stored_offset_lsb  = unkicked/abs(small_gain)/lsb
let residual_offset_mv = abs(residual_offset)*1e3
let fine_residue_ns    = residue_settle*1e9
let fine_s4_ns         = s4_settle*1e9
let fine_settle_ns     = (fine_residue_ns + fine_s4_ns + abs(fine_residue_ns - fine_s4_ns))/2
let fine_strobe_mv     = fine_strobe*1e3

echo "gain_db = $&gain_db"
echo "small_step_gain_db = $&small_step_gain_db"
echo "settle_ns = $&settle_ns"
echo "settle_fine_ns = $&settle_fine_ns"
echo "overdrive_memory_83ns_lsb = $&memory"
echo "overdrive_shift_lsb = $&shift"
echo "strobe_signal_mv = $&strobe_signal_mv"
echo "fine_settle_ns = $&fine_settle_ns"
echo "fine_settle_residue_ns = $&fine_residue_ns"
echo "fine_settle_s4_ns = $&fine_s4_ns"
echo "fine_strobe_signal_mv = $&fine_strobe_mv"
echo "supply_ua = $&supply_ua"
echo "bias_ua = $&bias_ua"
echo "kick_residue_lsb = $&residue"
echo "stored_offset_lsb = $&stored_offset_lsb"
echo "residual_offset_mv = $&residual_offset_mv"
echo "kick_top_difference_uv = $&kick_top_uv"
echo "output_cm_v = $&output_cm_v"
echo "output_offset_mv = $&output_offset_mv"
echo "first_stage_cm_v = $&first_level"
echo "second_gate_peak_v = $&second_peak_v"
echo "second_gate_headroom_v = $&second_headroom_v"
echo "tail1_v = $&tail1_level"
echo "tail2_v = $&tail2_level"
echo "nbias_v = $&nbias_level"
.endc

.end
