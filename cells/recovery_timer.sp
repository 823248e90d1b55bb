* ==============================================================================
* recovery_timer.sp    short and late flags after each hold rise
* ==============================================================================

.subckt recovery_timer hold short late vdd vss

* ------------------------------------------------------------------------------
* RC delay
* ------------------------------------------------------------------------------
xdelay   hold    slow    vss sky130_fd_pr__res_high_po_0p35 l=26     $ about 35 kOhm
xtiming  slow    vss     sky130_fd_pr__cap_mim_m3_1 w=20 l=20         $ about 0.8 pF: short for 20 to 25 ns

* ------------------------------------------------------------------------------
* Squaring
* ------------------------------------------------------------------------------
xsq1n  slow_b  slow    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsq1p  slow_b  slow    vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsq2n  late    slow_b  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xsq2p  late    slow_b  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x: balanced edges
xholdn hold_b  hold    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xholdp hold_b  hold    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x: balanced edges

* ------------------------------------------------------------------------------
* short = hold and not late
* ------------------------------------------------------------------------------
xnorn1 short   hold_b  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives four switch gates
xnorn2 short   late    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xnorn1
xnorp1 stack   hold_b  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ series pair, twice the NMOS
xnorp2 short   late    stack vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as xnorp1

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwire_short short vss 5f $ run to the preamplifier
cwire_hold  hold  vss 2f
cwire_late  late  vss 3f $ run to the reset gates

.ends recovery_timer
