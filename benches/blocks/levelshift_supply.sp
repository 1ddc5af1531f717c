* ------------------------------------------------------------------------------
* levelshift_supply.sp : rest state through supply ramps
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

.param vdd=3.3
.param dvdd=1.2
.include ../../spice/levelshift.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Case A: AVDD ramps with DVDD absent
* ------------------------------------------------------------------------------

vavdd_a avdd_a 0 pwl(0 0 1u 0 11u {vdd})
vdvdd_a dvdd_a 0 0
rin_a   dvdd_a in_a 1k
xshift_a in_a out_a outb_a dvdd_a avdd_a 0 levelshift
cout_a   out_a  0 2p
coutb_a  outb_a 0 2p

* ------------------------------------------------------------------------------
* Case B: DVDD ramps under AVDD with EN low
* ------------------------------------------------------------------------------

vavdd_b avdd_b 0 {vdd}
vdvdd_b dvdd_b 0 pwl(0 0 1u 0 11u {dvdd})
rin_b   0 in_b 1k
xshift_b in_b out_b outb_b dvdd_b avdd_b 0 levelshift
cout_b   out_b  0 2p
coutb_b  outb_b 0 2p

* ------------------------------------------------------------------------------
* Case C: AVDD ramps with DVDD present and EN low
* ------------------------------------------------------------------------------

vavdd_c avdd_c 0 pwl(0 0 1u 0 11u {vdd})
vdvdd_c dvdd_c 0 {dvdd}
rin_c   0 in_c 1k
xshift_c in_c out_c outb_c dvdd_c avdd_c 0 levelshift
cout_c   out_c  0 2p
coutb_c  outb_c 0 2p

* ------------------------------------------------------------------------------
* Case D: DVDD falls under AVDD with EN high
* ------------------------------------------------------------------------------

* The input follows DVDD, so the latch holds out high until DVDD is gone.
vavdd_d avdd_d 0 {vdd}
vdvdd_d dvdd_d 0 pwl(0 {dvdd} 2u {dvdd} 4u 0)
rin_d   dvdd_d in_d 1k
xshift_d in_d out_d outb_d dvdd_d avdd_d 0 levelshift
cout_d   out_d  0 2p
coutb_d  outb_d 0 2p

.tran 10n 60u

.control
save out_a outb_a out_b outb_b out_c outb_c out_d outb_d
+ vavdd_a#branch vavdd_b#branch vavdd_c#branch vavdd_d#branch
run

* ------------------------------------------------------------------------------
* Out during the ramps
* ------------------------------------------------------------------------------

meas tran a_peak max v(out_a)
meas tran b_peak max v(out_b)
meas tran c_peak max v(out_c)
let out_peak_v = max(max(a_peak, b_peak), c_peak)

* ------------------------------------------------------------------------------
* Final states
* ------------------------------------------------------------------------------

meas tran a_out  avg v(out_a)  from=55u to=60u
meas tran b_out  avg v(out_b)  from=55u to=60u
meas tran c_out  avg v(out_c)  from=55u to=60u
meas tran d_out  avg v(out_d)  from=55u to=60u
meas tran a_outb avg v(outb_a) from=55u to=60u
meas tran b_outb avg v(outb_b) from=55u to=60u
meas tran c_outb avg v(outb_c) from=55u to=60u
meas tran d_outb avg v(outb_d) from=55u to=60u
let out_rest_v = max(max(a_out, b_out), max(c_out, d_out))
let outb_rest_v = min(min(a_outb, b_outb), min(c_outb, d_outb))

* ------------------------------------------------------------------------------
* Supply currents
* ------------------------------------------------------------------------------

let supply_a = -i(vavdd_a)
let supply_b = -i(vavdd_b)
let supply_c = -i(vavdd_c)
let supply_d = -i(vavdd_d)
meas tran a_rest avg supply_a from=55u to=60u
meas tran d_rest avg supply_d from=55u to=60u
meas tran c_rest avg supply_c from=55u to=60u
meas tran a_ramp avg supply_a from=1u to=11u
meas tran b_ramp avg supply_b from=1u to=11u
meas tran c_ramp avg supply_c from=1u to=11u
meas tran a_max max supply_a
meas tran b_max max supply_b
meas tran c_max max supply_c
let rest_na = max(abs(a_rest), abs(d_rest))*1e9
let idle_na = abs(c_rest)*1e9
let ramp_ua = max(max(abs(a_ramp), abs(b_ramp)), abs(c_ramp))*1e6
let peak_ua = max(max(abs(a_max), abs(b_max)), abs(c_max))*1e6

* ------------------------------------------------------------------------------
* Rest time after DVDD starts to fall
* ------------------------------------------------------------------------------

let half = d_outb/2
let t_rest = -1
meas tran t_rest when v(out_d)=$&half fall=last
if (t_rest < 0)
  echo "levelshift_supply: out_d never fell"
  quit 1
end
let rest_us = (t_rest - 2u)*1e6

print out_peak_v out_rest_v outb_rest_v rest_na idle_na ramp_ua peak_ua rest_us
.endc

.end
