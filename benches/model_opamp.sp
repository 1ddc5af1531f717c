* ------------------------------------------------------------------------------
* model_opamp.sp : op-amp DC gain of every stage, frozen in phase 2
* ------------------------------------------------------------------------------
* Each of the five integrators sits frozen in phase 2 with its own capacitors,
* on its own bias line of one bias cell, and drives the arrays that its output
* drives in the filter's top cell. The inputs of its branches and couplings
* rest at VCM behind 1 kOhm. Each gain is read at 10 Hz as the differential
* output over the differential virtual-ground voltage, with a current driven
* into the virtual grounds.

.include ../spice/capacitors.sp

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vrest rest 0 {vdd/2}
xbias avdd avss ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd avss bias

* The phase ports of every integrator below read, in order: p1 p1b p2 p2b p1e
* p2e rst rstb pre preb, frozen in phase 2.

* ------------------------------------------------------------------------------
* Stage 1: input, damping and from2 branches, coupling from stage 3; drives
* stage 2's from1 and stage 3's couple1
* ------------------------------------------------------------------------------
rn11p rest n11p 1k
rn11n rest n11n 1k
rn13p rest n13p 1k
rn13n rest n13n 1k
rc13p rest c13p 1k
rc13n rest c13n 1k
xint1 vg1p vg1n o1p o1n
+ n11p n11n a11p a11n b11p b11n
+ o1p o1n a12p a12n b12p b12n
+ n13p n13n a13p a13n b13p b13n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias1 avdd avss cm1 cm1 vcm avdd avss integrator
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
* Stage 2: from1 and from3 branches; drives stage 1's from2 and stage 3's
* from2
* ------------------------------------------------------------------------------
rn21p rest n21p 1k
rn21n rest n21n 1k
rn22p rest n22p 1k
rn22n rest n22n 1k
xint2 vg2p vg2n o2p o2n
+ n21p n21n a21p a21n b21p b21n
+ n22p n22n a22p a22n b22p b22n
+ vcm vcm a23p a23n b23p b23n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias2 avdd avss cm2 cm2 vcm avdd avss integrator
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
* Stage 3: from2 and from4 branches, couplings from stages 1 and 5; drives
* stage 1's couple3, stage 2's from3, stage 4's from3 and stage 5's couple3
* ------------------------------------------------------------------------------
rn31p rest n31p 1k
rn31n rest n31n 1k
rn32p rest n32p 1k
rn32n rest n32n 1k
rc31p rest c31p 1k
rc31n rest c31n 1k
rc35p rest c35p 1k
rc35n rest c35n 1k
xint3 vg3p vg3n o3p o3n
+ n31p n31n a31p a31n b31p b31n
+ n32p n32n a32p a32n b32p b32n
+ vcm vcm a33p a33n b33p b33n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias3 avdd avss cm3 cm3 vcm avdd avss integrator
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
* Stage 4: from3 and from5 branches; drives stage 3's from4 and stage 5's
* from4
* ------------------------------------------------------------------------------
rn41p rest n41p 1k
rn41n rest n41n 1k
rn42p rest n42p 1k
rn42n rest n42n 1k
xint4 vg4p vg4n o4p o4n
+ n41p n41n a41p a41n b41p b41n
+ n42p n42n a42p a42n b42p b42n
+ vcm vcm a43p a43n b43p b43n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias4 avdd avss cm4 cm4 vcm avdd avss integrator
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
* Stage 5: from4 and damping branches, coupling from stage 3; drives stage 3's
* couple5, stage 4's from5 and 1 pF per side at the pins
* ------------------------------------------------------------------------------
rn51p rest n51p 1k
rn51n rest n51n 1k
rc53p rest c53p 1k
rc53n rest c53n 1k
xint5 vg5p vg5n o5p o5n
+ n51p n51n a51p a51n b51p b51n
+ o5p o5n a52p a52n b52p b52n
+ vcm vcm a53p a53n b53p b53n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias5 avdd avss cm5 cm5 vcm avdd avss integrator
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

* ------------------------------------------------------------------------------
* Bench-only DC paths and drive, every stage
* ------------------------------------------------------------------------------
* 1 MOhm from each output to its virtual ground sets the differential level.
* Its AC value is 1 TOhm, so that at 10 Hz the op-amp sees only its
* capacitive loads, as it does in the filter. The CMFB output is held at the
* output common mode less VCM - vbref, the charge that precharge leaves on the
* sense capacitors, because the frozen CMFB capacitors hold no DC level. The
* stages are driven together: they share only the bias cell and VCM, and each
* gain is the quotient of its own stage's voltages.
rdc1p   o1p     vg1n       1meg ac=1t
rdc1n   o1n     vg1p       1meg ac=1t
rcm1p   o1p     ocm1       1meg
rcm1n   o1n     ocm1       1meg
eshift1 ocm1    shifted1   vcm xint1.vbref 1
rshift1 shifted1 cm1        4.7meg
isum1p  0 vg1p dc 0 ac 1
isum1n  0 vg1n dc 0 ac -1

rdc2p   o2p     vg2n       1meg ac=1t
rdc2n   o2n     vg2p       1meg ac=1t
rcm2p   o2p     ocm2       1meg
rcm2n   o2n     ocm2       1meg
eshift2 ocm2    shifted2   vcm xint2.vbref 1
rshift2 shifted2 cm2        4.7meg
isum2p  0 vg2p dc 0 ac 1
isum2n  0 vg2n dc 0 ac -1

rdc3p   o3p     vg3n       1meg ac=1t
rdc3n   o3n     vg3p       1meg ac=1t
rcm3p   o3p     ocm3       1meg
rcm3n   o3n     ocm3       1meg
eshift3 ocm3    shifted3   vcm xint3.vbref 1
rshift3 shifted3 cm3        4.7meg
isum3p  0 vg3p dc 0 ac 1
isum3n  0 vg3n dc 0 ac -1

