.. ------------------------------------------------------------------------------
.. input_common_mode_in_benches.rst : whole-filter inputs driven about 0 V
.. ------------------------------------------------------------------------------

Whole-filter inputs driven about 0 V
====================================

The harness gave the input sources their common mode only as a DC value (``dc {vdd/2} sin(0 ...)``). Every whole-filter deck starts with ``uic`` and no operating point, and a transient uses the offset of the sine, which was 0 V. The samples of the slow passband run showed INP and INN swinging 25 mV about 0 V. Every whole-filter figure recorded before this note was therefore made with the input common mode at AVSS, not at VCM as the operating conditions state. Stage 1's transmission gates passed it, and the fully differential integrators rejected most of it, which is why no figure looked wrong.

The tone sources now ride on a common-mode source that ramps with AVDD to AVDD/2 (benches/harness.sp). The figures of the sign-off run in the README come from the corrected harness. The response sweep of the datasheet (run D) was made before the correction.
