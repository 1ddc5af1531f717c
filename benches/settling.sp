* ------------------------------------------------------------------------------
* settling.sp : end-of-phase settling error of stages 1 and 5
* ------------------------------------------------------------------------------

.param step_vpp=0.4
.param stretch_s=1u
.param normal_cycles=12
.param release_s=1.2u

* Stretched phase 2 starts on clock rise number normal_cycles + 1.
.param t_rise   = {62.5n + 125n*normal_cycles}
.param t_fall   = {t_rise + 62.5n + stretch_s}
.param t_resume = {t_fall + 62.5n + stretch_s}
.param t_step   = {t_rise - 47.5n}
.param t_stop   = {t_resume + 375n}

.csparam t_rise={t_rise} t_fall={t_fall} t_resume={t_resume} t_stop={t_stop}
.csparam stretch_s={stretch_s}

.include ../spice/capacitors.sp
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* The run starts from zero with uic because the non-overlap latch has no clean
* operating point at the slow corner.
vavdd avdd 0 pwl(0 0 40n {vdd})
vdvdd dvdd 0 pwl(0 0 40n {dvdd})
vavss avss 0 0

* ------------------------------------------------------------------------------
* Enable, reset and precharge at AVDD level, 1 kOhm each
* ------------------------------------------------------------------------------
ven_src  en_src  0 pwl(0 0 100n 0 101n {vdd})
venb_src enb_src 0 pwl(0 0 40n {vdd} 100n {vdd} 101n 0)
vrst_src rst_src 0 pwl(0 0 40n {vdd} {release_s} {vdd} {release_s + 1n} 0)
vpre_src pre_src 0 pwl(0 0 40n {vdd} 500n {vdd} 501n 0)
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

* estimated wire loads of the phase lines
cwp1  p1  avss 200f
cwp1b p1b avss 200f
cwp2  p2  avss 200f
cwp2b p2b avss 200f
cwp1e p1e avss 150f
cwp2e p2e avss 150f

* The summing nodes and outputs carry no estimated load: signoff simulates the
* extracted integrator, whose netlist holds the wires of the drawn cell.

* ------------------------------------------------------------------------------
* Bias and VCM
* ------------------------------------------------------------------------------
xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss bias

* ------------------------------------------------------------------------------
* Differential step, 400 mVpp, 1 kOhm per side into each stage
* ------------------------------------------------------------------------------
vstep_p step_p 0 pwl(0 {vdd/2 - step_vpp/4} {t_step} {vdd/2 - step_vpp/4} {t_step + 1n} {vdd/2 + step_vpp/4})
vstep_n step_n 0 pwl(0 {vdd/2 + step_vpp/4} {t_step} {vdd/2 + step_vpp/4} {t_step + 1n} {vdd/2 - step_vpp/4})
rin1p step_p s1p 1k
rin1n step_n s1n 1k
rin5p step_p s5p 1k
rin5n step_n s5n 1k

* ------------------------------------------------------------------------------
* Stage 1 with its own capacitors
* ------------------------------------------------------------------------------
xint1 vg1p vg1n o1p o1n
+ s1n s1p a11p a11n b11p b11n
+ o1p o1n a12p a12n b12p b12n
+ o2p o2n a13p a13n b13p b13n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias1 en enb cm1 cm1 vcm avdd avss integrator
xc1ip vg1p o1n avss cap1_int
xc1in vg1n o1p avss cap1_int
xc11p b11p a11p avss cap1_input
xc11n b11n a11n avss cap1_input
xc12p b12p a12p avss cap1_damping
xc12n b12n a12n avss cap1_damping
xc13p b13p a13p avss cap1_from2
xc13n b13n a13n avss cap1_from2
xc14p vg1p o3p avss cap1_couple3
xc14n vg1n o3n avss cap1_couple3

* ------------------------------------------------------------------------------
* Stage 2 as the load of stage 1
* ------------------------------------------------------------------------------
* Stages 2, 3 and 4 are held in reset, so their virtual grounds stay put while
* their branches switch on the outputs of stages 1 and 5 as in the filter.
xint2 vg2p vg2n o2p o2n
+ o1n o1p a21p a21n b21p b21n
+ o3p o3n a22p a22n b22p b22n
+ vcm vcm a23p a23n b23p b23n
+ p1 p1b p2 p2b p1e p2e avdd avss pre preb ibias2 en enb cm2 cm2 vcm avdd avss integrator
xc2ip vg2p o2n avss cap2_int
xc2in vg2n o2p avss cap2_int
xc21p b21p a21p avss cap2_from1
xc21n b21n a21n avss cap2_from1
xc22p b22p a22p avss cap2_from3
xc22n b22n a22n avss cap2_from3

* ------------------------------------------------------------------------------
* Stage 3, coupling loads of stages 1 and 5
* ------------------------------------------------------------------------------
xint3 vg3p vg3n o3p o3n
+ vcm vcm a31p a31n b31p b31n
+ vcm vcm a32p a32n b32p b32n
+ vcm vcm a33p a33n b33p b33n
+ p1 p1b p2 p2b p1e p2e avdd avss pre preb ibias3 en enb cm3 cm3 vcm avdd avss integrator
xc3ip vg3p o3n avss cap3_int
xc3in vg3n o3p avss cap3_int
xc33p vg3p o1p avss cap3_couple1
xc33n vg3n o1n avss cap3_couple1
xc34p vg3p o5p avss cap3_couple5
xc34n vg3n o5n avss cap3_couple5

