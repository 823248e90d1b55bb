.. ==============================================================================
.. failures.rst    design failures with cause and fix
.. ==============================================================================

1 Design failures
=================

Each failure met while building the converter is listed with its cause and its fix. Runs are block benches at the corner named, on the schematic.

==== ================================================ ================================================ ================================================
id   failure                                          cause                                            fix
==== ================================================ ================================================ ================================================
F1   bias branch near 2.6 uA at tt, not the 2 uA      source resistor sized by hand from a sheet       source resistor lengthened from 30 to 36 um by
     the preamplifier tails were sized for            resistance that the kit's res_high_po does not   simulation (2.02 uA at tt, 1.57 uA at ss_cold,
                                                      have (about 325 ohm a square)                    2.73 uA at ff_hot)
F2   bias start-up pull-up drew 1.4 uA at tt and      one long PMOS with its gate on vss stays on      two PMOS in series with their gates on nbias,
     2.1 uA at ff_hot for as long as the bias ran     after start-up                                   so they fade once the bias is up (43 nA at tt)
F3   recovery short lasted 5.8 ns, not about 25 ns,   RC sized with the same wrong sheet resistance    timing capacitor raised to 20 by 20 um (19.6 ns
     at ss_cold                                                                                        at ss_cold)
F4   precharge PMOS of 10 um left TOP 18 mV short     on-resistance near 2.8 kOhm with the n-well at   widened to 30 um; TOP within 10 uV at 25 ns
     25 ns after a 0.5 V kick at ss_cold              VDD and 1.2 V of gate drive                      (ss_cold)
F5   controller test consumed two input levels per    a combinational output assigned twice in one     every output of the controller assigned once
     conversion                                       evaluation showed a zero-width pulse on hold,    from local values; the test bench reads the
                                                      which the bench took for a sampling instant      outputs through inertial delays
F6   reset test reported 32 unknown output bits       reset held low from time zero makes no falling   reset now falls from unknown, as at power-up
                                                      edge, so the asynchronous reset never acted
F7   plain RC on the preamplifier's reference input   the input pair's kickback charged the filter     filter capacitor held by a switch while
     still carried 0.5 mV 80 ns after a 0.3 V         through 190 kOhm and took the whole conversion   decisions run, RC only during offset storage
     overdrive at tt                                  to return
F8   sampler switch bulk tied to its input would      the clamp grounds the bottom plate while vin     the switch's p-well follows the bootstrap
     forward-bias the bottom junction in hold         can be 1.2 V                                     capacitor's bottom plate: vin in tracking,
                                                                                                       ground in hold
F9   codes 7 LSB low (code 8 at 0.01 V where 15 is    channel charge of the 30 um precharge PMOS left  half-width dummy PMOS on TOP, driven the other
     ideal) on the first converter run at tt          on TOP at the sampling instant                   way (code 15 at 0.01 V, converter bench at tt)
F10  CALTOP dipped to -0.10 V at tt and -0.14 V at    a cal plate fell through its NMOS, with 1.8 V of every plate driver NMOS cut to a quarter of its
     ss_cold in estimation                            gate drive, faster than the next trial's plate   PMOS (CALTOP -0.01 V at tt, converter deck run
                                                      rose through its PMOS from VREF                  to 12.4 us); resets moved behind the timer's
                                                                                                       late flag as well, which alone did not help
F11  converter bench read a status word of 3 pairs,   the bench's three select sources switched a      select bits from one synchronous counter on the
     not 1, through the read port                     fraction of a nanosecond apart, and the          clock, so every bit changes on one edge
                                                      controller's outputs followed the glitch
F12  preamplifier took 92 ns at ss_hot to settle      one dominant output pole near 13.5 ns behind a 4 the two load capacitors set to nearly equal
     within 0.05 LSB after the 15.5 LSB CR trial and  ns first pole                                    poles, about 9 ns each (77.1 ns, preamplifier
     an 8 LSB input of the other sign, against the 83                                                  bench at ss_hot)
     ns half cycle
