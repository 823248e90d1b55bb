* ==============================================================================
* top_switches.sp    precharge PMOS and top plate resets
* ==============================================================================

.subckt top_switches top subtop caltop vref precharge precharge_n reset reset_n vdd vss

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------
* Off with its gate at VDD, above the VREF source, so it holds TOP through the
* search. TOP swings up to about 1.5 V in a trial, still under the n-well at VDD.
xprecharge top precharge_n vref vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.5 V kick on 2.94 pF restored to 0.1 LSB in 12.9 ns at ss_cold, extracted

* Half-width dummy on TOP turns on as the switch turns off and takes back
* the channel charge that would leave an offset of about 7 LSB.
xdummy     top precharge   top  vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ half of xprecharge

* ------------------------------------------------------------------------------
* SUBTOP and CALTOP resets
* ------------------------------------------------------------------------------
xsubn  subtop reset   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 0.34 pF to ground well inside tracking
xsubp  subtop reset_n vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched width, cancels part of the injection
xcaln  caltop reset   vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ 1.3 pF, same margin as SUBTOP
xcalp  caltop reset_n vss vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matched to xcaln

.ends top_switches