* ------------------------------------------------------------------------------
* Stage 4 as the load of stage 5
* ------------------------------------------------------------------------------
xint4 vg4p vg4n o4p o4n
+ vcm vcm a41p a41n b41p b41n
+ o5p o5n a42p a42n b42p b42n
+ vcm vcm a43p a43n b43p b43n
+ p1 p1b p2 p2b p1e p2e avdd avss pre preb ibias4 en enb cm4 cm4 vcm avdd avss integrator
xc4ip vg4p o4n avss cap4_int
xc4in vg4n o4p avss cap4_int
xc42p b42p a42p avss cap4_from5
xc42n b42n a42n avss cap4_from5

* ------------------------------------------------------------------------------
* Stage 5 with its own capacitors and 1 pF per side at the pins
* ------------------------------------------------------------------------------
xint5 vg5p vg5n o5p o5n
+ s5n s5p a51p a51n b51p b51n
+ o5p o5n a52p a52n b52p b52n
+ vcm vcm a53p a53n b53p b53n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias5 en enb cm5 cm5 vcm avdd avss integrator
xc5ip vg5p o5n avss cap5_int
xc5in vg5n o5p avss cap5_int
xc51p b51p a51p avss cap5_from4
xc51n b51n a51n avss cap5_from4
xc52p b52p a52p avss cap5_damping
xc52n b52n a52n avss cap5_damping
xc53p vg5p o3p avss cap5_couple3
xc53n vg5n o3n avss cap5_couple3
cpinp o5p 0 1p
cpinn o5n 0 1p

.control
save p1e p2e o1p o1n o5p o5n rst
tran 0.1n $&t_stop 0 0.5n uic

* ------------------------------------------------------------------------------
* Phase edges
* ------------------------------------------------------------------------------
* Every edge is read where the early phase crosses half the supply, because
* the virtual-ground switches open on the early phases.
meas tran avdd_high max p1e from=1u to=1.4u
let half = avdd_high/2
let t_before = t_rise - 150n
let t_prior = t_rise - 100n
let t_edge = t_rise - 20n
let t_long2 = t_rise + 100n
let t_long1 = t_fall - 10n
let t_after = t_resume - 10n

* normal phase widths, one cycle before the step
meas tran t2_open  when p2e=$&half rise=1 td=$&t_before
meas tran t2_close when p2e=$&half fall=1 td=$&t_before
meas tran t1_open  when p1e=$&half rise=1 td=$&t_prior
meas tran t1_close when p1e=$&half fall=1 td=$&t_prior
let width2 = t2_close - t2_open
let width1 = t1_close - t1_open

* long phase 2, then long phase 1
meas tran t2_long_open  when p2e=$&half rise=1 td=$&t_edge
meas tran t2_long_close when p2e=$&half fall=1 td=$&t_long2
meas tran t1_long_open  when p1e=$&half rise=1 td=$&t_long1
meas tran t1_long_close when p1e=$&half fall=1 td=$&t_after
let t2_normal_end = t2_long_open + width2
let t1_normal_end = t1_long_open + width1
let long2 = t2_long_close - t2_long_open
let long1 = t1_long_close - t1_long_open

* ------------------------------------------------------------------------------
* Stage outputs at the phase ends
* ------------------------------------------------------------------------------
let out1 = o1p - o1n
let out5 = o5p - o5n
meas tran out1_before   find out1 at=$&t1_close
meas tran out1_normal2  find out1 at=$&t2_normal_end
meas tran out1_settled2 find out1 at=$&t2_long_close
meas tran out1_normal1  find out1 at=$&t1_normal_end
meas tran out1_settled1 find out1 at=$&t1_long_close
meas tran out5_before   find out5 at=$&t1_close
meas tran out5_normal2  find out5 at=$&t2_normal_end
meas tran out5_settled2 find out5 at=$&t2_long_close
meas tran out5_normal1  find out5 at=$&t1_normal_end
meas tran out5_settled1 find out5 at=$&t1_long_close

* ------------------------------------------------------------------------------
* Errors against the output step of the long phase 2
* ------------------------------------------------------------------------------
let step1 = abs(out1_settled2 - out1_before)
let step5 = abs(out5_settled2 - out5_before)
let stage1_phase2_error_pct = 100*abs(out1_normal2 - out1_settled2)/step1
let stage1_phase1_error_pct = 100*abs(out1_normal1 - out1_settled1)/step1
let stage5_phase2_error_pct = 100*abs(out5_normal2 - out5_settled2)/step5
let stage5_phase1_error_pct = 100*abs(out5_normal1 - out5_settled1)/step5
let errors = vector(4)
let errors[0] = stage1_phase2_error_pct
let errors[1] = stage1_phase1_error_pct
let errors[2] = stage5_phase2_error_pct
let errors[3] = stage5_phase1_error_pct

* A figure is printed only when every edge was found where the clock puts it
* and each stage stepped by at least a quarter of its expected output step.
let stage1_step_mv = 1e3*step1
let stage5_step_mv = 1e3*step5
let width2_ns = 1e9*width2
let width1_ns = 1e9*width1
let long2_us = 1e6*long2
let long1_us = 1e6*long1
print width2_ns width1_ns long2_us long1_us stage1_step_mv stage5_step_mv
let edges_ok = (width2 gt 45n) and (width2 lt 62.5n) and (width1 gt 45n) and (width1 lt 62.5n)
let long_ok = (long2 gt 0.9*stretch_s) and (long1 gt 0.9*stretch_s)
let step_ok = (step1 gt 25m) and (step5 gt 35m)
if edges_ok and long_ok and step_ok
  let error_pct = vecmax(errors)
  print stage1_phase2_error_pct stage1_phase1_error_pct
  print stage5_phase2_error_pct stage5_phase1_error_pct
  print error_pct
else
  echo "settling: phase edges or output steps not found, no figure"
end
.endc
.end
