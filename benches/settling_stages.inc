* ------------------------------------------------------------------------------
* settling_stages.inc : stages 1 to 5 of the settling decks, with their loads
* ------------------------------------------------------------------------------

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
