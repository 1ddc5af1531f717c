.. ------------------------------------------------------------------------------
.. datasheet.rst : araleap channel filter datasheet
.. ------------------------------------------------------------------------------

=========================================
Araleap fifth-order SC channel filter
=========================================

1 Description
=============

Araleap is a fifth-order elliptic low-pass channel-select filter for the I path of a duty-cycled direct-conversion receiver. It is built as a leapfrog of five fully differential bilinear switched-capacitor integrators on SG13G2 thick-oxide (sg13_hv) devices, and it simulates a doubly terminated LC ladder with 10 % reflection. Capacitor ratios and the 8 MHz clock set the response, so no tuning is needed after enable.

The ladder prototype is prewarped for the 8 MHz clock. Its passband edge is 612 kHz with 0.044 dB ripple, and its stopband edge is 1.1 MHz with a 52 dB floor. Stages 1 and 5 are damped integrators that carry the source and load terminations (A. H. Nejadmalayeri, "CDMA Channel Selection Using Switched Capacitor Technique", MASc thesis, University of Waterloo, 2001, Sec. 2.5.4), and the bridging capacitors become unswitched couplings between stages k and k+2 (same thesis, Sec. 5.2). Every capacitor is built from 50 fF cap_cmim units.

Stage 1 samples the continuous input on its two plates half a clock period apart. Against the bilinear prototype this adds 0.045 dB at 300 kHz and 0.19 dB at 612 kHz, and it takes 0.76 dB from the attenuation at 1.2 MHz.

.. figure:: block_diagram.png

   Block diagram. The five integrators form the leapfrog, C2 and C4 are the bridging capacitors. Drawn by python/araleap/plots.py.

A constant-gm bias with start-up feeds the five op-amps and a gated divider makes VCM, which is AVDD/2. The clock generator makes the two non-overlapping phases and their early copies from CLK. The wake-up sequencer is synthesised logic on DVDD, and level shifters carry its outputs and EN into the AVDD domain.

2 Pins
======

The pins of the top cell are listed below, in the port order of the araleap subcircuit.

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
     - sequencer and level-shifter supply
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
     - differential output, valid at the end of either phase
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

An xschem symbol of the cell is xschem/araleap.sym. It netlists to the call ``x1 AVDD DVDD AVSS INP INN OUTP OUTN CLK EN READY araleap``, and the testbench includes the subcircuit itself. xschem/araleap_example.sch places it with every pin labelled.

3 Operating conditions
======================

The filter is specified under the conditions below. The corners of verification are typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -40 C, DVDD 1.08 V) and fast (ff, 3.6 V, 85 C, DVDD 1.32 V).

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Note
   * - AVDD
     - 3.0 to 3.6 V
     -
   * - DVDD
     - 1.08 to 1.32 V
     -
   * - Temperature
     - -40 to 85 C
     -
   * - CLK
     - 8 MHz, 50 % duty, AVDD swing
     - benches drive it through 50 Ohm with 1 ns edges
   * - Input common mode
     - VCM (AVDD/2)
     - see the note below
   * - Differential input
     - up to 0.25 V from VCM on each pin
     - benches drive each pin through 1 kOhm
   * - Output load
     - at most 1 pF per side
     - stage 5 drives the pins directly
   * - Anti-alias attenuation ahead of the filter
     - at least 36 dB within 612 kHz of every multiple of 8 MHz
     -
   * - EN
     - low until both supplies are in range
     -

The whole-filter benches drive the input pins about AVDD/2, the VCM of the divider: the source's common mode ramps with AVDD.

The outputs change in phase 2 and are settled again at the end of phase 1. Stage 5's settling and differential phase margin are simulated with the 1 pF load. Its common-mode phase margin was read in later runs (Sec. 4).

