* ------------------------------------------------------------------------------
* model_settling.sp : stage 1 settling error at the end of phase 2
* ------------------------------------------------------------------------------
* Stage 1 has the lowest feedback factor of the five, so its error stands for
* every stage in the model. The error is the distance at the end of a normal
* phase 2 from the level that a stretched phase 2 reaches, over the step.

.param step_vpp=0.4
.param stretch_s=200n
.param normal_cycles=3
.param release_s=300n

* Stretched phase 2 starts on clock rise number normal_cycles + 1.
.param t_rise   = {62.5n + 125n*normal_cycles}
.param t_fall   = {t_rise + 62.5n + stretch_s}
.param t_step   = {t_rise - 47.5n}
.param t_stop   = {t_fall + 20n}

.csparam t_rise={t_rise} t_fall={t_fall} t_stop={t_stop} stretch_s={stretch_s}

.include ../spice/capacitors.sp
.option method=gear reltol=1e-4 vntol=1e-7 abstol=1e-13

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
* Clock through 50 Ohm with one long phase 2
* ------------------------------------------------------------------------------
* Phase 2 runs while clk is high. The second source holds the clock high from
* t_rise to t_fall.
vclock_a clock_a 0       pulse(0 {vdd} 62n 1n 1n 61.5n 125n {normal_cycles})
vclock_b clock_b clock_a pwl(0 0 {t_rise - 0.5n} 0 {t_rise + 0.5n} {vdd} {t_fall - 0.5n} {vdd} {t_fall + 0.5n} 0)
rclock   clock_b clk 50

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
* Bias
* ------------------------------------------------------------------------------
xbias en enb ibias avdd avdd avdd avdd vcm avdd avss bias

* ------------------------------------------------------------------------------
* Differential step, 400 mVpp, 1 kOhm per side
* ------------------------------------------------------------------------------
vstep_p step_p 0 pwl(0 {vdd/2 - step_vpp/4} {t_step} {vdd/2 - step_vpp/4} {t_step + 1n} {vdd/2 + step_vpp/4})
vstep_n step_n 0 pwl(0 {vdd/2 + step_vpp/4} {t_step} {vdd/2 + step_vpp/4} {t_step + 1n} {vdd/2 - step_vpp/4})
rinp step_p inp 1k
rinn step_n inn 1k

* ------------------------------------------------------------------------------
* Stage 1, loaded by stage 2's from1 and stage 3's couple1
* ------------------------------------------------------------------------------
* The outputs of stages 2 and 3 rest at VCM behind 1 kOhm.
rnp rest nbp 1k
rnn rest nbn 1k
rcp rest cpl 1k
xint vgp vgn outp outn
+ inn inp a1p a1n b1p b1n
+ outp outn a2p a2n b2p b2n
+ nbp nbn a3p a3n b3p b3n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias en enb cm cm vcm avdd avss integrator
xcip vgp outn avss cap1_int
xcin vgn outp avss cap1_int
xc1p b1p a1p avss cap1_input
xc1n b1n a1n avss cap1_input
xc2p b2p a2p avss cap1_damping
xc2n b2n a2n avss cap1_damping
xc3p b3p a3p avss cap1_from2
xc3n b3n a3n avss cap1_from2
xc4p vgp cpl avss cap1_couple3
xc4n vgn cpl avss cap1_couple3
xl1p avss outp avss cap2_from1
xl1n avss outn avss cap2_from1
xl2p avss outp avss cap3_couple1
xl2n avss outn avss cap3_couple1

.control
save p1e p2e outp outn
tran 0.1n $&t_stop 0 0.5n uic

* ------------------------------------------------------------------------------
* Phase edges
* ------------------------------------------------------------------------------
* Edges are read where the early phases cross half the supply, because the
* virtual-ground switches open on them.
meas tran avdd_high max p1e from=150n to=300n
let half = avdd_high/2
let t_before = t_rise - 150n
let t_prior = t_rise - 100n
let t_edge = t_rise - 20n
let t_long = t_rise + 100n
meas tran t2_open  when p2e=$&half rise=1 td=$&t_before
meas tran t2_close when p2e=$&half fall=1 td=$&t_before
meas tran t1_close when p1e=$&half fall=1 td=$&t_prior
meas tran t2_long_open  when p2e=$&half rise=1 td=$&t_edge
meas tran t2_long_close when p2e=$&half fall=1 td=$&t_long
let width2 = t2_close - t2_open
let long2 = t2_long_close - t2_long_open
let t2_normal_end = t2_long_open + width2

* ------------------------------------------------------------------------------
* Output at the phase ends
* ------------------------------------------------------------------------------
let out = outp - outn
meas tran out_before   find out at=$&t1_close
meas tran out_normal   find out at=$&t2_normal_end
meas tran out_settled  find out at=$&t2_long_close
let step = abs(out_settled - out_before)
let step_mv = 1e3*step
let width2_ns = 1e9*width2
let long2_ns = 1e9*long2
print width2_ns long2_ns step_mv

* A figure is printed only when the edges lie where the clock puts them and
* the output stepped by at least a quarter of its expected step.
let edges_ok = (width2 gt 45n) and (width2 lt 62.5n) and (long2 gt 0.9*stretch_s)
let step_ok = step gt 25m
if edges_ok and step_ok
  let settling_error = abs(out_normal - out_settled)/step
  print settling_error
else
  echo "model_settling: phase edges or output step not found, no figure"
end
.endc
.end
