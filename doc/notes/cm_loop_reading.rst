.. ------------------------------------------------------------------------------
.. cm_loop_reading.rst : common-mode loop gain read at 180 degrees
.. ------------------------------------------------------------------------------

Common-mode loop read at 180 degrees
====================================

The stability bench breaks the common-mode loop at the CMFB sense node by double injection, as it breaks the differential loop at the virtual grounds. The differential readings are sound, at least 66 degrees in every case. Every common-mode case instead reads 51 dB and 180 degrees at 1 Hz, with the phase rising towards one 0 dB crossing near 30 MHz, so the deck prints no common-mode margin and the row stays open.

The operating point of every case is within 1.4 mV of VCM, and the wake-up transients settle the common mode at every corner, so the loop itself is not taken to be unstable. The suspected cause is the second common-mode path from the outputs to the op-amp inputs, through the reset switch in reset and through the bench's DC paths to the virtual grounds in the other phases. That path has positive gain through the input pair's tail, and a break at the sense node leaves it inside the amplifier. A reading that cuts every common-mode path at once, at the op-amp outputs, has not been built.