The input is sampled at 8 MHz, so a tone within 612 kHz of any multiple of 8 MHz folds into the passband. Stage 1 samples its two input plates half a period apart, which attenuates a 7.6 MHz tone by about 19 dB at its 400 kHz alias (stopband bench, -19.4 dB at typical in run A of Sec. 4) and a tone near 16 MHz hardly at all. That rejection depends on the interval from the p1e fall to the p2e fall, about 2.5 dB per ns, and so on the CLK duty cycle. The stopband bench prints the interval beside the alias (62.47 to 62.51 ns over the corners of runs G and I). The stage ahead of the filter must give the 36 dB itself.

EN is asynchronous and may rise at any phase of CLK. It must stay low until AVDD and DVDD are both in range. Without DVDD the level shifters rest in power-down, so AVDD alone draws only leakage. EN may fall during the wake-up count, and the count then restarts from the next rise.

4 Electrical characteristics
============================

The figures below come from the runs listed in this table. Every run simulated the whole filter or the named block at transistor level, except the model rows, which run the real-number model with parameters from block benches of the same corner and sample.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
     - View
   * - A
     - ``.ci/run`` on a clean clone of commit 81bba82 (2026-12-24), both sign-off configurations
     - extracted integrator; bias, clock generator and level shifters schematic with junction areas and estimated wire loads; model rows on the model
   * - G
     - ``.ci/run`` on a clean clone of commit 11e69e7 (2026-12-25), both sign-off configurations, with the passband bench's two tones and the settling read before the clock edge
     - as A
   * - H
     - ``.ci/run`` on a clean clone of commit 5e97857 (2026-12-25), both sign-off configurations, with the wake-up, clock generator, settling, noise, stability and THD decks at the tolerances and records of the design note "CI brought under an hour"
     - as A
   * - I
     - ``.ci/run`` on a clean clone of commit 4cc0111 (2026-12-25), both sign-off configurations, with the THD and stopband tones started after release and the gains read by a Hann-weighted fit (design note "Tone onset and Hann-weighted reads")
     - as A
   * - B
     - ``.ci/run`` on a clean clone of commit 3013297, with the schematic integrator
     - schematic
   * - D
     - response sweep of Sec. 5, ``signoff sim`` of benches/response.sp at typical
     - schematic
   * - E
     - wake-up record of Sec. 6, ``signoff sim`` of the wakeup bench at typical
     - schematic
   * - F
     - model sweep of Sec. 5 (``make model-sweep``), the model_ripple bench with its sweep at each corner, no mismatch
     - model, with parameters from the schematic blocks of that corner

The table gives every row of the specification with its limit and its figure at each corner. A blank cell means that the row does not name that corner.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - View and run
   * - Gain at 300 kHz, 100 mVpp beside a 500 kHz tone
     - 0 +/- 0.5 dB
     - 0.016 dB
     - 0.024 dB
     - 0.014 dB
     - extracted, I
   * - Attenuation at 1.2 MHz below passband
     - at least 36 dB
     - 56.89 dB
     - 56.18 dB
     - 57.27 dB
     - extracted, I
   * - Passband ripple, 20 to 580 kHz, capacitor mismatch
     - at most 0.5 dB, slow
     -
     - 0.213 to 0.219 dB over 20 samples
     -
     - model, G
   * - Integrator settling error, 400 mVpp step, -40 C and 85 C
     - at most 0.1 %, slow
     -
     - 0.00125 %, 0.00107 %
     -
     - extracted, H
   * - Same, schematic integrator
     -
     -
     - 0.014 %, 0.008 %
     -
     - schematic, B
   * - Release after EN
     - at most 3 us
     - 2.503 us
     - 2.503 us
     - 2.502 us
     - extracted, H
   * - Output common mode at release
     - at most 10 mV
     - 2.92 mV
     - 4.94 mV
     - 1.45 mV
     - extracted, H
   * - Bias current at release
     - at most 1 %
     - 9e-6 %
     - 2e-5 %
     - 2e-6 %
     - extracted, H
   * - Active power
     - at most 18 mW, typical
     - 14.40 mW
     - (9.78 mW)
     - (21.24 mW)
     - extracted, A
   * - Power-down supply current, sequencer cells included
     - at most 2 uA, fast
     -
     -
     - 0.376 uA
     - extracted, A
   * - Differential phase margin, -40 C and 85 C
     - at least 45 deg
     - 60.2, 60.3 deg
     - 63.9, 64.4 deg
     - 56.4, 56.1 deg
     - extracted, A
   * - Common-mode phase margin, -40 C and 85 C
     - at least 45 deg
     - 65.3, 64.7 deg
     - 67.1, 66.6 deg
     - 63.2, 62.5 deg
     - extracted, A
   * - Bias start-up to 1 %
     - at most 2 us
     - 0.125 us
     - 0.134 us
     - 0.118 us
     - schematic, A
   * - Model against transistors, gain at 300 kHz
     - at most 0.3 dB
     - 0.006 dB
     - 0.014 dB
     - 0.004 dB
     - model and extracted, I
   * - Model against transistors, gain at 500 kHz
     - at most 0.1 dB
     - 0.008 dB
     - 0.018 dB
     - 0.007 dB
     - model and extracted, I
   * - Sequencer bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL, A
   * - Sequencer flow slack at slow and fast, violations
     - at least 0 ns, 0
     - 0.42 ns, 0.14 ns, 0
     -
     -
     - routed netlist, A
   * - In-band output noise (stretch, estimate from .noise)
     - at most 300 uVrms
     - 188 uVrms
     - 156 uVrms
     - 220 uVrms
     - extracted, H
   * - THD, 400 mVpp at 100 kHz (stretch)
     - at most -50 dB, typical
     - -96.7 dB
     -
     -
     - extracted, I

