* ==============================================================================
* reference_hold.sp    held low-pass of the preamplifier's reference input
* ==============================================================================

* The low-pass holds its capacitor while autozero is low. A plain RC leaks
* the charge that the first pair kicks onto it in a large decision and gives
* it back over its own time constant: with 190 kOhm and 2 pF it left 0.5 mV
* on the reference 80 ns after a 0.3 V overdrive at tt. Held, the node gets
* the charge back when the pair rebalances, and its value at the sampling
* instant is stored with the offset.

* The tracking kick also reaches the held node through the pair, and the
* first stage must follow its recovery before the sampling instant. The
* filter's resistor is therefore short and its switch wide.

.subckt reference_hold vref autozero vref_filtered vdd vss

* ------------------------------------------------------------------------------
* Low-pass and hold
* ------------------------------------------------------------------------------
xrfilter   vref          vref_rc                     vss  sky130_fd_pr__res_high_po_0p35 l=1 $ 2.5 kOhm
xhold      vref_rc       autozero_n    vref_filtered vref sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16  as=1.16  pd=8.58 ps=8.58 $ well on vref: no junction bias at the held level
xholddummy vref_filtered autozero_late vref_filtered vref sky130_fd_pr__pfet_01v8_lvt w=2.6 l=0.35 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ turns on after xhold opens and takes back its charge; most of it lands on the capacitor side, so wider than half
xcfilter0  vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 4 x 0.49 pF: keeps the tail's noise off the held gate
xcfilter1  vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcfilter2  vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcfilter3  vref_filtered vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------
xinvzerop  autozero_n    autozero   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter, light load
xinvzeron  autozero_n    autozero   vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvlatep  autozero_late autozero_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinvlaten  autozero_late autozero_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends reference_hold