F13  with the first load at 10 by 10 um the kick      the slower first stage lagged the held           filter resistor shortened to 1 um and hold
     residue rose to 0.063 LSB at ss_hot              reference's recovery from the tracking kick      switch doubled (0.030 LSB)
F14  second load at 4.5 by 4.5 um gave 0.092 mV of    wider bandwidth with the 32 by 1 um input pair   input pair 64 by 0.5 um, same gate area (0.082
     noise at ss_hot against 0.09 mV                                                                   mV, comparator_noise deck at ss_hot)
F15  an RC between the second stage and the latch,    the ladder loaded the second stage's drain and   dropped
     meant as a third pole, slowed settling to 165 ns moved its pole down to about 6 MHz
F16  sampler at ff_hot put 2.050 V across a device    weakly held nodes kicked by the track edges:     idle delay node tied to its rail, middle held by
     (2.010 V held for 0.3 ns) against 1.98 V         middle 70 mV over VDD at turn-off, the idle      a 35 fF capacitor and a wider pull-up
                                                      delay nodes 40 mV under ground and 50 mV over
                                                      VDD
F17  sampler switch gate dipped 7 to 12 mV under      the gate couples to its p-well and to the bottom a stronger pair holds middle to boost_bottom, so
     ground when boost_bottom was grounded and at the plate, and only the weak pull-down held it       the gate follows the p-well down
     clamp edge
F18  a 6 um charge PMOS left the turn-on dip          it turns off as the gate rises, so the bootstrap kept at 2 um
     unchanged (1.989 V held)                         capacitor still feeds the gate
F19  a 16 um charge NMOS grounded boost_bottom only 9 four times the gate load on the delay stage      8 um, with 1 and 4 um long devices in the delay
     ns after track fell at ss_cold                                                                    stage
F20  sampler still at 2.021 V (1.988 V held) at       the kit's buf_2 drivers of track and clamp       none within the limit; listed in signoff/pending
     ff_hot, sampler bench                            overshoot VDD by 17 mV themselves, a floor near
                                                      1.997 V; the rest is the pgate kick at the track
                                                      edge and a 24 mV boost_bottom dip at turn-on
F21  preamplifier offset shifted 3.94 LSB after a 0.3 the stacked LVT reset switches leaked about 16   one standard-Vt PMOS a side, 6 um wide so that
     V overdrive at ff_hot_low (ff, 1.62 V, 125 C)    nA there and drained the stored charge (the      the kick residue stays within 0.05 LSB at
                                                      second-stage gate peaked at 1.51 V, below vdd,   ss_cold (0.005 LSB shift)
                                                      so no junction was forward biased)
F22  a 1 um standard-Vt reset switch left a kick      body effect made the switch slow, about 24 ns to 6 um (0.021 LSB at ss_cold)
     residue of 0.043 LSB at ff_cold_high, and 3 um   settle
     left 0.046 LSB at ss_cold
F23  preamplifier output common mode 1.556 V at       the second-stage load drop is smallest when cold second-stage loads lengthened from 125 to 143
     ff_cold_high against 1.5 V                       and the common mode follows vdd                  um, load capacitors 4 by 4 um to keep the pole
                                                                                                       (1.496 V)
F24  comparator_noise deck read 0.13 to 0.20 mV at    the deck's operating point left the second-stage two 1 GH inductors hold the gates at vref for
     the hot corners with the standard-Vt switches    gates to the off switches' leakage, which pulled the operating point only (0.082 mV at ss_hot)
                                                      them to vdd and collapsed the gain
F25  preamplifier noise 0.096 mV at ff_hot_low        three quarters of the noise power is the first-  longer input pair, longer second pair and a
     against the 0.09 mV budget                       stage pair, and the load capacitors are smallest doubled bias filter were tried (0.098, 0.096,
                                                      at that crossing                                 0.096 mV); none kept, listed in signoff/pending
