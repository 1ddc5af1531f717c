.. ------------------------------------------------------------------------------
.. vcm_ripple_at_release.rst : output common mode missed its wake-up row
.. ------------------------------------------------------------------------------

Output common mode at release
=============================

The first wakeup run at the typical corner gave a common-mode error of 138 mV at release against the 10 mV row. Two causes were found in a copy of the deck that recorded VCM, the CMFB nodes and the outputs of stage 1.

VCM came from a 27 kOhm plus 27 kOhm divider with 2 pF of decoupling. Every phase 1 reconnects the right plates of the switched branches and the CMFB refresh capacitors to VCM, and VCM moved by about 100 mV with the phases and drifted while the integrators started after release. The output common modes followed it. The divider is now 8 kOhm plus 8 kOhm (about 0.2 mA at 3.3 V, which with the reference keeps the bias within its 0.25 mA budget at the typical corner) with 10 pF of decoupling (spice/bias.sp).

The deck also read the common mode exactly at the RST edge, which lands on the start of a phase 1, and again at an arbitrary instant 3 us later, so both readings carried switching transients. Both samples are now taken 2 ns before a CLK rising edge, at the end of phase 2, the last one before the release and the one 24 periods later (benches/wakeup.sp). With both changes the wakeup bench at the typical corner gave 6.1 mV, but the sign-off run gave 19.6 mV at the slow corner. There VCM rose by 12 mV after the release (1.498 V to 1.510 V) and every output common mode by 19 mV, because the charge that the right plates draw from VCM changes when the integrators leave reset. The divider was then halved again to 4 kOhm plus 4 kOhm (about 0.4 mA at 3.3 V, which puts the bias about 0.2 mA over its budget but keeps the active power at the typical corner under the specification's 18 mW). The wakeup bench at the slow corner then gave 9.5 mV, with VCM moving by 3.9 mV. The remaining 5.6 mV is the output common mode moving against VCM between reset and operation, which leaves little margin against the 10 mV row.