Figures in parentheses lie at corners that the row does not hold. Every row is met with the extracted integrator in the whole filter. The settling error of run A (0.191 % and 0.182 %) was read inside the kick of the clock edge, and run G reads every output 1 ns before the early phase leaves its rail.

5 Frequency response
====================

The response was read on transistors at the typical corner from 12 tones between 100 kHz and 3 MHz, three tones in each of four whole-filter transients (run D). Each tone is a whole multiple of 100 kHz, and no harmonic up to the fifth or intermodulation product up to the third order of a set lands on another of its tones after folding at 8 MHz. Tones below 750 kHz are 100 mVpp and the others 400 mVpp. Each gain is the tone at the output over the same tone at the source, both sampled 2 ns before each CLK fall over the last 10 us of a 27.1 us run.

.. figure:: response.png

   Response from 20 kHz to 4 MHz. Points: transistors at typical, run D on the schematic. Lines: the model at each corner, run F. The model's mismatch spread was not recorded.

.. figure:: passband.png

   Passband from 20 to 700 kHz, same sources as the figure above.

The table below gives each tone of run D beside the model at typical (run F) and the synthesis response.

.. list-table::
   :header-rows: 1

   * - Tone
     - Transistors, typical
     - Model, typical
     - Synthesis
     - Transistors less model
   * - 100 kHz
     - -0.026 dB
     - -0.031 dB
     - -0.015 dB
     - +0.004 dB
   * - 200 kHz
     - -0.032 dB
     - -0.039 dB
     - -0.023 dB
     - +0.007 dB
   * - 300 kHz
     - 0.019 dB
     - 0.010 dB
     - 0.023 dB
     - +0.009 dB
   * - 400 kHz
     - 0.086 dB
     - 0.073 dB
     - 0.080 dB
     - +0.013 dB
   * - 500 kHz
     - 0.102 dB
     - 0.086 dB
     - 0.084 dB
     - +0.017 dB
   * - 600 kHz
     - 0.206 dB
     - 0.185 dB
     - 0.174 dB
     - +0.021 dB
   * - 700 kHz
     - -2.588 dB
     - -2.611 dB
     - -2.886 dB
     - +0.023 dB
   * - 800 kHz
     - -12.551 dB
     - -12.571 dB
     - -13.073 dB
     - +0.020 dB
   * - 1 MHz
     - -33.982 dB
     - -33.958 dB
     - -34.995 dB
     - -0.024 dB
   * - 1.2 MHz
     - -56.855 dB
     - -57.533 dB
     - -54.324 dB
     - +0.678 dB
   * - 2 MHz
     - -51.172 dB
     - -52.095 dB
     - -51.890 dB
     - +0.923 dB
   * - 3 MHz
     - -46.581 dB
     - -47.775 dB
     - -47.627 dB
     - +1.194 dB

