* ==============================================================================
* latch.sp    StrongARM latch with held outputs and ready
* ==============================================================================

.subckt latch inp inn strobe outp outn ready vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
xtail    tail     strobe  vss      vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide: never limits integration
xinputp  drainp   inp     tail     vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.3 long: offset, 2 fF input in reset
xinputn  drainn   inn     tail     vss sky130_fd_pr__nfet_01v8 w=2    l=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to xinputp
xcrossnp fallp    falln   drainp   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ regeneration gm
xcrossnn falln    fallp   drainn   vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcrossnp
xcrosspp fallp    falln   vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores the losing side
xcrosspn falln    fallp   vdd      vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xcrosspp

* reset to vdd
xresetp  fallp    strobe  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: 80 ns to precharge
xresetn  falln    strobe  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xresetp
xresetdp drainp   strobe  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: clears the previous decision
xresetdn drainn   strobe  vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xresetdp

* ------------------------------------------------------------------------------
* Decision detect
* ------------------------------------------------------------------------------
* The first inverters switch near 0.5 V, well below the common-mode dip of
* fallp and falln, so a slow decision never reaches the output latch or ready
* while both sides are still falling together.
xwinpn   winp     fallp   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong: low threshold
xwinpp   winp     fallp   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: low threshold
xwinnn   winn     falln   vss      vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to xwinpn
xwinnp   winn     falln   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matched to xwinpp

xsetn    set_b    winp    vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the latch and ready gate
xsetp    set_b    winp    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsetn, balanced edges
xresetbn reset_b  winn    vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xsetn
xresetbp reset_b  winn    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xsetp

* ------------------------------------------------------------------------------
* Output latch
* ------------------------------------------------------------------------------
* outp = nand(set_b, outn), outn = nand(reset_b, outp)
xoutpp1  outp     set_b   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a buf_2 input and wire
xoutpp2  outp     outn    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutpp1
xoutpn1  outp     set_b   stackp   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as the pull-up: stacked pair against the load
xoutpn2  stackp   outn    vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutpn1
xoutnp1  outn     reset_b vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutpp1
xoutnp2  outn     outp    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutnp1
xoutnn1  outn     reset_b stackn   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutpn1
xoutnn2  stackn   outp    vss      vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as xoutpn2

* ------------------------------------------------------------------------------
* Ready
* ------------------------------------------------------------------------------
* done = (!set_b & !outn) | (!reset_b & !outp): a side has won and the far
* latch output, the last to move, has fallen. The weak pull-up and the long
* inverter after it hold ready back about 0.5 ns, so ready rises only after
* that output is within 10% of its rail.
xdonen1  done     set_b   pulldown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdonen2  done     outn    pulldown vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdonen3  pulldown reset_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdonen4  pulldown outp    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xdonep1  pullupp  set_b   vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak: delays ready
xdonep2  done     outn    pullupp  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdonep1
xdonep3  pullupn  reset_b vdd      vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdonep1
xdonep4  done     outp    pullupn  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xdonep1

xreadybn ready_b  done    vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: delays ready
xreadybp ready_b  done    vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x: balanced edges
xreadyn  ready    ready_b vss      vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drives a buf_2 input and wire
xreadyp  ready    ready_b vdd      vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 2x: balanced edges

.ends latch
