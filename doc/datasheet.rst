.. ------------------------------------------------------------------------------
.. datasheet.rst : araleap channel filter datasheet
.. ------------------------------------------------------------------------------

=========================================
Araleap fifth-order SC channel filter
=========================================

1 Description
=============

Araleap is a fifth-order elliptic low-pass channel-select filter for the I path of a duty-cycled direct-conversion receiver. It is built as a leapfrog of five fully differential bilinear switched-capacitor integrators on SG13G2 thick-oxide devices, and it simulates a doubly terminated LC ladder with 10 % reflection. Capacitor ratios and the 8 MHz clock set the response, so no tuning is needed after enable.

The ladder prototype is prewarped for the 8 MHz clock. Its passband edge is 612 kHz with 0.044 dB ripple, and its stopband edge is 1.1 MHz with a 52 dB floor. Stages 1 and 5 are damped integrators that carry the source and load terminations (A. H. Nejadmalayeri, "CDMA Channel Selection Using Switched Capacitor Technique", MASc thesis, University of Waterloo, 2001, Sec. 2.5.4), and the bridging capacitors become unswitched couplings between stages k and k+2 (same thesis, Sec. 5.2).

2 Pins
======

The pins of the top cell are listed below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - sequencer supply
   * - AVSS
     - supply
     - 0 V
     - ground
   * - INP, INN
     - input
     - VCM +/- 0.25 V
     - differential input, sampled by stage 1
   * - OUTP, OUTN
     - output
     - VCM
     - differential output, valid at the end of either phase; at most 1 pF load per side
   * - CLK
     - input
     - AVDD CMOS, 8 MHz
     - filter clock
   * - EN
     - input
     - DVDD CMOS
     - enable, asynchronous; low is power-down
   * - READY
     - output
     - DVDD CMOS
     - high once the integrators are released

VCM is AVDD/2, made by a gated divider inside the cell.

3 Conditions of use
===================

EN must stay low until both supplies are in range. Without DVDD the level shifters rest in power-down, so AVDD alone draws only leakage.

The outputs must see at most 1 pF per side. Stage 5 drives them directly, and its settling and differential phase margin are simulated with that load. Its common-mode phase margin is not read yet.

The input is sampled at 8 MHz, so a tone within 612 kHz of any multiple of 8 MHz folds into the passband. Stage 1 samples its two input plates half a period apart, which attenuates a 7.7 MHz tone by about 21 dB at its 300 kHz alias (stopband bench) and a tone near 16 MHz hardly at all. The stage ahead of the filter must attenuate such tones by at least 36 dB.

4 Wake-up
=========

When EN rises the bias and the VCM divider start at once and the clock generator runs from the next CLK edge. The sequencer synchronises EN in two flops, then holds PRE for 6 clock cycles and RST for 18. While PRE is high the common-mode feedback capacitors are precharged, the outputs are held at VCM and the op-amp output stages are off. While RST is high every integrating capacitor is shorted. RST and PRE are retimed in the AVDD domain, so the release lands on the start of a phase 1. READY rises one cycle later.

5 Performance
=============

The table below gives the figures measured so far. Each names its bench and corner, and all come from the schematic with junction areas and estimated wire loads. No figure comes from an extracted layout or from the model yet.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
   * - Gain at 300 kHz, 100 mVpp
     - 0 +/- 0.5 dB
     - 0.019 dB
     - 0.024 dB
     - 0.014 dB
   * - Attenuation at 1.2 MHz
     - at least 36 dB
     - 56.5 dB
     - 56.3 dB
     - 56.8 dB
   * - Release after EN
     - at most 3 us
     - 2.40 us
     - 2.40 us
     - 2.40 us
   * - Output common mode at release
     - at most 10 mV
     - 1.4 mV
     - 9.5 mV
     - 1.2 mV
   * - Active power
     - at most 18 mW at typical
     - 14.5 mW
     - 9.9 mW
     - 21.4 mW
   * - Power-down current
     - at most 2 uA at fast
     -
     -
     - 0.034 uA
   * - Integrator settling error
     - at most 0.1 % at slow
     -
     - 0.014 % (-40 C), 0.008 % (85 C)
     -
   * - Differential phase margin, worst case
     - at least 45 deg
     - 69.3 deg
     - 72.2 deg
     - 66.2 deg

The corners are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, 85 C). The figures come from the sign-off run of one CI run on 2026-12-23. The common-mode phase margin and the passband ripple are not measured yet.
