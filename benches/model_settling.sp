* ------------------------------------------------------------------------------
* model_settling.sp : settling of every stage at the end of both phases
* ------------------------------------------------------------------------------
* The five integrators run from one clock generator and one bias cell, each
* with its own capacitors and loaded by the arrays that its output drives in
* the filter's top cell. The branches that take a neighbour's output in the
* filter take a 400 mVpp differential step instead, through 1 kOhm per side,
* all in one orientation so that their charges add. One long phase 2 and then
* one long phase 1 give the settled levels. The deck only writes the
* waveforms; the model's parameter reader reads them with araleap.settling,
* every output 1 ns before the early phase leaves its rail.

* Three normal cycles after a release at 300 ns keep the deck cheap. The errors
* still fall with a longer warm-up (design note "Per-stage gain and settling
* in the real-number model", Sec. 3), so these read high, which moves the
* model's ripple by under 0.001 dB. A 150 ns stretch with 1 ns steps took a
* quarter less CPU time, but in the clean-clone run of ca56e22 it stopped at
* slow, sample 2, with "timestep too small" at 12.7 ns (trouble at en), so the
* deck keeps a 200 ns stretch and 0.5 ns steps.
.param step_vpp=0.4
.param stretch_s=200n
.param normal_cycles=3
.param release_s=300n

* Stretched phase 2 starts on clock rise number normal_cycles + 1, and the
* stretched phase 1 follows it.
.param t_rise   = {62.5n + 125n*normal_cycles}
.param t_fall   = {t_rise + 62.5n + stretch_s}
.param t_resume = {t_fall + 62.5n + stretch_s}
.param t_step   = {t_rise - 47.5n}
.param t_stop   = {t_resume + 100n}

.csparam t_stop={t_stop}

.include ../spice/capacitors.sp
* reltol 1e-3 moved no error by more than 0.00002 % against 1e-4 at slow and
* halves the run, which the model's ripple pays twenty times
.option method=gear reltol=1e-3 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The run starts from zero with uic because the non-overlap latch has no clean
* operating point at the slow corner.
vavdd avdd 0 pwl(0 0 40n {vdd})
vdvdd dvdd 0 pwl(0 0 40n {dvdd})
vavss avss 0 0
vrest rest 0 {vdd/2}

* ------------------------------------------------------------------------------
* Enable, reset and precharge at AVDD level, 1 kOhm each
* ------------------------------------------------------------------------------
ven_src  en_src  0 pwl(0 0 60n 0 61n {vdd})
venb_src enb_src 0 pwl(0 0 40n {vdd} 60n {vdd} 61n 0)
vrst_src rst_src 0 pwl(0 0 40n {vdd} {release_s} {vdd} {release_s + 1n} 0)
vpre_src pre_src 0 pwl(0 0 40n {vdd} 150n {vdd} 151n 0)
ren  en_src  en     1k
renb enb_src enb    1k
rrst rst_src rst_in 1k
rpre pre_src pre_in 1k

* ------------------------------------------------------------------------------
* Clock through 50 Ohm with one long phase 2 and one long phase 1
* ------------------------------------------------------------------------------
* Phase 2 runs while clk is high. Three sources in series give the normal
* cycles, the two stretched phases and the cycles after them.
vclock_a clock_a 0       pulse(0 {vdd} 62n 1n 1n 61.5n 125n {normal_cycles})
vclock_b clock_b clock_a pwl(0 0 {t_rise - 0.5n} 0 {t_rise + 0.5n} {vdd} {t_fall - 0.5n} {vdd} {t_fall + 0.5n} 0)
vclock_c clock_c clock_b pulse(0 {vdd} {t_resume - 0.5n} 1n 1n 61.5n 125n)
rclock   clock_c clk 50

xclock clk en rst_in pre_in p1 p1b p2 p2b p1e p2e rst rstb pre preb clkd dvdd avdd avss clockgen
cclkd clkd 0 20f

* estimated wire loads of the phase lines; the summing nodes and outputs carry
* the wires of the extracted integrator
cwp1  p1   avss 200f
cwp1b p1b  avss 200f
cwp2  p2   avss 200f
cwp2b p2b  avss 200f
cwp1e p1e  avss 150f
cwp2e p2e  avss 150f

* ------------------------------------------------------------------------------
* Bias, one line a stage
* ------------------------------------------------------------------------------
xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss bias

* ------------------------------------------------------------------------------
* Differential step, 400 mVpp, arriving in the phase 1 before the long phase 2
* ------------------------------------------------------------------------------
* Every driven branch has its own 1 kOhm per side. The couplings' far plates
* rest at VCM behind 1 kOhm per side, as a neighbour output that holds still.
vstep_p step_p 0 pwl(0 {vdd/2 - step_vpp/4} {t_step} {vdd/2 - step_vpp/4} {t_step + 1n} {vdd/2 + step_vpp/4})
vstep_n step_n 0 pwl(0 {vdd/2 + step_vpp/4} {t_step} {vdd/2 + step_vpp/4} {t_step + 1n} {vdd/2 - step_vpp/4})

* ------------------------------------------------------------------------------
* Stage 1: input and from2 branches on the step, damping on its own output,
* coupling from stage 3 at rest; loaded by stage 2's from1 and stage 3's
* couple1
* ------------------------------------------------------------------------------
rs11p step_n s11p 1k
rs11n step_p s11n 1k
rs13p step_n s13p 1k
rs13n step_p s13n 1k
rc13p rest c13p 1k
rc13n rest c13n 1k
xint1 vg1p vg1n o1p o1n
+ s11p s11n a11p a11n b11p b11n
+ o1p o1n a12p a12n b12p b12n
+ s13p s13n a13p a13n b13p b13n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias1 en enb cm1 cm1 vcm avdd avss integrator
xc1ip vg1p o1n avss cap1_int
xc1in vg1n o1p avss cap1_int
xc11p b11p a11p avss cap1_input
xc11n b11n a11n avss cap1_input
xc12p b12p a12p avss cap1_damping
xc12n b12n a12n avss cap1_damping
xc13p b13p a13p avss cap1_from2
xc13n b13n a13n avss cap1_from2
xc1c3p vg1p c13p avss cap1_couple3
xc1c3n vg1n c13n avss cap1_couple3
xl1_2from1p avss o1p avss cap2_from1
xl1_2from1n avss o1n avss cap2_from1
xl1_3couple1p avss o1p avss cap3_couple1
xl1_3couple1n avss o1n avss cap3_couple1

* ------------------------------------------------------------------------------
* Stage 2: from1 and from3 branches on the step; loaded by stage 1's from2 and
* stage 3's from2
* ------------------------------------------------------------------------------
rs21p step_n s21p 1k
rs21n step_p s21n 1k
rs22p step_n s22p 1k
rs22n step_p s22n 1k
xint2 vg2p vg2n o2p o2n
+ s21p s21n a21p a21n b21p b21n
+ s22p s22n a22p a22n b22p b22n
+ vcm vcm a23p a23n b23p b23n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias2 en enb cm2 cm2 vcm avdd avss integrator
xc2ip vg2p o2n avss cap2_int
xc2in vg2n o2p avss cap2_int
xc21p b21p a21p avss cap2_from1
xc21n b21n a21n avss cap2_from1
xc22p b22p a22p avss cap2_from3
xc22n b22n a22n avss cap2_from3
xl2_1from2p avss o2p avss cap1_from2
xl2_1from2n avss o2n avss cap1_from2
xl2_3from2p avss o2p avss cap3_from2
xl2_3from2n avss o2n avss cap3_from2

* ------------------------------------------------------------------------------
* Stage 3: from2 and from4 branches on the step, couplings from stages 1 and 5
* at rest; loaded by stage 1's couple3, stage 2's from3, stage 4's from3 and
* stage 5's couple3
* ------------------------------------------------------------------------------
rs31p step_n s31p 1k
rs31n step_p s31n 1k
rs32p step_n s32p 1k
rs32n step_p s32n 1k
rc31p rest c31p 1k
rc31n rest c31n 1k
rc35p rest c35p 1k
rc35n rest c35n 1k
xint3 vg3p vg3n o3p o3n
+ s31p s31n a31p a31n b31p b31n
+ s32p s32n a32p a32n b32p b32n
+ vcm vcm a33p a33n b33p b33n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias3 en enb cm3 cm3 vcm avdd avss integrator
xc3ip vg3p o3n avss cap3_int
xc3in vg3n o3p avss cap3_int
xc31p b31p a31p avss cap3_from2
xc31n b31n a31n avss cap3_from2
xc32p b32p a32p avss cap3_from4
xc32n b32n a32n avss cap3_from4
xc3c1p vg3p c31p avss cap3_couple1
xc3c1n vg3n c31n avss cap3_couple1
xc3c5p vg3p c35p avss cap3_couple5
xc3c5n vg3n c35n avss cap3_couple5
xl3_1couple3p avss o3p avss cap1_couple3
xl3_1couple3n avss o3n avss cap1_couple3
xl3_2from3p avss o3p avss cap2_from3
xl3_2from3n avss o3n avss cap2_from3
xl3_4from3p avss o3p avss cap4_from3
xl3_4from3n avss o3n avss cap4_from3
xl3_5couple3p avss o3p avss cap5_couple3
xl3_5couple3n avss o3n avss cap5_couple3

* ------------------------------------------------------------------------------
* Stage 4: from3 and from5 branches on the step; loaded by stage 3's from4 and
* stage 5's from4
* ------------------------------------------------------------------------------
rs41p step_n s41p 1k
rs41n step_p s41n 1k
rs42p step_n s42p 1k
rs42n step_p s42n 1k
xint4 vg4p vg4n o4p o4n
+ s41p s41n a41p a41n b41p b41n
+ s42p s42n a42p a42n b42p b42n
+ vcm vcm a43p a43n b43p b43n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias4 en enb cm4 cm4 vcm avdd avss integrator
xc4ip vg4p o4n avss cap4_int
xc4in vg4n o4p avss cap4_int
xc41p b41p a41p avss cap4_from3
xc41n b41n a41n avss cap4_from3
xc42p b42p a42p avss cap4_from5
xc42n b42n a42n avss cap4_from5
xl4_3from4p avss o4p avss cap3_from4
xl4_3from4n avss o4n avss cap3_from4
xl4_5from4p avss o4p avss cap5_from4
xl4_5from4n avss o4n avss cap5_from4

* ------------------------------------------------------------------------------
* Stage 5: from4 branch on the step, damping on its own output, coupling from
* stage 3 at rest; loaded by stage 3's couple5, stage 4's from5 and 1 pF per
* side at the pins
* ------------------------------------------------------------------------------
rs51p step_n s51p 1k
rs51n step_p s51n 1k
rc53p rest c53p 1k
rc53n rest c53n 1k
xint5 vg5p vg5n o5p o5n
+ s51p s51n a51p a51n b51p b51n
+ o5p o5n a52p a52n b52p b52n
+ vcm vcm a53p a53n b53p b53n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias5 en enb cm5 cm5 vcm avdd avss integrator
xc5ip vg5p o5n avss cap5_int
xc5in vg5n o5p avss cap5_int
xc51p b51p a51p avss cap5_from4
xc51n b51n a51n avss cap5_from4
xc52p b52p a52p avss cap5_damping
xc52n b52n a52n avss cap5_damping
xc5c3p vg5p c53p avss cap5_couple3
xc5c3n vg5n c53n avss cap5_couple3
xl5_3couple5p avss o5p avss cap3_couple5
xl5_3couple5n avss o5n avss cap3_couple5
xl5_4from5p avss o5p avss cap4_from5
xl5_4from5n avss o5n avss cap4_from5
cpin5p o5p avss 1p
cpin5n o5n avss 1p

.control
save p1e p2e o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n
tran 0.1n $&t_stop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt p1e p2e o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n
.endc
.end
