* ------------------------------------------------------------------------------
* levelshift_supply.sp : rest state through supply ramps
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

.param vdd=3.3
.param dvdd=1.2
.include ../../spice/levelshift.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Case A: AVDD ramps with DVDD at 0 V
* ------------------------------------------------------------------------------

vavdd_a avdd_a 0 pwl(0 0 1u 0 11u {vdd})
vdvdd_a dvdd_a 0 0
rin_a   dvdd_a in_a 1k
xshift_a in_a out_a outb_a dvdd_a avdd_a 0 levelshift
cout_a   out_a  0 100f
coutb_a  outb_a 0 100f

* ------------------------------------------------------------------------------
* Case B: DVDD ramps down under AVDD with the input high
* ------------------------------------------------------------------------------

* The input follows DVDD, so the latch holds out high until DVDD is gone.
vavdd_b avdd_b 0 {vdd}
vdvdd_b dvdd_b 0 pwl(0 {dvdd} 2u {dvdd} 4u 0)
rin_b   dvdd_b in_b 1k
xshift_b in_b out_b outb_b dvdd_b avdd_b 0 levelshift
cout_b   out_b  0 100f
coutb_b  outb_b 0 100f

* ------------------------------------------------------------------------------
* Case C: AVDD ramps with DVDD present and the input low
* ------------------------------------------------------------------------------

vavdd_c avdd_c 0 pwl(0 0 1u 0 11u {vdd})
vdvdd_c dvdd_c 0 {dvdd}
rin_c   0 in_c 1k
xshift_c in_c out_c outb_c dvdd_c avdd_c 0 levelshift
cout_c   out_c  0 100f
coutb_c  outb_c 0 100f

.tran 10n 60u

.control
save out_a outb_a out_b outb_b out_c outb_c vavdd_a#branch vavdd_b#branch vavdd_c#branch vdvdd_c#branch
run

* ------------------------------------------------------------------------------
* Final states and currents
* ------------------------------------------------------------------------------

meas tran a_out  avg v(out_a)  from=55u to=60u
meas tran a_outb avg v(outb_a) from=55u to=60u
meas tran b_out  avg v(out_b)  from=55u to=60u
meas tran b_outb avg v(outb_b) from=55u to=60u
meas tran c_out  avg v(out_c)  from=55u to=60u
meas tran c_outb avg v(outb_c) from=55u to=60u
meas tran a_avdd avg i(vavdd_a) from=55u to=60u
meas tran b_avdd avg i(vavdd_b) from=55u to=60u
meas tran c_avdd avg i(vavdd_c) from=55u to=60u
meas tran c_dvdd avg i(vdvdd_c) from=55u to=60u
meas tran b_peak max i(vavdd_b) from=4u to=60u

* ------------------------------------------------------------------------------
* Rest time after DVDD is gone
* ------------------------------------------------------------------------------

let half = a_outb/2
let t_rest = -1
meas tran t_rest when v(out_b)=$&half fall=last
if (t_rest < 0)
  echo "levelshift_supply: out_b never fell"
  quit 1
end

let rest_b_us = (t_rest - 4u)*1e6
let rest_ok = (a_out < 0.1) & (b_out < 0.1) & (c_out < 0.1) & (a_outb > 0.9*half*2) & (b_outb > 0.9*half*2) & (c_outb > 0.9*half*2)
let rest_a_na = abs(a_avdd)*1e9
let rest_b_na = abs(b_avdd)*1e9
let rest_c_na = abs(c_avdd)*1e9
let rest_c_dvdd_na = abs(c_dvdd)*1e9
let peak_b_ua = abs(b_peak)*1e6
print a_out a_outb b_out b_outb c_out c_outb
print rest_ok rest_b_us rest_a_na rest_b_na rest_c_na rest_c_dvdd_na peak_b_ua
.endc

.end
