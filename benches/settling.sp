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

.csparam t_stop={t_stop}

.include ../spice/capacitors.sp
* reltol 1e-3 read 0.001254 % at slow and -40 C against 0.001245 % at 1e-4 in
* the clean-clone run of 11e69e7, a move of 0.000009 % against a tenth of the
* margin of about 0.01 %, in 3.5 minutes on a shared machine (design note
* "Settling read before the clock edge" has the runs at 1e-4).
.option method=gear reltol=1e-3 vntol=1e-7 abstol=1e-13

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

* ------------------------------------------------------------------------------
* Bias and VCM
* ------------------------------------------------------------------------------
xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss bias

.include settling_stages.inc

.control
save p1e p2e o1p o1n o5p o5n
tran 0.1n $&t_stop 0 0.5n uic
set wr_singlescale
set wr_vecnames
wrdata settling.txt p1e p2e o1p o1n o5p o5n
.endc
.end
