* ==============================================================================
* numeral_sar.sp    converter top level with its controller
* ==============================================================================

* The controller runs in Icarus under d_cosim; the bench defines the model
* sar_controller_cosim. Its ports are digital nodes, and only kit buffers
* simulated as transistors stand between it and the analog blocks.

.subckt numeral_sar vin vref vdd vss clk rst_n start cal_request pairs4 pairs3 pairs2 pairs1 pairs0 word_select2 word_select1 word_select0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0
+ valid cal_done word7 word6 word5 word4 word3 word2 word1 word0

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
acontroller [clk rst_n start cal_request pairs4 pairs3 pairs2 pairs1 pairs0 cmp_d ready_d word_select2 word_select1 word_select0]
+ [hold_d track_d reset_d strobe_d main6_d main5_d main4_d main3_d main2_d main1_d redundant_d sub4_d sub3_d sub2_d sub1_d cal6_d cal5_d cal4_d cal3_d cal2_d cal1_d
+  data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0 valid cal_done word7 word6 word5 word4 word3 word2 word1 word0] sar_controller_cosim

* digital to analog at the buffer inputs, and back from the latch buffers
ato_analog [hold_d track_d reset_d strobe_d main6_d main5_d main4_d main3_d main2_d main1_d redundant_d sub4_d sub3_d
+  sub2_d sub1_d cal6_d cal5_d cal4_d cal3_d cal2_d cal1_d]
+ [hold_a track_a reset_a strobe_a main6_a main5_a main4_a main3_a main2_a main1_a redundant_a sub4_a sub3_a
+  sub2_a sub1_a cal6_a cal5_a cal4_a cal3_a cal2_a cal1_a] to_analog
ato_digital [cmp_a ready_a] [cmp_d ready_d] to_digital
.model to_analog  dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Interface buffers
* ------------------------------------------------------------------------------
* precharge and offset storage
xprecharge_drive hold_a      vss vss vdd vdd precharge_n sky130_fd_sc_hd__inv_4
xdummy_drive     hold_a      vss vss vdd vdd precharge   sky130_fd_sc_hd__buf_4
xautozero_drive  hold_a      vss vss vdd vdd autozero    sky130_fd_sc_hd__buf_2
xstrobe_drive    strobe_a    vss vss vdd vdd strobe      sky130_fd_sc_hd__buf_4

* Track and clamp never overlap: each waits for the other to fall.
xtrack_invert    track_a           vss vss vdd vdd track_b     sky130_fd_sc_hd__inv_1
xtrack_gate      track_b clamp     vss vss vdd vdd track_g     sky130_fd_sc_hd__nor2_1
xclamp_gate      track_a track     vss vss vdd vdd clamp_g     sky130_fd_sc_hd__nor2_1
xtrack_drive     track_g     vss vss vdd vdd track       sky130_fd_sc_hd__buf_2
xclamp_drive     clamp_g     vss vss vdd vdd clamp       sky130_fd_sc_hd__buf_2

* Resets wait for the timer's late flag, about 20 ns into each hold, so the
* plates on SUBTOP and CALTOP have finished falling. Both halves of each
* transmission gate open together, before any plate rises.
xreset_gate      reset_a late      vss vss vdd vdd reset       sky130_fd_sc_hd__and2_1
xreset_gate_n    reset_a late      vss vss vdd vdd reset_n     sky130_fd_sc_hd__nand2_1

* plate codes, inverted for the VREF drivers
xplate_main6      main6_a      vss vss vdd vdd main6_n      sky130_fd_sc_hd__inv_2
xplate_main5      main5_a      vss vss vdd vdd main5_n      sky130_fd_sc_hd__inv_2
xplate_main4      main4_a      vss vss vdd vdd main4_n      sky130_fd_sc_hd__inv_2
xplate_main3      main3_a      vss vss vdd vdd main3_n      sky130_fd_sc_hd__inv_2
xplate_main2      main2_a      vss vss vdd vdd main2_n      sky130_fd_sc_hd__inv_2
xplate_main1      main1_a      vss vss vdd vdd main1_n      sky130_fd_sc_hd__inv_2
xplate_redundant  redundant_a  vss vss vdd vdd redundant_n  sky130_fd_sc_hd__inv_2
xplate_sub4       sub4_a       vss vss vdd vdd sub4_n       sky130_fd_sc_hd__inv_2
xplate_sub3       sub3_a       vss vss vdd vdd sub3_n       sky130_fd_sc_hd__inv_2
xplate_sub2       sub2_a       vss vss vdd vdd sub2_n       sky130_fd_sc_hd__inv_2
xplate_sub1       sub1_a       vss vss vdd vdd sub1_n       sky130_fd_sc_hd__inv_2
xplate_cal6       cal6_a       vss vss vdd vdd cal6_n       sky130_fd_sc_hd__inv_2
xplate_cal5       cal5_a       vss vss vdd vdd cal5_n       sky130_fd_sc_hd__inv_2
xplate_cal4       cal4_a       vss vss vdd vdd cal4_n       sky130_fd_sc_hd__inv_2
xplate_cal3       cal3_a       vss vss vdd vdd cal3_n       sky130_fd_sc_hd__inv_2
xplate_cal2       cal2_a       vss vss vdd vdd cal2_n       sky130_fd_sc_hd__inv_2
xplate_cal1       cal1_a       vss vss vdd vdd cal1_n       sky130_fd_sc_hd__inv_2

* decision and ready back to the controller
xcmp_drive       cmp         vss vss vdd vdd cmp_a       sky130_fd_sc_hd__buf_2
xready_drive     ready       vss vss vdd vdd ready_a     sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
xsampler   vin cin_bottom track clamp vdd vss sampler
xswitches  top subtop caltop vref precharge precharge_n reset reset_n vdd vss top_switches
xtimer     autozero short late vdd vss recovery_timer
xcomparator top vref autozero short strobe cmp cmp_n ready vdd vss comparator
xdrivers   main6_n main5_n main4_n main3_n main2_n main1_n redundant_n sub4_n sub3_n sub2_n sub1_n cal6_n cal5_n cal4_n cal3_n cal2_n cal1_n
+ main6 main5 main4 main3 main2 main1 redundant sub4 sub3 sub2 sub1 cal6 cal5 cal4 cal3 cal2 cal1 vref vss plate_drivers
xarray     top cin_bottom main6 main5 main4 main3 main2 main1 redundant
+ subtop sub4 sub3 sub2 sub1 caltop cal6 cal5 cal4 cal3 cal2 cal1 vss dac_array

.ends numeral_sar
