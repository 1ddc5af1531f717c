* ------------------------------------------------------------------------------
* levelshift.sp : DVDD to AVDD level shifter with power-down rest
* ------------------------------------------------------------------------------
* Junction areas of every MOS come from the kit subcircuit, computed from ng.

.subckt levelshift in out outb dvdd avdd avss

* ------------------------------------------------------------------------------
* DVDD input inverter
* ------------------------------------------------------------------------------

xm1  inb  in   dvdd dvdd sg13_hv_pmos w=8u l=0.4u ng=2
xm2  inb  in   avss avss sg13_hv_nmos w=2u l=0.45u

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------

* The inputs see about 0.23 V of overdrive at ss, -40 C and DVDD 1.08 V, so the
* pull-downs are wide and the cross-coupled loads are long and weak.
xm3  set   in   avss avss sg13_hv_nmos w=20u l=0.45u ng=4
xm4  reset inb  avss avss sg13_hv_nmos w=20u l=0.45u ng=4
xm5  set   reset avdd avdd sg13_hv_pmos w=0.5u l=2u
xm6  reset set   avdd avdd sg13_hv_pmos w=0.5u l=2u
xm7  reset rest  avss avss sg13_hv_nmos w=4u l=0.45u

* ------------------------------------------------------------------------------
* Output drivers
* ------------------------------------------------------------------------------

* Each output is buffered from the opposite latch node, so both see one slow
* rising latch edge and the latch carries only the small first stage.
xm8  drive  reset avdd avdd sg13_hv_pmos w=4u l=0.4u         $ one fifth of the last stage
xm9  drive  reset avss avss sg13_hv_nmos w=2u l=0.45u
xm10 out    drive avdd avdd sg13_hv_pmos w=20u l=0.4u ng=4   $ 2 pF of enable gates in 2 ns
xm11 out    drive avss avss sg13_hv_nmos w=8u l=0.45u ng=2
xm21 driveb set   avdd avdd sg13_hv_pmos w=4u l=0.4u
xm22 driveb set   avss avss sg13_hv_nmos w=2u l=0.45u
xm23 outb   driveb avdd avdd sg13_hv_pmos w=20u l=0.4u ng=4
xm24 outb   driveb avss avss sg13_hv_nmos w=8u l=0.45u ng=2

* ------------------------------------------------------------------------------
* DVDD loss detector
* ------------------------------------------------------------------------------

* Two diodes above xm14 keep its current sub-threshold while DVDD is present.
* Without DVDD the stack lifts sense slowly and the xm15 to xm17 loop snaps it
* to AVDD, which holds the latch in its rest state through xm7.
xm12 stack1 stack1 avdd   avdd sg13_hv_pmos w=0.5u l=8u
xm13 stack2 stack2 stack1 avdd sg13_hv_pmos w=0.5u l=8u
xm14 sense  dvdd   stack2 avdd sg13_hv_pmos w=0.5u l=8u
xm15 sense  dvdd   avss   avss sg13_hv_nmos w=2u l=0.45u
xm16 senseb sense  avdd   avdd sg13_hv_pmos w=0.5u l=2u
xm17 senseb sense  avss   avss sg13_hv_nmos w=2u l=0.45u
xm18 sense  senseb avdd   avdd sg13_hv_pmos w=0.5u l=20u
xm19 rest   senseb avdd   avdd sg13_hv_pmos w=1u l=0.4u
xm20 rest   senseb avss   avss sg13_hv_nmos w=1u l=0.45u

.ends levelshift