F26  the placement rules could not all be met at      the 63-unit cal block cannot stand within three  sub block on the centre row two pitches west,
     first: with CIN and C6..C3 within half a pitch   pitches of the centre, and the sub block and     cal block three pitches east round K1 (its west
     of the centre, the sub block's centroid stood 4  spare dummies balanced it from the far side      column one row longer, two sites beside the
     pitches out against 2                                                                             centre left to C2), spare dummies on the west
                                                                                                       edge: sub block 2.00 pitches out, CIN and C6..C3
                                                                                                       within 0.40
F27  drawn-array bench read C6's residue at +6 LSB    the preamplifier's input capacitance changes     plate weights from the charge that each plate
     from single 1 V plate steps                      over the 0.24 V swing at TOP                     pushes into TOP held at VREF, the same run that
                                                                                                       gives the converter bench its expected words
F28  extraction left a floating substrate node        no substrate contact in the array                substrate tap on the vss pin
F29  LVS found one C6 top plate floating              the strap's side was taken from the ring row     the strap follows the column's facing
F30  S4 and K6 coupled 0.12 to 0.13 fF straight into  a TOP strap crossed sub tracks, and TOP units    dummies under the sub block's middle column,
     TOP, about 0.1 LSB                               stood under the sub block and beside block edges columns flipped so block edges face strips, sub
                                                                                                       and cal tracks in the slots farthest from top
                                                                                                       plates
F31  every bit read 0.03 LSB high at ff_hot in the    junction leakage drifts a floating TOP during a  TOP held at VREF and the plate charges measured,
     drawn-array bench                                measurement window                               so leakage no longer moves it
F32  sub and cal bits spread by 0.05 LSB between the  about 1 fF of SUBTOP-to-TOP and CALTOP-to-TOP    met4 guards on vss in the row gaps (worst bit
     capacitor corners                                wire coupling does not follow the MIM corner     0.023 LSB, ss_hot)
F33  stored words read high at ff_hot (C6 +1.00, C5   the precharge PMOS opened on the edge that swaps the switch opens at the rising edge inside the
     and C4 +0.50, C3 to C1 +0.25 LSB against +0.02   the plates, and its gate was still rising as     precharge cycle, half a cycle before the swap
     to +0.04), and C6's searches A less B stood 0.83 they moved, so it let through charge that        (balance within 0.03 LSB and word error 0.07 LSB
     LSB off the charge balance of the plate weights  differed between A and B (0.81 LSB of it within  at ff_hot, converter bench)
     (shortened converter run, ff_hot)                50 ns of the swap, 0.02 LSB during the search,
                                                      VREF down 0.2 mV at most)
F34  drawn-array bench read cal6 0.21 LSB high at     the TOP strap in the gap under row 14 ran        the TOP units under the cal block are strapped
     ff_hot after the sub block moved in              beneath the K6 plate at the foot of the cal      east beneath TOP plates only (0.026 fF, worst
                                                      block's west column (0.19 fF from cal6 to TOP)   bit 0.020 LSB at ss_cold)
F35  C6's residue rose from -0.10 to +2.28 LSB at     the new guards above the sub block, beside CB    guards tied to CIN strips (largest residue 0.34
     ff_hot                                           and in the column gap were tied to C6 strips and LSB, ff_hot)
                                                      added about 3 fF from main6 to TOP
F36  S3 coupled 0.042 fF straight into TOP            its track in the sub block's middle column ran   three dummies at the foot of that column (0.021
                                                      under five TOP plates to the bus                 fF)
F37  sub span 15.053 LSB at ff_hot against 15 within  CB trimmed at tt alone, and the span is 0.02 LSB CB 2.9 by 3.1 um (14.987 to 15.009 LSB over the
     0.05 LSB, CB 2.9 by 3.11 um                      longer at ff_hot than at tt                      four corners)
F38  the model converted every other level (0.5 V     the controller's track output showed a zero-     the model's track output is its 1 ns inertial
     read as the next level, 1.19 V), and its run     width pulse at the sampling instant, and the     copy, and the run harness counts a sampling
     harness hung at the end of its level list        harness counted each edge as a sampling instant  instant only after reset (four levels and a
                                                                                                       64764-level ramp at tt)
