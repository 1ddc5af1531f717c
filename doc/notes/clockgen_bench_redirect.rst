.. ------------------------------------------------------------------------------
.. clockgen_bench_redirect.rst : clockgen bench lost its retiming count
.. ------------------------------------------------------------------------------

Clockgen bench comparisons read as redirections
===============================================

In an ngspice control line outside if and while, > and < redirect output. The clockgen bench wrote let high = v(rst) > vm and mean(time < 600e-9), so ngspice wrote a file named vm and read no vector, the retiming crossings printed 0 and the count of extra crossings was never checked. The first run through signoff (typical corner, schematic) stopped on the invalid vectors, which showed it.

The comparisons now use gt and lt, and the same run counts 20 retimed steps on RST and PRE, as the stimulus places them. A missing edge now ends the run instead of being printed as a count beside the figures.