rdc4p   o4p     vg4n       1meg ac=1t
rdc4n   o4n     vg4p       1meg ac=1t
rcm4p   o4p     ocm4       1meg
rcm4n   o4n     ocm4       1meg
eshift4 ocm4    shifted4   vcm xint4.vbref 1
rshift4 shifted4 cm4        4.7meg
isum4p  0 vg4p dc 0 ac 1
isum4n  0 vg4n dc 0 ac -1

rdc5p   o5p     vg5n       1meg ac=1t
rdc5n   o5n     vg5p       1meg ac=1t
rcm5p   o5p     ocm5       1meg
rcm5n   o5n     ocm5       1meg
eshift5 ocm5    shifted5   vcm xint5.vbref 1
rshift5 shifted5 cm5        4.7meg
isum5p  0 vg5p dc 0 ac 1
isum5n  0 vg5n dc 0 ac -1
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(vg1p)={vdd/2} v(vg1n)={vdd/2} v(cm1)={vdd/2 - 0.7} v(ocm1)={vdd/2}
+ v(o2p)={vdd/2} v(o2n)={vdd/2} v(vg2p)={vdd/2} v(vg2n)={vdd/2} v(cm2)={vdd/2 - 0.7} v(ocm2)={vdd/2}
+ v(o3p)={vdd/2} v(o3n)={vdd/2} v(vg3p)={vdd/2} v(vg3n)={vdd/2} v(cm3)={vdd/2 - 0.7} v(ocm3)={vdd/2}
+ v(o4p)={vdd/2} v(o4n)={vdd/2} v(vg4p)={vdd/2} v(vg4n)={vdd/2} v(cm4)={vdd/2 - 0.7} v(ocm4)={vdd/2}
+ v(o5p)={vdd/2} v(o5n)={vdd/2} v(vg5p)={vdd/2} v(vg5n)={vdd/2} v(cm5)={vdd/2 - 0.7} v(ocm5)={vdd/2}

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Newton fails on the frozen loops at the slow corner, so the operating point
* is a 12 us transient from zero, six time constants of 1 MOhm on the
* integrating capacitor.
optran 0 0 0 100n 12u 0
op

* Under mismatch the frozen CMFB's offset moves an output common mode by up to
* 22 mV at slow. A stage more than 50 mV off VCM has left the operating point
* that the filter uses, so it prints no figure.
let cm1_mv = 1e3*abs((v(o1p) + v(o1n))/2 - v(vcm))
let dm1_mv = 1e3*abs(v(o1p) - v(o1n))
print cm1_mv dm1_mv
set operating1 = 0
if (cm1_mv lt 50) and (dm1_mv lt 20)
  set operating1 = 1
end
let cm2_mv = 1e3*abs((v(o2p) + v(o2n))/2 - v(vcm))
let dm2_mv = 1e3*abs(v(o2p) - v(o2n))
print cm2_mv dm2_mv
set operating2 = 0
if (cm2_mv lt 50) and (dm2_mv lt 20)
  set operating2 = 1
end
let cm3_mv = 1e3*abs((v(o3p) + v(o3n))/2 - v(vcm))
let dm3_mv = 1e3*abs(v(o3p) - v(o3n))
print cm3_mv dm3_mv
set operating3 = 0
if (cm3_mv lt 50) and (dm3_mv lt 20)
  set operating3 = 1
end
let cm4_mv = 1e3*abs((v(o4p) + v(o4n))/2 - v(vcm))
let dm4_mv = 1e3*abs(v(o4p) - v(o4n))
print cm4_mv dm4_mv
set operating4 = 0
if (cm4_mv lt 50) and (dm4_mv lt 20)
  set operating4 = 1
end
let cm5_mv = 1e3*abs((v(o5p) + v(o5n))/2 - v(vcm))
let dm5_mv = 1e3*abs(v(o5p) - v(o5n))
print cm5_mv dm5_mv
set operating5 = 0
if (cm5_mv lt 50) and (dm5_mv lt 20)
  set operating5 = 1
end

* ------------------------------------------------------------------------------
* Gain at 10 Hz
* ------------------------------------------------------------------------------
* A stage whose operating point lies away from VCM prints no figure, so the
* reader stops.
ac lin 1 10 10
if $operating1
  let opamp1_gain_db = db(mag(v(o1p) - v(o1n))/mag(v(vg1p) - v(vg1n)))
  print opamp1_gain_db
else
  echo "model_opamp: stage 1 operating point away from VCM, no figure"
end
if $operating2
  let opamp2_gain_db = db(mag(v(o2p) - v(o2n))/mag(v(vg2p) - v(vg2n)))
  print opamp2_gain_db
else
  echo "model_opamp: stage 2 operating point away from VCM, no figure"
end
if $operating3
  let opamp3_gain_db = db(mag(v(o3p) - v(o3n))/mag(v(vg3p) - v(vg3n)))
  print opamp3_gain_db
else
  echo "model_opamp: stage 3 operating point away from VCM, no figure"
end
if $operating4
  let opamp4_gain_db = db(mag(v(o4p) - v(o4n))/mag(v(vg4p) - v(vg4n)))
  print opamp4_gain_db
else
  echo "model_opamp: stage 4 operating point away from VCM, no figure"
end
if $operating5
  let opamp5_gain_db = db(mag(v(o5p) - v(o5n))/mag(v(vg5p) - v(vg5n)))
  print opamp5_gain_db
else
  echo "model_opamp: stage 5 operating point away from VCM, no figure"
end
.endc
.end