F39  a model of the array with CB drawn 9% large      calibration absorbs most of a long sub-DAC span, the planted circuit fault draws CB 10% small
     still met the DNL row (0.47 LSB at tt), so it    which only widens each sub step by 0.09 LSB      instead, a trim of the wrong sign: the sub span
     would not serve as a planted fault                                                                falls below CR and the model's SNDR reads 28.9
                                                                                                       dB (model bench at tt on the patched copy)
F40  controller took 103 to 105 uW at tt against its  about 200 calibration registers held still       calibration registers and the output registers
     80 uW share (OpenSTA on its netlist, the         through every conversion, but their clock pins   behind kit clock gates
     converter bench's conversions)                   toggled each cycle                               (sky130_fd_sc_hd__dlclkp): 30.0 uW on the same
                                                                                                       conversions
F41  with bias_count and pairs_used behind the        a reset pulse inside a clock high phase leaves   both counters stay on the free clock, so that
     calibration gate (32.3 uW), bias_count ran one   the gate's latch shut for the first falling edge edge only ever writes reset values (2.3 million
     cycle behind the ungated controller after a      after it                                         random cycles against the ungated controller in
     short reset pulse                                                                                 Icarus, no difference)
F42  routed controller failed hold by 1.011 ns at the latency balancing padded the strobe gate, a sink clock trees built without insertion delay
     fast corner with the clock gates                 with no delay behind it, with 12 buffers, so     balancing (setup 2.103 ns, hold 0.108 ns, no
                                                      strobe_enable changed while clk was still high   violation)
                                                      at the gate
F43  CI took 32.2 minutes on 8 cores against its      the flow could start only when the converter     the flow routes and checks DRC on six threads
     30-minute aim (.ci/run on a clean clone of       runs were done and routed on two threads (693    (421 s alone, the same slack and routing) and
     ea43d35)                                         s); the logic bench ran its twenty mismatch      the draws run four at a time: 24.2 minutes on a
                                                      draws one at a time (214 s), again in the        clean clone of a4117e0
                                                      planted-fault run
F44  top_switches layout: a switch's gate contact     the generator's 0.44 um finger pitch, with       fingers at a 0.46 um pitch, and the cell written
     0.20 um from the neighbouring dummy's poly end,  switch and dummy fingers of different gate lines flat so that the overlapping diffusion contacts
     under the 0.21 um poly spacing                   side by side                                     are cut again as one column
F45  top_switches layout: notches in the drawn n-well the generator's own n-wells reach past the gate  the drawn wells sized from the measured
     under the 1.27 um well spacing (nwell.2a, hvi.5) contacts, beyond the smaller drawn well          generator wells, covering them
F46  preamp extracted: fine settling 91.9 ns at       about 45 fF of wiring on first_p and first_n     storage plates moved clear of the out tracks,
     ss_hot against 83 ns on the first draw           against a 4 fF estimate, out tracks under the    xc2 placed on them, second loads cut to 8
                                                      storage plates (Miller coupling into the first   segments, port tracks ended at their last
                                                      stage), and 13 inner nodes of about 1.9 fF in    device, and xc1 and xc2 shrunk by the drawn
                                                      each 14-segment second-load chain                wiring (75.3 ns at ss_hot, extracted)
F47  preamp LVS: interdigitated load segments of the  LVS and the simulator count each segment's       the schematic writes each load as its chain,
     schematic's length would read 12% (first loads)  contact heads, so a chain of segments is longer  with the heads counted in each segment's length
     and 7% (second loads) high                       than one resistor of the same body length        (23.3 and 134.1 kOhm as before)
F48  preamp extracted: short_n put 1.8 fF and         the control lines to the east inverters ran      each line also runs west as far as it runs under
     autozero_n 1.1 fF on first_n and nothing on      under the east storage plate only                the east plate; first_p and first_n now differ
     first_p                                                                                           by 0.65 fF
