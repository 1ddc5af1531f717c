* ------------------------------------------------------------------------------
* levelshift.sp : DVDD to AVDD shifters for EN, RST and PRE
* ------------------------------------------------------------------------------
* Junction areas of every MOS come from the kit subcircuit, computed from ng.

.subckt levelshift en rst pre en_a enb_a rst_a pre_a dvdd avdd avss

* ------------------------------------------------------------------------------
* DVDD loss detector
* ------------------------------------------------------------------------------

* The pull-up is always on, so the rest time depends on no threshold. Its gate
* sits on DVDD to cut its standing current by about three while DVDD is present.
xm1  pull1  dvdd   avdd   avdd sg13_hv_pmos w=0.5u l=150u   $ four in series: 37 nA at ff, 85 C, DVDD present
xm2  pull2  dvdd   pull1  avdd sg13_hv_pmos w=0.5u l=150u
xm3  pull3  dvdd   pull2  avdd sg13_hv_pmos w=0.5u l=150u
xm4  sense  dvdd   pull3  avdd sg13_hv_pmos w=0.5u l=150u
xm5  sense  dvdd   avss   avss sg13_hv_nmos w=1u   l=1u     $ long, so it lets go with DVDD at 0.4 V at ff, 85 C

* Positive feedback snaps sense to AVDD once DVDD has gone.
xm6  senseb sense  avdd   avdd sg13_hv_pmos w=0.5u l=2u
xm7  senseb sense  avss   avss sg13_hv_nmos w=2u   l=0.45u
xm8  sense  senseb avdd   avdd sg13_hv_pmos w=0.5u l=40u    $ about a tenth of xm5 at DVDD 1.08 V, ss, -40 C
xm9  rest   senseb avdd   avdd sg13_hv_pmos w=1u   l=0.4u
xm10 rest   senseb avss   avss sg13_hv_nmos w=1u   l=0.45u

* ------------------------------------------------------------------------------
* Channels
* ------------------------------------------------------------------------------

* At rest en_a is low and rst_a and pre_a are high, which is power-down. The
* complements of RST and PRE are not used.
xen  en  en_a  enb_a rest avss dvdd avdd avss levelshift_channel
xrst rst rst_a rstb  avss rest dvdd avdd avss levelshift_channel
xpre pre pre_a preb  avss rest dvdd avdd avss levelshift_channel

.ends levelshift

* ------------------------------------------------------------------------------
* One channel
* ------------------------------------------------------------------------------

.subckt levelshift_channel in out outb rest_low rest_high dvdd avdd avss

* DVDD input inverter
xm1  inb  in   dvdd dvdd sg13_hv_pmos w=8u l=0.4u ng=2
xm2  inb  in   avss avss sg13_hv_nmos w=2u l=0.45u

* Latch
* The inputs see about 0.23 V of overdrive at ss, -40 C and DVDD 1.08 V, so the
* pull-downs are wide and the cross-coupled loads are long and weak.
xm3  set   in    avss avss sg13_hv_nmos w=20u l=0.45u ng=4
xm4  reset inb   avss avss sg13_hv_nmos w=20u l=0.45u ng=4
xm5  set   reset avdd avdd sg13_hv_pmos w=0.5u l=2u
xm6  reset set   avdd avdd sg13_hv_pmos w=0.5u l=2u

* rest_low forces out low, rest_high forces it high
xm7  reset rest_low  avss avss sg13_hv_nmos w=4u l=0.45u   $ overrides xm6 at every corner
xm8  set   rest_high avss avss sg13_hv_nmos w=4u l=0.45u

* Output drivers
* Each output is buffered from the opposite latch node, so both see one slow
* rising latch edge and the latch carries only the small first stage.
xm9  drive  reset  avdd avdd sg13_hv_pmos w=4u  l=0.4u         $ one fifth of the last stage
xm10 drive  reset  avss avss sg13_hv_nmos w=2u  l=0.45u
xm11 out    drive  avdd avdd sg13_hv_pmos w=20u l=0.4u  ng=4   $ 2 pF of enable gates in 2 ns
xm12 out    drive  avss avss sg13_hv_nmos w=8u  l=0.45u ng=2
xm13 driveb set    avdd avdd sg13_hv_pmos w=4u  l=0.4u
xm14 driveb set    avss avss sg13_hv_nmos w=2u  l=0.45u
xm15 outb   driveb avdd avdd sg13_hv_pmos w=20u l=0.4u  ng=4
xm16 outb   driveb avss avss sg13_hv_nmos w=8u  l=0.45u ng=2

.ends levelshift_channel
