* ------------------------------------------------------------------------------
* levelshift_delay.sp : level shifter delay and static current
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

.param vdd=3.3
.param dvdd=1.2
.include ../../spice/levelshift.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and input
* ------------------------------------------------------------------------------

vavdd  avdd 0 {vdd}
vdvdd  dvdd 0 {dvdd}

* standard-cell driver, 0.3 ns edges through 1 kOhm
vin    in_src 0 pulse(0 {dvdd} 100n 0.3n 0.3n 200n 400n)
rin    in_src in 1k

* ------------------------------------------------------------------------------
* Shifter with 100 fF on each output
* ------------------------------------------------------------------------------

xshift in out outb dvdd avdd 0 levelshift
cout   out  0 100f
coutb  outb 0 100f

.tran 0.05n 500n

.control
save in out outb vavdd#branch vdvdd#branch
run

* ------------------------------------------------------------------------------
* Delays
* ------------------------------------------------------------------------------

meas tran in_high  avg v(in)  from=250n to=290n
meas tran out_high avg v(out) from=250n to=290n
let in_half  = in_high/2
let out_half = out_high/2

* Each result starts at -1 so that a failed measure is caught below.
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
let t_outb_fall = -1
let t_outb_rise = -1
meas tran t_in_rise   when v(in)=$&in_half    rise=1
meas tran t_in_fall   when v(in)=$&in_half    fall=1
meas tran t_out_rise  when v(out)=$&out_half  rise=1
meas tran t_out_fall  when v(out)=$&out_half  fall=1
meas tran t_outb_fall when v(outb)=$&out_half fall=1
meas tran t_outb_rise when v(outb)=$&out_half rise=1

if (t_in_rise < 0) or (t_in_fall < 0) or (t_out_rise < 0) or (t_out_fall < 0) or (t_outb_fall < 0) or (t_outb_rise < 0)
  echo "levelshift_delay: an output did not switch"
  quit 1
end

let rise_ns = (t_out_rise - t_in_rise)*1e9
let fall_ns = (t_out_fall - t_in_fall)*1e9
let outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
let delay_ns = max(max(rise_ns, fall_ns), max(outb_fall_ns, outb_rise_ns))

* ------------------------------------------------------------------------------
* Static currents, input high then low
* ------------------------------------------------------------------------------

meas tran avdd_high avg i(vavdd) from=250n to=290n
meas tran avdd_low  avg i(vavdd) from=450n to=490n
meas tran dvdd_high avg i(vdvdd) from=250n to=290n
meas tran dvdd_low  avg i(vdvdd) from=450n to=490n
let avdd_static_na = max(abs(avdd_high), abs(avdd_low))*1e9
let dvdd_static_na = max(abs(dvdd_high), abs(dvdd_low))*1e9

print rise_ns fall_ns outb_fall_ns outb_rise_ns delay_ns avdd_static_na dvdd_static_na
.endc

.end
