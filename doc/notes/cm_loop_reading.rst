.. ------------------------------------------------------------------------------
.. cm_loop_reading.rst : common-mode loop gain read at 180 degrees
.. ------------------------------------------------------------------------------

Common-mode loop read at 180 degrees
====================================

The CMFB senses the output common mode on its sense capacitors and drives the gate of xmn_cm in the op-amp, whose current sets the first-stage loads. The integrator brings the CMFB output (cmfb) and the op-amp's control input (cmctl) out as two ports, which the top cell joins, and the stability bench reads the common-mode margin in every frozen-phase case of stages 1, 2 and 5.

The first bench injected at the CMFB sense node by double injection and read every case at 53 dB and 180 degrees at 1 Hz, with one 0 dB crossing near 30 MHz, so it printed no common-mode margin (stability bench, tt, schematic). A break between the two ports by Tian's method, a series voltage and a shunt current at cmctl, gave the same picture: 50.9 dB and 180 degrees at 1 Hz in all twelve cases (stability bench, tt, 27 C, schematic).

The cause is a second common-mode loop that neither break cuts. A rise of the output common mode lifts the virtual grounds through the integrating capacitors, the reset switches and the bench's DC paths. The PMOS tail then gives the input pair less current through its output resistance, the folding cascodes pull the first-stage outputs down, and the output stage pushes the outputs up. This inner loop is positive and reads 36 to 42 dB at low frequency (tt, -40 and 85 C), crossing 0 dB near 100 kHz. With the control input held it is unstable alone, so any break that leaves it closed sees a loop gain that starts at 180 degrees, although the closed circuit settles (wakeup bench). In a copy of the bench that held the virtual grounds at AC ground, which cuts the inner loop, the same break read 57 to 83 degrees. The loop is not broken in the circuit, so no size was changed.

The bench now reads both paths together. Tian's method gives the loop gain T_break at the port break with the inner loop closed, and double injection between the virtual grounds and the outputs gives the inner loop gain L with the control input held. 1 + T = (1 + T_break)(1 + L) is the return difference of both paths, as a break at the output common mode would give it. It starts near 90 dB with negative feedback and crosses 0 dB once, between 19 and 36 MHz in the runs below. The method matches the closed form of a two-loop test circuit (tests/cases/two_loops.sp) within 1.5 % and 0.4 degrees.

Two details of the bench follow from the slow corner. Newton and gmin stepping fail there on the frozen phases, so every operating point is a 30 us transient from zero, and nothing in the bench may keep a state that such a transient cannot settle. The double injection therefore drives currents into the virtual grounds and the outputs instead of a voltage through 1 F, and the hold of the control input is made by adding the multiple of the series-source run that brings v(cmctl) to zero. Against Newton operating points at the typical corner the margins move by under 0.01 degrees. The CMFB output gets its DC level through 4.7 MOhm, whose corner with the sense capacitors lies more than two decades below the lowest crossover.

The minimum margins of the twelve cases are given below (stability bench). The typical rows are on the schematic. The slow and fast rows are on the extracted integrator, which the configuration took up while these runs were made, and the schematic at slow and -40 C gave 73.7 and 72.8 degrees.

============  =========  ==============  ==============  =================  =================
corner        view       differential    differential    common mode        common mode
                         -40 C (deg)     85 C (deg)      -40 C (deg)        85 C (deg)
============  =========  ==============  ==============  =================  =================
tt            schematic  71.6            69.8            70.5               69.4
slow          extracted  68.6            68.1            68.2               67.5
fast          extracted  not run         57.4            not run            63.0
============  =========  ==============  ==============  =================  =================

The deck gives no figure for a case without an operating point within 10 mV of its targets or without a single 0 dB crossing from negative feedback, and then prints no minimum either. It also prints the inner loop gain and the phase of T_break at 1 Hz for each case.