F49  reference_hold layout: capm.11 broken on the     the met3 pad of the vref_filtered via stack in   the column gap widened to 3.0 um, with the met3
     first draw                                       the gap between the capacitor columns stood 0.9  bridges between the bottom plates sized from
                                                      um from the MIM layer, where 1.34 um is needed   that gap
F50  sampler held-sine bench: 70 dB at tt on the      the bench's ideal top-plate switch was scaled    the switch opens fully once precharge_n passes
     schematic                                        over precharge_n's whole swing and kept a        half the supply
                                                      fraction of a uS where precharge_n settled just
                                                      short of VDD, which drained 0.4% of every held
                                                      step
F51  sampler held-sine bench: 87.3 dB at tt on the    about 17 uV rms of integration error on the held the sampler configuration runs at reltol 1e-5,
     schematic at reltol 1e-4                         values (108.2 dB at reltol 1e-5)                 with its 5 ns step checked against a 1 ns step
                                                                                                       and against reltol 1e-6 at ff_hot (held values
                                                                                                       within 6 uV)
F52  sampler layout: gate bars within 0.075 um of the bars sized from the pad's poly extent took in    each bar sized from the pad's poly beyond the
     diffusion (poly.4)                               the gate stem                                    stem
F53  bias extracted: 13% less current than the        the schematic's single w=8 xmn2 fell in another  xmn2 listed as four unit instances, and the
     schematic at tt (preamplifier 29.3 uA against    model bin than the four drawn 2 um fingers       source resistor retuned to four segments of
     33.8 uA)                                                                                          l=7.29 (2.0 uA branch at tt again)
F54  bias LVS: the source resistor read as            Magic's full DRC style, run before gds write,    the GDS is written before the DRC check
     res_generic_po                                   switched the CIF output style and dropped the
                                                      high-po marker
F55  bias layout: LU.3 on the first draw              the far end of the 17 um pull-up stack stood     the tap runs along the whole stack
                                                      more than 15 um from its n-well tap
F56  converter bench at tt with a 10 ns largest step: a charge error of the simulator's step control   the largest step stays 5 ns, the one checked
     C6's search ended 0.143 LSB from the charge      at one search end, not isolated further; it does against reltol 1e-5 at tt and ff_hot
     balance of the plate weights and C6's stored     not shrink steadily with the step, so a step
     word moved by a quarter LSB (5 ns and 20 ns:     cannot be judged from a neighbouring one
     0.009 to 0.010 LSB, the same words)
F57  latch extracted: resolution of 1 mV 5.18 ns at   192 fF of drawn wiring against about 9 fF of     not mended: the row holds at 9.08 ns against 20
     tt and 9.08 ns at ss_cold against 1.72 and 2.81  estimates, mostly full-width logic tracks and    ns; the block bench's power row misses at ff_hot
     ns on the schematic with wire estimates, and     the rails that keep the mirrored halves matched  (5.12 uW against 5 uW, listed in
     2.85 uW against 1.18 uW at tt                                                                     signoff/pending); a tighter layout stays open
F58  converter with every drawn leaf extracted:       the code of the 1.19 V level clipped at 1023: at the converter configurations simulate the
     code_error 6.92 LSB and skewed_code_error 5.25   ss_hot the calibrated gain stood about 2.8%      leaves' schematics again and stage 3 stays open;
     LSB at ss_hot against 2 LSB (clean-clone CI of   above tt's (788 against 766 at 0.904 V), about   the missing headroom above VREF was mended later
     16990c2; every other corner 0.24 to 0.26 LSB)    1.4% of it the corner's own (the noiseless model (F60)
                                                      on the same weights gave 777) and the rest one
                                                      step of the correction chain, which adds CR's
                                                      correction word to every main word; the top
                                                      level, 8 LSB under full scale, then needed about
                                                      code 1030
F59  planted start-up fault not caught with the       the fault patches cells/bias.sp, which the       with the bias schematic simulated again the
     extracted bias in the converter configuration    extracted view no longer reads                   fault bites; a layout form of the fault is
     (same CI)                                                                                         needed before the bias is extracted there
