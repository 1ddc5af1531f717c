* ------------------------------------------------------------------------------
* startup.sp : bias start-up from the zero-current state
* ------------------------------------------------------------------------------

.param vdd=3.3
.include ../spice/bias.sp
.include ../spice/opamp.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

vcell  avdd_cell 0 {vdd}
vload  avdd      0 {vdd}

* level-shifter edges, 2 ns
ven    en_src  0 pulse(0 {vdd} 100n 2n 2n 1 2)
venb   enb_src 0 pulse({vdd} 0 100n 2n 2n 1 2)
ren    en_src  en  1k
renb   enb_src enb 1k

* ------------------------------------------------------------------------------
* Bias cell
* ------------------------------------------------------------------------------

xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd_cell 0 bias

* ------------------------------------------------------------------------------
* Op-amp loads
* ------------------------------------------------------------------------------

* Hold is tied low so that the output-stage gates also hang on ibias, which is
* the largest load the mirrors see during a wake-up.
vsense1 ibias1 ibias_amp1 0
vsense2 ibias2 ibias_amp2 0
vsense3 ibias3 ibias_amp3 0
vsense4 ibias4 ibias_amp4 0
vsense5 ibias5 ibias_amp5 0
xamp1 vcm vcm outp1 outn1 vbref1 vbref1 ibias_amp1 en enb 0 avdd avdd 0 opamp
xamp2 vcm vcm outp2 outn2 vbref2 vbref2 ibias_amp2 en enb 0 avdd avdd 0 opamp
xamp3 vcm vcm outp3 outn3 vbref3 vbref3 ibias_amp3 en enb 0 avdd avdd 0 opamp
xamp4 vcm vcm outp4 outn4 vbref4 vbref4 ibias_amp4 en enb 0 avdd avdd 0 opamp
xamp5 vcm vcm outp5 outn5 vbref5 vbref5 ibias_amp5 en enb 0 avdd avdd 0 opamp
cloadp1 outp1 0 1p
cloadn1 outn1 0 1p
cloadp2 outp2 0 1p
cloadn2 outn2 0 1p
cloadp3 outp3 0 1p
cloadn3 outn3 0 1p
cloadp4 outp4 0 1p
cloadn4 outn4 0 1p
cloadp5 outp5 0 1p
cloadn5 outn5 0 1p

* zero-current state
.ic v(xbias.pbias)={vdd} v(xbias.nbias)=0 v(xbias.degen)=0 v(xbias.kick)=0 v(vcm)=0

.tran 1n 6u

.control
save en vcm vsense1#branch vsense2#branch vsense3#branch vsense4#branch vsense5#branch vcell#branch
run

* ------------------------------------------------------------------------------
* Settled values
* ------------------------------------------------------------------------------

meas tran v_end avg v(vcm) from=5.6u to=6u
meas tran i_cell avg vcell#branch from=5.6u to=6u
let current1 = -vsense1#branch
let current2 = -vsense2#branch
let current3 = -vsense3#branch
let current4 = -vsense4#branch
let current5 = -vsense5#branch
meas tran i_end1 avg current1 from=5.6u to=6u
meas tran i_end2 avg current2 from=5.6u to=6u
meas tran i_end3 avg current3 from=5.6u to=6u
meas tran i_end4 avg current4 from=5.6u to=6u
meas tran i_end5 avg current5 from=5.6u to=6u

* A run whose current still moves over the last microsecond has not settled.
meas tran i_early avg current1 from=4.6u to=5u
let drift_pct = abs(i_early/i_end1 - 1)*100

* ------------------------------------------------------------------------------
* Settling times
* ------------------------------------------------------------------------------

* Each time starts as -1 so that a measure that finds no event leaves no
* stale value behind.
let t_en = -1
let t_current1 = -1
let t_current2 = -1
let t_current3 = -1
let t_current4 = -1
let t_current5 = -1
let t_vcm = -1
meas tran en_high max v(en)
let en_half = en_high/2
meas tran t_en when v(en)=$&en_half rise=1
let error1 = abs(current1/i_end1 - 1)
let error2 = abs(current2/i_end2 - 1)
let error3 = abs(current3/i_end3 - 1)
let error4 = abs(current4/i_end4 - 1)
let error5 = abs(current5/i_end5 - 1)
meas tran t_current1 when error1=0.01 fall=last
meas tran t_current2 when error2=0.01 fall=last
meas tran t_current3 when error3=0.01 fall=last
meas tran t_current4 when error4=0.01 fall=last
meas tran t_current5 when error5=0.01 fall=last
let vcm_error = abs(v(vcm) - v_end)
meas tran t_vcm when vcm_error=0.001 fall=last

let t_current = t_current1
let t_min = t_current1
if t_current2 > t_current
  let t_current = t_current2
end
if t_current3 > t_current
  let t_current = t_current3
end
if t_current4 > t_current
  let t_current = t_current4
end
if t_current5 > t_current
  let t_current = t_current5
end
if t_current2 < t_min
  let t_min = t_current2
end
if t_current3 < t_min
  let t_min = t_current3
end
if t_current4 < t_min
  let t_min = t_current4
end
if t_current5 < t_min
  let t_min = t_current5
end

if (t_en < 0) or (t_min < t_en) or (t_vcm < t_en)
  echo "startup: a settling measure found no event"
  quit 1
end
if (abs(i_end1) < 5e-6) or (drift_pct > 0.1)
  echo "startup: the bias current did not settle"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let settle_us = (t_current - t_en)*1e6
let vcm_settle_us = (t_vcm - t_en)*1e6
let ibias_ua = abs(i_end1)*1e6
let bias_supply_ua = abs(i_cell)*1e6
let vcm_v = v_end
print settle_us vcm_settle_us ibias_ua drift_pct bias_supply_ua vcm_v
.endc

.end
