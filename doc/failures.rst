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
F9   codes 7 LSB low (code 8 at 0.01 V where 15 is    channel charge of the 30 um precharge PMOS       half-width dummy PMOS on TOP, driven the other
     ideal) on the first converter run at tt           left on TOP at the sampling instant              way (code 15 at 0.01 V, converter bench at tt)
F10  CALTOP dipped to -0.10 V at tt and -0.14 V at     a cal plate fell through its NMOS, with 1.8 V    every plate driver NMOS cut to a quarter of its
     ss_cold in estimation                             of gate drive, faster than the next trial's      PMOS (CALTOP -0.01 V at tt, converter deck run
                                                      plate rose through its PMOS from VREF            to 12.4 us); resets moved behind the timer's
                                                                                                       late flag as well, which alone did not help
F11  converter bench read a status word of 3 pairs,   the bench's three select sources switched a      select bits from one synchronous counter on the
     not 1, through the read port                      fraction of a nanosecond apart, and the          clock, so every bit changes on one edge
                                                      controller's outputs followed the glitch
==== ================================================ ================================================ ================================================