Up to 600 kHz the transistors follow the synthesis within 0.04 dB, and the five tones from 100 to 500 kHz span 0.135 dB. Above the band edge the transistor response lies slightly higher in frequency than the synthesis. The model, which carries each integrator's finite gain and settling error and the capacitor arrays as read from the netlist, follows the transistors within 0.025 dB up to 1 MHz. In the stopband the transistors lie 0.7 to 1.2 dB above the model. The 1.2 MHz tone sits close to the first transmission zero (1.14 MHz in the synthesis), so a small shift of the zero moves its figure by several dB. It lies 56.87 dB below the 300 kHz gain.

Run D ran benches/response.sp with ``--at tone_set=1,2,3,4`` on the schematic (``make response-sweep``), with gear integration at reltol 1e-3, the estimated wire loads of the shifted enable lines and the input common mode at VCM. Each transient took 1417 to 1534 CPU-seconds. An earlier sweep with the same tones, run before the enable-line loads and with the input pins about 0 V, gave every gain within 0.014 dB of these. A copy of the first tone set of that earlier sweep with reltol halved to 5e-4 moved its three gains by 0.0001 dB (100 kHz), 0.0001 dB (600 kHz) and 0.002 dB (1 MHz).

6 Wake-up
=========

When EN rises the bias and the VCM divider start at once and the clock generator runs from the next CLK edge. The sequencer synchronises EN in two flops, then holds PRE for 6 clock cycles and RST for 18. While PRE is high the common-mode feedback capacitors are precharged, the outputs are held at VCM and the op-amp output stages are off. While RST is high every integrating capacitor is shorted. RST and PRE are retimed in the AVDD domain, so the release lands on the start of a phase 1. READY follows the release by half a clock period.

.. figure:: wakeup.png

   Wake-up at typical, run E. Top: output common mode. Middle: its distance from the settled value at the end of each phase 2, with the 10 mV band of the specification shaded and values beyond 40 mV cut off. Bottom: EN, the retimed RST inside the cell, and READY.

Run E is one ``signoff sim signoff/araleap.toml wakeup --corner tt`` on the schematic, with the sequencer as the kit's standard cells and EN rising just after a CLK fall (126 ns). It released the integrators 2.503 us after EN and raised READY at 2.562 us. The output common mode at release was 3.40 mV from its settled value (worst stage 3), and the bias current 5e-6 % from its own.

7 Power-down
============

While EN is low every current source is off, the VCM divider is open, the clock is gated at the input of the clock generator and READY is low. The outputs and the integrator nodes float. The bench holds EN high in operation, drops it mid-count and again after filtering, and reads each supply's current after the floating nodes have settled. The supply current at the fast corner and 85 C is 0.376 uA (run A), with the sequencer's standard cells at transistor level, which draw about 0.37 uA of it.

8 Noise and distortion
======================

ngspice has no periodic noise analysis, and its devices are silent in a transient. The in-band output noise is therefore an estimate. Each phase's network is analysed with .noise, and the two are combined as a sampled estimate. The estimate is 188 uVrms at typical, 156 uVrms at slow and 220 uVrms at fast (run H), against the stretch limit of 300 uVrms.

The total harmonic distortion of a 400 mVpp tone at 100 kHz is -96.7 dB at typical (run I). Its harmonics lie near -95 dBc, where the simulator's own error is of about the same size, so the figure is known to about 2 dB. A copy of the deck run with reltol halved read -94.5 dB over the same record. The tone starts after the integrators' release and rises smoothly, and the record starts 10.5 us after release, when the ringing that the release kicks off no longer moves the harmonics by more than about a decibel. The earlier figure of -92.1 dB (run H) read a tone that ran from t = 0 and held part of its start transient (design note "Tone onset and Hann-weighted reads").
