* ==============================================================================
* plate_drivers.sp    bottom plate inverters powered from VREF
* ==============================================================================

.subckt plate_drivers main6_n main5_n main4_n main3_n main2_n main1_n redundant_n sub4_n sub3_n sub2_n sub1_n cal6_n cal5_n cal4_n cal3_n cal2_n cal1_n
+ main6 main5 main4 main3 main2 main1 redundant sub4 sub3 sub2 sub1 cal6 cal5 cal4 cal3 cal2 cal1 vref vss

* Inputs swing to VDD, above the VREF sources, so a high input holds the
* PMOS off. The n-wells sit at VREF, so no junction sees more than VDD.
* The NMOS sees 1.8 V of gate drive against the PMOS's 1.2 V, so it is sized
* to a quarter of the PMOS: a plate that falls while its neighbour rises
* would otherwise drag SUBTOP or CALTOP, and the rising plate, below ground.

* ------------------------------------------------------------------------------
* Main and redundant
* ------------------------------------------------------------------------------
xp_main6      main6      main6_n      vref vref sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 u plate settles in a tenth of a half cycle
xn_main6      main6      main6_n      vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the PMOS: falls no faster than the PMOS rises
xp_main5      main5      main5_n      vref vref sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 u plate settles in a tenth of a half cycle
xn_main5      main5      main5_n      vss  vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the PMOS: falls no faster than the PMOS rises
xp_main4      main4      main4_n      vref vref sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 u plate settles in a tenth of a half cycle
xn_main4      main4      main4_n      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_main3      main3      main3_n      vref vref sky130_fd_pr__pfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 u plate, just above minimum
xn_main3      main3      main3_n      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_main2      main2      main2_n      vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_main2      main2      main2_n      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_main1      main1      main1_n      vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_main1      main1      main1_n      vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_redundant  redundant  redundant_n  vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_redundant  redundant  redundant_n  vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Sub-DAC
* ------------------------------------------------------------------------------
xp_sub4       sub4       sub4_n       vref vref sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 u plate settles in a tenth of a half cycle
xn_sub4       sub4       sub4_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_sub3       sub3       sub3_n       vref vref sky130_fd_pr__pfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 u plate, just above minimum
xn_sub3       sub3       sub3_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_sub2       sub2       sub2_n       vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_sub2       sub2       sub2_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_sub1       sub1       sub1_n       vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_sub1       sub1       sub1_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Calibration DAC
* ------------------------------------------------------------------------------
xp_cal6       cal6       cal6_n       vref vref sky130_fd_pr__pfet_01v8 w=4     l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 32 u plate settles in a tenth of a half cycle
xn_cal6       cal6       cal6_n       vss  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of the PMOS: falls no faster than the PMOS rises
xp_cal5       cal5       cal5_n       vref vref sky130_fd_pr__pfet_01v8 w=2     l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 u plate settles in a tenth of a half cycle
xn_cal5       cal5       cal5_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a quarter of the PMOS: falls no faster than the PMOS rises
xp_cal4       cal4       cal4_n       vref vref sky130_fd_pr__pfet_01v8 w=1     l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 u plate settles in a tenth of a half cycle
xn_cal4       cal4       cal4_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_cal3       cal3       cal3_n       vref vref sky130_fd_pr__pfet_01v8 w=0.5   l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 u plate, just above minimum
xn_cal3       cal3       cal3_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_cal2       cal2       cal2_n       vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_cal2       cal2       cal2_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xp_cal1       cal1       cal1_n       vref vref sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xn_cal1       cal1       cal1_n       vss  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwire_main6      main6_n      vss 2f
cwire_main5      main5_n      vss 2f
cwire_main4      main4_n      vss 2f
cwire_main3      main3_n      vss 2f
cwire_main2      main2_n      vss 2f
cwire_main1      main1_n      vss 2f
cwire_redundant  redundant_n  vss 2f
cwire_sub4       sub4_n       vss 2f
cwire_sub3       sub3_n       vss 2f
cwire_sub2       sub2_n       vss 2f
cwire_sub1       sub1_n       vss 2f
cwire_cal6       cal6_n       vss 2f
cwire_cal5       cal5_n       vss 2f
cwire_cal4       cal4_n       vss 2f
cwire_cal3       cal3_n       vss 2f
cwire_cal2       cal2_n       vss 2f
cwire_cal1       cal1_n       vss 2f

.ends plate_drivers
