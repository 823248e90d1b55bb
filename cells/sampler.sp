* ==============================================================================
* sampler.sp    bootstrapped input switch and bottom-plate clamp
* ==============================================================================

.subckt sampler vin bottom track clamp vdd vss

* ------------------------------------------------------------------------------
* Track inverse
* ------------------------------------------------------------------------------
xtrack_p track_n track vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives a handful of small gates
xtrack_n track_n track vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of xtrack_p

* ------------------------------------------------------------------------------
* Release delay
* ------------------------------------------------------------------------------
* discharge is a slow copy of track_n. It keeps boost_bottom grounded for
* a while after track rises, while the gate takes its first charge from
* boost_top: released at once, boost_bottom floats and is dragged 0.4 V below
* ground. It grounds boost_bottom again only once the gate is down: grounded
* at once, boost_bottom pulls vin down through xinput and leaves the gate
* more than VDD above the p-well.
xrelease_p      discharge track release_high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small gate: little kick from track
xrelease_p_slow release_high vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42          $ long: sets the turn-off delay into xcharge_low
xrelease_n      discharge track release_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ small gate: little kick from track
xrelease_n_slow release_low vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42           $ long: sets the turn-on delay into xcharge_low

* The idle starved node is tied to its rail. Held by the long device alone,
* release_low sat 40 mV below ground for nanoseconds after each track edge
* and release_high nearly 50 mV above VDD.
xrelease_high_rail release_high track_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds a node, no speed needed
xrelease_low_rail  release_low track_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ holds a node, no speed needed

* ------------------------------------------------------------------------------
* Bootstrap capacitor and its charging
* ------------------------------------------------------------------------------
* The capm plate goes on boost_top so that the met3 plate's substrate
* capacitance sits on the driven node and does not dilute the boost.
xboost_cap   boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11                                      $ about 250 fF: 10x the boosted node, gate drive near 0.9 VDD
xcharge_low  boost_bottom discharge vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ width sets the dip of boost_bottom while the gate charges; long for leakage

* Use HVT for xcharge_high: for inputs near ground the boosted gate sits
* below VDD and leaves it a little forward drive, and a plain device adds
* about 20 nA of leakage into vin at ff_hot. Keep it strong: at turn-off it
* pulls boost_top down behind the falling gate, and a weaker one left xboost
* with 2.15 V from source to drain at ff_hot.
xcharge_high boost_top gate vdd boost_top sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast enough for turn-off; n-well on boost_top

* ------------------------------------------------------------------------------
* Gate boost
* ------------------------------------------------------------------------------
* pgate follows boost_bottom through a transmission gate while tracking, so
* xboost sees VDD from gate to source for any input. No device on the
* boosted gate holds pgate down, so pgate returns to VDD as soon as track
* falls.
xboost      gate pgate boost_top boost_top sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ slow, to limit the dip of boost_bottom
xpgate_high pgate track vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58           $ small node, small device
xpgate_n    pgate track boost_bottom vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ passes the low inputs
xpgate_p    pgate track_n boost_bottom vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ passes the high inputs

* ------------------------------------------------------------------------------
* Gate pull-down
* ------------------------------------------------------------------------------
* Keep xgate_low much weaker than the cascode, so that middle stays near
* 1 V while the gate falls from vin + VDD and the cascode does not see more
* than VDD. The cascode has its own p-well on middle (deep n-well on vdd),
* so its drain junction sees no more than its drain-source voltage.
xgate_cascode gate vdd middle middle sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 13x xgate_low in W/L
xgate_low     middle track_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate below 0.4 V within 1 ns at ff_hot

* Once discharge has risen, middle is also held to boost_bottom through a
* stronger pair in the switch p-well. The gate then follows boost_bottom
* down as xcharge_low grounds it, and later rides the clamp edge with it,
* where held to ground alone it dipped 7 to 12 mV below ground against
* boost_top and vdd.
xgate_hold_upper middle discharge hold boost_bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 8x xgate_low in W/L
xgate_hold_lower hold track_n boost_bottom boost_bottom sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cuts the pair at once when track rises

* Hold middle at VDD while tracking: left floating, it rises to 1.84 V at tt
* through the cascode's subthreshold current. The capacitor takes the kick
* of track_n at turn-off, which lifted middle 70 mV above VDD.
xmiddle_high middle track_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds middle while the rising gate couples into it
xmiddle_cap  middle vdd sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                              $ about 35 fF, several times the node

* ------------------------------------------------------------------------------
* Switch
* ------------------------------------------------------------------------------
* xinput and xswitch share a p-well (deep n-well on vdd) tied to
* boost_bottom, which is vin while tracking and ground in hold. Tied to vin
* for good, the p-well would forward-bias the bottom junction of xswitch by
* up to 1.2 V whenever the clamp grounds bottom.
xinput  boost_bottom gate vin boost_bottom sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts the bootstrap capacitor and the p-well
xswitch bottom gate vin boost_bottom sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ about 100 Ohm, small beside the 1 kOhm source

* ------------------------------------------------------------------------------
* Bottom-plate clamp
* ------------------------------------------------------------------------------
xclamp bottom clamp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ bottom within 1 uV of ground in 30 ns; long, as its leakage loads vin

.ends sampler
