* ------------------------------------------------------------------------------
* integrator_settling.sp : settling of stages 1 and 5, bench phases
* ------------------------------------------------------------------------------
* The five integrators of the filter's settling deck run from bench phases and
* bench bias currents, so that the drawn integrator is the only block of the
* filter in the run. The phase timing copies the clock generator's at slow,
* -40 C, relative to CLK: phases open 7.1 ns (early ones 4.6 ns) after the
* edge that starts them and close 3.9 ns (early ones 1.0 ns) after the edge
* that ends them, with 0.4 ns edges.

.param step_vpp=0.4
.param stretch_s=1u
.param normal_cycles=12
.param edge_s=0.5n
.param open_s=7.1n  close_s=3.9n
.param early_open_s=4.6n early_close_s=1.0n
.param drive_ohm=50
.param bias_a=20u

* Stretched phase 2 starts on clock rise number normal_cycles + 1.
.param t_rise   = {62.5n + 125n*normal_cycles}
.param t_fall   = {t_rise + 62.5n + stretch_s}
.param t_resume = {t_fall + 62.5n + stretch_s}
.param t_step   = {t_rise - 47.5n}
.param t_stop   = {t_resume + 375n}

* reset and precharge fall where the clock generator's retiming puts them
.param t_pre    = {625n + 4.85n}
.param t_rst    = {1250n + 4.85n}

.csparam t_stop={t_stop}

.include ../../spice/capacitors.sp
* reltol 1e-3 read 0.000849 % at slow and 85 C against 0.000841 % at 1e-4 in
* the clean-clone run of b2222e2, against a tenth of the margin of about
* 0.01 %, in 197 CPU-seconds alone (that run's spec check took 563 s).
.option method=gear reltol=1e-3 vntol=1e-7 abstol=1e-13

* ------------------------------------------------------------------------------
* Stretched phases
* ------------------------------------------------------------------------------
* Three sources in series give the normal cycles, the long phase and the
* cycles after it, as the filter's settling deck does for CLK.
.subckt phase_high out outb avdd params: open=0 close=0
.param width = {62.5n + close - open - edge_s}
va a   0 pulse(0 {vdd} {62.5n + open - edge_s/2} {edge_s} {edge_s} {width} 125n {normal_cycles})
vb b   a pwl(0 0 {t_rise + open - edge_s/2} 0 {t_rise + open + edge_s/2} {vdd}
+            {t_fall + close - edge_s/2} {vdd} {t_fall + close + edge_s/2} 0)
vc c   b pulse(0 {vdd} {t_resume + open - edge_s/2} {edge_s} {edge_s} {width} 125n)
eb cb  avdd c 0 -1
r  c   out  {drive_ohm}
rb cb  outb {drive_ohm}
.ends phase_high

.subckt phase_low out outb avdd params: open=0 close=0
.param width = {62.5n + close - open - edge_s}
va a   0 pulse(0 {vdd} {125n + open - edge_s/2} {edge_s} {edge_s} {width} 125n {normal_cycles})
vb b   a pwl(0 0 {t_fall + open - edge_s/2} 0 {t_fall + open + edge_s/2} {vdd}
+            {t_resume + close - edge_s/2} {vdd} {t_resume + close + edge_s/2} 0)
vc c   b pulse(0 {vdd} {t_resume + 62.5n + open - edge_s/2} {edge_s} {edge_s} {width} 125n)
eb cb  avdd c 0 -1
r  c   out  {drive_ohm}
rb cb  outb {drive_ohm}
.ends phase_low

xp1  p1  p1b     avdd phase_low  open={open_s}       close={close_s}
xp2  p2  p2b     avdd phase_high open={open_s}       close={close_s}
xp1e p1e p1e_out avdd phase_low  open={early_open_s} close={early_close_s}
xp2e p2e p2e_out avdd phase_high open={early_open_s} close={early_close_s}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vavdd avdd 0 pwl(0 0 40n {vdd})
vavss avss 0 0

* ------------------------------------------------------------------------------
* Enable, reset and precharge at AVDD level
* ------------------------------------------------------------------------------
ven_src   en_src   0 pwl(0 0 100n 0 {100n + edge_s} {vdd})
venb_src  enb_src  0 pwl(0 0 40n {vdd} 100n {vdd} {100n + edge_s} 0)
vrst_src  rst_src  0 pwl(0 0 40n {vdd} {t_rst} {vdd} {t_rst + edge_s} 0)
vrstb_src rstb_src 0 pwl(0 0 {t_rst} 0 {t_rst + edge_s} {vdd})
vpre_src  pre_src  0 pwl(0 0 40n {vdd} {t_pre} {vdd} {t_pre + edge_s} 0)
vpreb_src preb_src 0 pwl(0 0 {t_pre} 0 {t_pre + edge_s} {vdd})
ren   en_src   en   {drive_ohm}
renb  enb_src  enb  {drive_ohm}
rrst  rst_src  rst  {drive_ohm}
rrstb rstb_src rstb {drive_ohm}
rpre  pre_src  pre  {drive_ohm}
rpreb preb_src preb {drive_ohm}

* ------------------------------------------------------------------------------
* Bias currents and VCM
* ------------------------------------------------------------------------------
* Each op-amp's reference diode takes the bias cell's 20 uA unit, and VCM
* has the divider's 2 kOhm source and 10 pF of decoupling.
ibias1 ibias1 avss pwl(0 0 100n 0 150n {bias_a})
ibias2 ibias2 avss pwl(0 0 100n 0 150n {bias_a})
ibias3 ibias3 avss pwl(0 0 100n 0 150n {bias_a})
ibias4 ibias4 avss pwl(0 0 100n 0 150n {bias_a})
ibias5 ibias5 avss pwl(0 0 100n 0 150n {bias_a})
vvcm  vcm_src 0 pwl(0 0 40n {vdd/2})
rvcm  vcm_src vcm 2k
cvcm  vcm avss 10p

.include ../settling_stages.inc

.control
save p1e p2e o1p o1n o5p o5n
tran 0.1n $&t_stop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt p1e p2e o1p o1n o5p o5n
.endc
.end
