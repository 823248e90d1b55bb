* ==============================================================================
* dac_array_skewed.spcapacitor array, written by scripts/gen_dac_array.py
* ==============================================================================

* Generated file: edit scripts/gen_dac_array.py and rerun make.
* c0 of sky130_fd_pr__cap_mim_m3_1 is the capm plate and c1 the met3 plate
* with the substrate parasitic beneath it. Every top plate node gets c0,
* except CB, whose met3 plate is on TOP so that SUBTOP stays light. Only
* main, CIN or grounded dummy units may be drawn beside CB.
* Skewed test copy: one unit of C6, C5, C3, C1 and CR is resized by
* C6 +5.0, C5 +2.5, C3 -4.0, C1 +2.0, CR -5.0 LSB at nominal.

.subckt dac_array top cin_bottom main6 main5 main4 main3 main2 main1 redundant subtop sub4 sub3 sub2 sub1 caltop cal6 cal5 cal4 cal3 cal2 cal1 vss

* input, 61 u
xcin_0 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_2 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_3 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_4 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_5 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_6 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_7 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_8 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_9 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_10 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_11 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_12 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_13 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_14 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_15 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_16 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_17 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_18 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_19 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_20 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_21 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_22 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_23 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_24 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_25 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_26 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_27 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_28 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_29 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_30 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_31 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_32 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_33 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_34 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_35 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_36 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_37 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_38 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_39 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_40 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_41 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_42 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_43 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_44 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_45 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_46 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_47 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_48 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_49 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_50 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_51 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_52 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_53 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_54 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_55 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_56 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_57 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_58 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_59 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcin_60 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 6, 32 u
xc6_0 top main6 sky130_fd_pr__cap_mim_m3_1 w=3.46 l=3.46  $ +5.0 LSB
xc6_1 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_2 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_3 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_4 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_5 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_6 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_7 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_8 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_9 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_10 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_11 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_12 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_13 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_14 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_15 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_16 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_17 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_18 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_19 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_20 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_21 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_22 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_23 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_24 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_25 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_26 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_27 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_28 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_29 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_30 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc6_31 top main6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 5, 16 u
xc5_0 top main5 sky130_fd_pr__cap_mim_m3_1 w=3.235 l=3.235  $ +2.5 LSB
xc5_1 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_2 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_3 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_4 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_5 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_6 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_7 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_8 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_9 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_10 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_11 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_12 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_13 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_14 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc5_15 top main5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 4, 8 u
xc4_0 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_1 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_2 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_3 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_4 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_5 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_6 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc4_7 top main4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 3, 4 u
xc3_0 top main3 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58  $ -4.0 LSB
xc3_1 top main3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc3_2 top main3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc3_3 top main3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 2, 2 u
xc2_0 top main2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xc2_1 top main2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* main 1, 1 u
xc1_0 top main1 sky130_fd_pr__cap_mim_m3_1 w=3.19 l=3.19  $ +2.0 LSB

* redundant, 1 u
xcr_0 top redundant sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46  $ -5.0 LSB

* bridge, 1 u
xcb_0 subtop top sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sub 4, 8 u
xs4_0 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_1 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_2 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_3 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_4 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_5 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_6 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs4_7 subtop sub4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sub 3, 4 u
xs3_0 subtop sub3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs3_1 subtop sub3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs3_2 subtop sub3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs3_3 subtop sub3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sub 2, 2 u
xs2_0 subtop sub2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xs2_1 subtop sub2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* sub 1, 1 u
xs1_0 subtop sub1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* coupling, 1 u
xcc_0 top caltop sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 6, 32 u
xk6_0 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_1 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_2 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_3 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_4 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_5 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_6 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_7 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_8 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_9 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_10 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_11 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_12 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_13 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_14 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_15 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_16 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_17 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_18 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_19 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_20 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_21 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_22 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_23 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_24 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_25 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_26 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_27 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_28 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_29 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_30 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk6_31 caltop cal6 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 5, 16 u
xk5_0 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_1 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_2 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_3 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_4 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_5 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_6 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_7 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_8 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_9 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_10 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_11 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_12 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_13 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_14 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk5_15 caltop cal5 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 4, 8 u
xk4_0 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_1 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_2 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_3 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_4 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_5 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_6 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk4_7 caltop cal4 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 3, 4 u
xk3_0 caltop cal3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk3_1 caltop cal3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk3_2 caltop cal3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk3_3 caltop cal3 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 2, 2 u
xk2_0 caltop cal2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xk2_1 caltop cal2 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cal 1, 1 u
xk1_0 caltop cal1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cwire_top    top    vss   150.000f  $ routing, plate edges, CB met3
cwire_subtop subtop vss     0.500f  $ 0.16% of 16 u, under the 0.3% that keeps the sub span
cwire_caltop caltop vss     2.000f  $ CC met3 plate and cal routing

* met3 plate to substrate, 3% of each plate
cwire_cin_bottom cin_bottom vss    36.600f
cwire_main6      main6      vss    19.200f
cwire_main5      main5      vss     9.600f
cwire_main4      main4      vss     4.800f
cwire_main3      main3      vss     2.400f
cwire_main2      main2      vss     1.200f
cwire_main1      main1      vss     0.600f
cwire_redundant  redundant  vss     0.600f
cwire_sub4       sub4       vss     4.800f
cwire_sub3       sub3       vss     2.400f
cwire_sub2       sub2       vss     1.200f
cwire_sub1       sub1       vss     0.600f
cwire_cal6       cal6       vss    19.200f
cwire_cal5       cal5       vss     9.600f
cwire_cal4       cal4       vss     4.800f
cwire_cal3       cal3       vss     2.400f
cwire_cal2       cal2       vss     1.200f
cwire_cal1       cal1       vss     0.600f

.ends dac_array
