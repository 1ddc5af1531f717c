* ------------------------------------------------------------------------------
* model_opamp.sp : op-amp DC gain inside stage 1, phase 2
* ------------------------------------------------------------------------------
* Stage 1 sits frozen in phase 2 with its own capacitors and the loads of
* stages 2 and 3. The gain is read at 10 Hz as the differential output over
* the differential virtual-ground voltage, with a current driven into the
* virtual grounds.

.include ../spice/capacitors.sp

* ------------------------------------------------------------------------------
* Supplies and frozen phase 2
* ------------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vavss avss 0 0
vrest rest 0 {vdd/2}

* ------------------------------------------------------------------------------
* Bias and stage 1
* ------------------------------------------------------------------------------
* Source and neighbouring outputs rest at VCM behind 1 kOhm.
xbias avdd avss ibias avdd avdd avdd avdd vcm avdd avss bias
rsp rest inp 1k
rsn rest inn 1k
rnp rest nbp 1k
rnn rest nbn 1k
rcp rest cpl 1k

*     p1   p1b  p2   p2b  p1e  p2e  rst  rstb pre  preb
xint vgp vgn outp outn
+ inn inp a1p a1n b1p b1n
+ outp outn a2p a2n b2p b2n
+ nbp nbn a3p a3n b3p b3n
+ avss avdd avdd avss avss avdd avss avdd avss avdd ibias avdd avss cmfb cmfb vcm avdd avss integrator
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

* ------------------------------------------------------------------------------
* Bench-only DC paths
* ------------------------------------------------------------------------------
* 1 MOhm from each output to its virtual ground sets the differential level.
* Its AC value is 1 TOhm, so that at 10 Hz the op-amp sees only its
* capacitive loads, as it does in the filter. The CMFB output is held at the
* output common mode less VCM - vbref, the charge that precharge leaves on the
* sense capacitors, because the frozen CMFB capacitors hold no DC level.
rdcp   outp    vgn     1meg ac=1t
rdcn   outn    vgp     1meg ac=1t
rcmp   outp    outcm   1meg
rcmn   outn    outcm   1meg
eshift outcm   shifted vcm xint.vbref 1
rshift shifted cmfb    4.7meg

isummingp 0 vgp dc 0 ac 1
isummingn 0 vgn dc 0 ac -1

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={vdd/2} v(vgn)={vdd/2}
+ v(cmfb)={vdd/2 - 0.7} v(outcm)={vdd/2}

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Newton fails on the frozen loop at the slow corner, so the operating point
* is a 12 us transient from zero, six time constants of 1 MOhm on the
* integrating capacitor.
optran 0 0 0 10n 12u 0
op
let cm_mv = 1e3*abs((v(outp) + v(outn))/2 - v(vcm))
let dm_mv = 1e3*abs(v(outp) - v(outn))
let dc_ok = (cm_mv lt 20) and (dm_mv lt 20)
print cm_mv dm_mv
set operating = 0
if dc_ok
  set operating = 1
end

* ------------------------------------------------------------------------------
* Gain at 10 Hz
* ------------------------------------------------------------------------------
ac lin 1 10 10
let ratio = mag(v(outp) - v(outn))/mag(v(vgp) - v(vgn))
if $operating
  let opamp_gain_db = db(ratio)
  print opamp_gain_db
else
  echo "model_opamp: operating point away from VCM, no figure"
end
.endc
.end
