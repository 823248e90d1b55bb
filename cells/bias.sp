* ==============================================================================
* bias.sp    constant-gm bias with start-up for preamp tails
* ==============================================================================

.subckt bias nbias vdd vss

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
xmp1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ long PMOS: mirror accuracy at 2 uA
xmp2 nbias pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ matched to xmp1
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ unit device, tails copy its W/L

* xmn2 is four copies of xmn1, drawn as unit fingers around it and listed
* here one by one: a single w=8 device falls in another model bin and gives
* 13% more current than the drawn fingers.
xmn2_0 pgate nbias source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4x xmn1: sets gm with rsource
xmn2_1 pgate nbias source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_2 pgate nbias source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2_3 pgate nbias source vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The source resistor is four folded segments beside the core. Each value
* counts its own two contact heads, about 0.96 kOhm of the 8.2 kOhm.
xrsource_0 source   source_1 vss sky130_fd_pr__res_high_po_0p35 l=7.29 $ 8.2 kOhm, four give 32.9 kOhm: 2.0 uA branch at tt, from simulation
xrsource_1 source_1 source_2 vss sky130_fd_pr__res_high_po_0p35 l=7.29
xrsource_2 source_2 source_3 vss sky130_fd_pr__res_high_po_0p35 l=7.29
xrsource_3 source_3 vss      vss sky130_fd_pr__res_high_po_0p35 l=7.29

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up stack lifts kick while no bias current flows, so xmns2 sinks
* current from pgate. Once nbias rises, xmns1 holds kick near vss.
* The stack's gates sit on nbias, not vss: fully on from the zero state, it
* fades to a leak of a few hundred nA at most once the bias is up.
xmps0 stack nbias vdd   vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, long
xmps1 kick  nbias stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ second in stack: halves the leak
xmns1 kick  nbias vss   vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ copy of xmn1: ten times the leak
xmns2 pgate kick  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ start-up current injector

.ends bias
