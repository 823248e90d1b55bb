* ==============================================================================
* preamp.sp    two-stage preamplifier with output offset storage
* ==============================================================================

* Offset is stored at the output of the first stage, on the coupling
* capacitors into the second stage, whose gates are reset to vref while
* autozero is high. The second stage then drives outp and outn through its
* load resistors, so the latch sees low-impedance nodes that its kickback
* cannot charge. The second stage's own offset stays, divided by the
* first stage's gain.

* The two load capacitors set nearly equal poles, near 9 ns each at ss_hot.
* For the same noise bandwidth they settle to 0.05 LSB sooner than a single
* dominant pole, which the decisions after CR need.

* The reference input inn is the held low-pass of reference_hold in the
* 10-bit converter, and the N array's top plate in the 12-bit one.

.subckt preamp inp inn vref outp outn autozero short nbias vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xinvshortp short_n       short      vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, light load
xinvshortn short_n       short      vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvzerop  autozero_n    autozero   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvzeron  autozero_n    autozero   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
xm1top first_n inp           tail1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ deep weak inversion for gm/Id; 32 um2 for flicker noise
xm1ref first_p inn           tail1 vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matched to xm1top

* Each load is a chain of segments, so that the two of a pair can be
* interdigitated. Every segment adds the resistance of its two contact
* heads, so a chain is shorter in all than the one resistor it replaces.
xr1p_0  vdd      load1p_1 vss sky130_fd_pr__res_high_po_0p35 l=4.02 $ 4.65 kOhm, five give 23 kOhm: 0.3 V drop keeps overdrive swings small, gain near 6
xr1p_1  load1p_1 load1p_2 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1p_2  load1p_2 load1p_3 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1p_3  load1p_3 load1p_4 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1p_4  load1p_4 first_p  vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1n_0  vdd      load1n_1 vss sky130_fd_pr__res_high_po_0p35 l=4.02 $ matched to xr1p
xr1n_1  load1n_1 load1n_2 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1n_2  load1n_2 load1n_3 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1n_3  load1n_3 load1n_4 vss sky130_fd_pr__res_high_po_0p35 l=4.02
xr1n_4  load1n_4 first_n  vss sky130_fd_pr__res_high_po_0p35 l=4.02

* tail: thirteen copies of the bias unit, 26 uA
xt1_0 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_1 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_2 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_3 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_4 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_5 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_6 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_7 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_8 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_9 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_10 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_11 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt1_12 tail1 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band limit
xc1p first_p vss sky130_fd_pr__cap_mim_m3_1 w=9.05 l=9.05 $ 169 fF: with the 45 fF of drawn wiring on first_p, the first pole that 206 fF alone set at cap high
xc1n first_n vss sky130_fd_pr__cap_mim_m3_1 w=9.05 l=9.05

* output short
xs1n first_p short   first_n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kOhm against 2 x 23 kOhm
xs1p first_p short_n first_n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the short at 1.62 V, where the NMOS is nearly off

* ------------------------------------------------------------------------------
* Offset storage
* ------------------------------------------------------------------------------
xccp second_p first_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF: 7x the gate node, capm plate on the gate
xccn second_n first_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* reset to vref itself, so no bias branch is needed

* In overdrive one gate rises to within 0.12 V of vdd at 1.62 V. A stack of
* two LVT switches leaked about 16 nA there at ff and 125 C and moved the
* stored offset by 4 LSB, so each switch is one standard-Vt PMOS, whose
* leakage is tens of pA. The wells are on vdd to keep the drains reverse
* biased.
xresetp second_p autozero_n vref vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ wide against the body effect: 3 um left 0.046 LSB of kick at ss_cold
xresetn second_n autozero_n vref vdd sky130_fd_pr__pfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matched to xresetp

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xm2p outn second_p tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate keeps the coupling loss near 12%
xm2n outp second_n tail2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to xm2p

* loads: chains like the first stage's
xr2p_0  vdd      load2p_1 vss sky130_fd_pr__res_high_po_0p35 l=17.02 $ 16.8 kOhm, eight give 134 kOhm: latch common mode 1.50 V at ff 1.98 V -40 C, 0.91 V at ss_hot
xr2p_1  load2p_1 load2p_2 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_2  load2p_2 load2p_3 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_3  load2p_3 load2p_4 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_4  load2p_4 load2p_5 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_5  load2p_5 load2p_6 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_6  load2p_6 load2p_7 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2p_7  load2p_7 outp     vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_0  vdd      load2n_1 vss sky130_fd_pr__res_high_po_0p35 l=17.02 $ matched to xr2p
xr2n_1  load2n_1 load2n_2 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_2  load2n_2 load2n_3 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_3  load2n_3 load2n_4 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_4  load2n_4 load2n_5 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_5  load2n_5 load2n_6 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_6  load2n_6 load2n_7 vss sky130_fd_pr__res_high_po_0p35 l=17.02
xr2n_7  load2n_7 outn     vss sky130_fd_pr__res_high_po_0p35 l=17.02

* tail: four copies of the bias unit, 8 uA
xt2_0 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2_1 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2_2 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2_3 tail2 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band limit
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5 $ 27 fF plus the latch and the 15 fF of drawn wiring on outp and its chain: second pole, scaled with xr2p
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* output short
xs2n outp short   outn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same switch as the first stage
xs2p outp short_n outn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Bias filter
* ------------------------------------------------------------------------------
* The bias diode's noise reaches the output through the reference gate,
* and the first tail's drain kicks nbias in overdrive. About 0.5 pF against
* the diode's 25 kOhm filters both above 10 MHz.
xcbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.49 pF

.ends preamp
