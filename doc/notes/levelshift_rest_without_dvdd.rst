.. ------------------------------------------------------------------------------
.. levelshift_rest_without_dvdd.rst : level shifters rested late and wrong
.. ------------------------------------------------------------------------------

Level shifters without DVDD
===========================

The DVDD loss detector pulled its sense node up through three PMOS in series, two of them diode-connected and the third gated by DVDD. With DVDD gone the sense node could only rise by the current that three stacked thresholds with body effect let through, and at ss and -40 C these add up to nearly AVDD. Every shifter also rested with its output low, which is right for the enable but releases RST and PRE.

A scratch run of the supply-ramp cases on the previous cell (schematic, slow corner, DVDD falling from 1.08 V to 0 V over 2 us with EN high) showed both faults. The enable output fell through 1.5 V 21.6 us after DVDD started to fall, so the bias and the five op-amps stayed on that long, and with AVDD ramped alone the RST shifter output settled at 0 V.

The three shifters now share one detector in the levelshift cell. An always-on pull-up of four long PMOS in series (0.5 um by 150 um each), gated by DVDD, sets the sense node against a long NMOS gated by DVDD, so the rest time depends on no stacked threshold. With DVDD present the pull-up carries 22 nA at slow and 37 nA at fast, which is the cell's standing current. In a scratch run that ramped DVDD down and up over 100 us each, the detector let go at DVDD between 0.42 V (fast) and 0.66 V (slow, 3.6 V), and released the shifters again between 0.66 V and 0.81 V. Each channel has a rest device on either latch node, so the enable channel rests low and the RST and PRE channels rest high.

The supply-ramp bench (schematic, reltol 1e-4) now gives a rest time of 1.67 us at slow and 2.11 us at fast, and at most 2.13 us over 20 mismatch samples at each. Every output holds its power-down level before AVDD reaches 1.74 V, and with DVDD absent the shifters and bias cell draw 0.59 nA at slow and 8.9 nA at fast.
