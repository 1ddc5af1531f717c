* ------------------------------------------------------------------------------
* araleap.sp : fifth-order SC elliptic channel filter, top cell
* ------------------------------------------------------------------------------
* Stage k integrates one ladder state: V1, I2, V3, I4, V5. A straight branch
* (inkp from the source's p side) gives -C/Ci, a crossed one +C/Ci; coupling
* capacitors run from a source's p output to vgkp and give +Cc/Ci.

* The cells integrator, bias, clockgen and levelshift come from the sign-off
* netlist, as schematic or as extracted layout. Including integrator.sp here
* would define its op-amp, CMFB and switches a second time. Each deck includes
* the sequencer view that it needs before this file.
.include capacitors.sp

.subckt araleap avdd dvdd avss inp inn outp outn clk en ready

* ------------------------------------------------------------------------------
* Wake-up control
* ------------------------------------------------------------------------------
xsequencer clkd en pre_d rst_d ready dvdd avss sequencer
xshift     en rst_d pre_d en_a enb_a rst_in pre_in dvdd avdd avss levelshift
xclock clk en_a rst_in pre_in p1 p1b p2 p2b p1e p2e rst rstb pre preb clkd dvdd avdd avss clockgen
xbias en_a enb_a ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss bias

* ------------------------------------------------------------------------------
* Stage 1: V1, input, source termination, from I2, coupling from V3
* ------------------------------------------------------------------------------
xint1 vg1p vg1n o1p o1n
+ inn inp a11p a11n b11p b11n
+ o1p o1n a12p a12n b12p b12n
+ o2p o2n a13p a13n b13p b13n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias1 en_a enb_a cm1 cm1 vcm avdd avss integrator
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
* Stage 2: I2, from V1 and V3
* ------------------------------------------------------------------------------
xint2 vg2p vg2n o2p o2n
+ o1n o1p a21p a21n b21p b21n
+ o3p o3n a22p a22n b22p b22n
+ vcm vcm a23p a23n b23p b23n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias2 en_a enb_a cm2 cm2 vcm avdd avss integrator
xc2ip vg2p o2n avss cap2_int
xc2in vg2n o2p avss cap2_int
xc21p b21p a21p avss cap2_from1
xc21n b21n a21n avss cap2_from1
xc22p b22p a22p avss cap2_from3
xc22n b22n a22n avss cap2_from3

* ------------------------------------------------------------------------------
* Stage 3: V3, from I2 and I4, couplings from V1 and V5
* ------------------------------------------------------------------------------
xint3 vg3p vg3n o3p o3n
+ o2n o2p a31p a31n b31p b31n
+ o4p o4n a32p a32n b32p b32n
+ vcm vcm a33p a33n b33p b33n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias3 en_a enb_a cm3 cm3 vcm avdd avss integrator
xc3ip vg3p o3n avss cap3_int
xc3in vg3n o3p avss cap3_int
xc31p b31p a31p avss cap3_from2
xc31n b31n a31n avss cap3_from2
xc32p b32p a32p avss cap3_from4
xc32n b32n a32n avss cap3_from4
xc33p vg3p o1p avss cap3_couple1
xc33n vg3n o1n avss cap3_couple1
xc34p vg3p outp avss cap3_couple5
xc34n vg3n outn avss cap3_couple5

* ------------------------------------------------------------------------------
* Stage 4: I4, from V3 and V5
* ------------------------------------------------------------------------------
xint4 vg4p vg4n o4p o4n
+ o3n o3p a41p a41n b41p b41n
+ outp outn a42p a42n b42p b42n
+ vcm vcm a43p a43n b43p b43n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias4 en_a enb_a cm4 cm4 vcm avdd avss integrator
xc4ip vg4p o4n avss cap4_int
xc4in vg4n o4p avss cap4_int
xc41p b41p a41p avss cap4_from3
xc41n b41n a41n avss cap4_from3
xc42p b42p a42p avss cap4_from5
xc42n b42n a42n avss cap4_from5

* ------------------------------------------------------------------------------
* Stage 5: V5, from I4, load termination, coupling from V3
* ------------------------------------------------------------------------------
xint5 vg5p vg5n outp outn
+ o4n o4p a51p a51n b51p b51n
+ outp outn a52p a52n b52p b52n
+ vcm vcm a53p a53n b53p b53n
+ p1 p1b p2 p2b p1e p2e rst rstb pre preb ibias5 en_a enb_a cm5 cm5 vcm avdd avss integrator
xc5ip vg5p outn avss cap5_int
xc5in vg5n outp avss cap5_int
xc51p b51p a51p avss cap5_from4
xc51n b51n a51n avss cap5_from4
xc52p b52p a52p avss cap5_damping
xc52n b52n a52n avss cap5_damping
xc53p vg5p o3p avss cap5_couple3
xc53n vg5n o3n avss cap5_couple3


* ------------------------------------------------------------------------------
* Estimated wire loads of the clock input and the phase lines
* ------------------------------------------------------------------------------
cwclk clk avss 50f
cwp1 p1 avss 200f
cwp1b p1b avss 200f
cwp2 p2 avss 200f
cwp2b p2b avss 200f
cwp1e p1e avss 150f
cwp2e p2e avss 150f

* ------------------------------------------------------------------------------
* Estimated wire loads of the enable, reset and precharge lines
* ------------------------------------------------------------------------------
* en_a and enb_a run past every integrator like the phase lines. Without a
* load, the EN shifter's latch flip during the supply ramp stopped a gear run.
cwen  en_a   avss 200f
cwenb enb_a  avss 200f
cwrst rst_in avss 20f
cwpre pre_in avss 20f
.ends araleap