F60  model, 30 calibrations with noise at each        no headroom above VREF: CIN of 63 units weighed  CIN drawn with 61 units (980 LSB): VREF near
     corner: VREF read as 1023 after some of them,    1012 LSB on the extracted array, so VREF sat     code 987, and 30 calibrations at each corner and
     code error up to 11.3 LSB at P = 16 (ss_hot) and near code 1019, while the chained correction     both pairs settings read it at most at code 1014
     11.9 LSB at P = 1 against 2 LSB; the noiseless   words move the gain by a few percent from one    (model bench); the converter bench converts 0 V
     transistor runs had each rounded low             calibration to the next, most when CR's residue  and 1.2 V
                                                      lies near a rounding tie
F61  attempt on F60, correction words rounded once    with half-LSB raw decisions the output snaps     not adopted: the chained words stay, and the
     from the full-precision chain (model bench at    each segment's correction to the half-LSB grid   headroom of F60 takes up their gain spread
     tt): VREF at 1018 to 1022 over 30 calibrations   on its own, so neighbouring segments differ by
     at P = 16, but DNL up to 0.69 LSB in 7 of them   two roundings; the chained words keep every step
                                                      within one
F62  model, 30 calibrations at P = 1 with noise: DNL  the comparator's noise of about 0.2 LSB a        not mended: P = 16 holds DNL (0.44 to 0.49 LSB
     up to 0.69 to 0.87 LSB, above 0.5 LSB in 6 to 9  decision leaves each correction step near 0.2    over 30 calibrations); listed in signoff/pending
     of 30 at each corner                             LSB rms after one pair
F63  attempt on F62, one offset storage for both      a shared storage cancels only the half of the    not built (it needs an offset storage control
     measurements of a pair, tried in the model at    noise power that the storage samples; the        apart from hold): P = 16 stays the default
     each corner with the pair's noise at the         decision's own half and each search's quarter-
     preamplifier's .noise alone: DNL above 0.5 LSB   LSB quantization remain, against the quarter LSB
     after 3 (tt, 0.51), 3 (ss_hot, 0.57), 1          that the half-LSB correction grid leaves for a
     (ss_cold, 0.53) and 6 (ff_hot, 0.81) of 30       transition's estimate
F64  attempt on F62, each search step decided by the  a majority narrows only the decision's own       not adopted
     majority of three strobes (controller patch in a noise; the noise that the offset storage holds
     scratch tree, model with the stored noise held   moves all three votes of a measurement alike
     through each measurement): DNL above 0.5 LSB
     after 10 (tt, 0.71), 4 (ss_hot, 0.81), 2
     (ss_cold, 0.57) and 17 (ff_hot, 0.68) of 30;
     with F63 as well 4, 2, 2 and 9 of 30 (worst 0.60
     LSB)
F65  model, noise of the offset storage: the model    the plan's model equation draws n_cmp per        not changed in this issue, and the draws_dnl_p1
     draws the comparator's whole noise anew at each  decision, although the storage samples half its  row's figure understates the miss: with the
     decision, so at P = 1 it understates the DNL     power once a release of TOP and holds it through stored half held, 13 (tt, 0.84), 15 (ss_hot,
     miss                                             the measurement                                  0.96), 6 (ss_cold, 0.84) and 22 (ff_hot, 0.99)
                                                                                                       of 30 exceed 0.5 LSB at P = 1; at P = 16 DNL
                                                                                                       stays 0.49 (tt) and 0.44 LSB (ff_hot)
F66  attempt on F62, each main capacitor measured     in the redundant region CR's transition and a    not adopted
     against the mains below it and CR, so that one   main transition fall in one output code, and
     pair estimates its transition's step (controller there CR's word no longer cancels out of the
     patch in a scratch tree, model at each corner):  main word, so two pairs' noise still meet
     DNL above 0.5 LSB after 6 (tt, 0.61), 6 (ss_hot,
     0.64), 4 (ss_cold, 0.60) and 11 (ff_hot, 0.68)
     of 30; with the stored noise held 10, 12, 5 and
     15 of 30
==== ================================================ ================================================ ================================================
