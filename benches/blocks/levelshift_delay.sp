* ------------------------------------------------------------------------------
* levelshift_delay.sp : level shifter delay, edges and static current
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
* Shifter with the enable load on each output
* ------------------------------------------------------------------------------

* 2 pF stands for the gates of the bias, five op-amps and clockgen on en_a,
* and the same is placed on outb to cover enb_a.
xshift in out outb dvdd avdd 0 levelshift
cout   out  0 2p
coutb  outb 0 2p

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
let out_low  = 0.1*out_high
let out_top  = 0.9*out_high

* Each result starts at -1 so that a failed measure is caught below.
let t_in_rise = -1
let t_in_fall = -1
let t_out_rise = -1
let t_out_fall = -1
let t_outb_fall = -1
let t_outb_rise = -1
let t_rise_start = -1
let t_rise_end = -1
let t_fall_start = -1
let t_fall_end = -1
let t_b_rise_start = -1
let t_b_rise_end = -1
let t_b_fall_start = -1
let t_b_fall_end = -1
meas tran t_in_rise   when v(in)=$&in_half    rise=1
meas tran t_in_fall   when v(in)=$&in_half    fall=1
meas tran t_out_rise  when v(out)=$&out_half  rise=1
meas tran t_out_fall  when v(out)=$&out_half  fall=1
meas tran t_outb_fall when v(outb)=$&out_half fall=1
meas tran t_outb_rise when v(outb)=$&out_half rise=1
meas tran t_rise_start   when v(out)=$&out_low  rise=1
meas tran t_rise_end     when v(out)=$&out_top  rise=1
meas tran t_fall_start   when v(out)=$&out_top  fall=1
meas tran t_fall_end     when v(out)=$&out_low  fall=1
meas tran t_b_rise_start when v(outb)=$&out_low rise=1
meas tran t_b_rise_end   when v(outb)=$&out_top rise=1
meas tran t_b_fall_start when v(outb)=$&out_top fall=1
meas tran t_b_fall_end   when v(outb)=$&out_low fall=1

if (t_in_rise < 0) or (t_in_fall < 0) or (t_out_rise < 0) or (t_out_fall < 0) or (t_outb_fall < 0) or (t_outb_rise < 0)
  echo "levelshift_delay: an output did not switch"
  quit 1
end
if (t_rise_start < 0) or (t_rise_end < 0) or (t_fall_start < 0) or (t_fall_end < 0) or (t_b_rise_start < 0) or (t_b_rise_end < 0) or (t_b_fall_start < 0) or (t_b_fall_end < 0)
  echo "levelshift_delay: an edge did not complete"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let rise_ns = (t_out_rise - t_in_rise)*1e9
let fall_ns = (t_out_fall - t_in_fall)*1e9
let outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
let outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
let delay_ns = max(max(rise_ns, fall_ns), max(outb_fall_ns, outb_rise_ns))
let edge_out_ns = max(t_rise_end - t_rise_start, t_fall_end - t_fall_start)*1e9
let edge_outb_ns = max(t_b_rise_end - t_b_rise_start, t_b_fall_end - t_b_fall_start)*1e9
let edge_ns = max(edge_out_ns, edge_outb_ns)

* static currents, input high then low
meas tran avdd_high avg i(vavdd) from=250n to=290n
meas tran avdd_low  avg i(vavdd) from=450n to=490n
meas tran dvdd_high avg i(vdvdd) from=250n to=290n
meas tran dvdd_low  avg i(vdvdd) from=450n to=490n
let avdd_static_na = max(abs(avdd_high), abs(avdd_low))*1e9
let dvdd_static_na = max(abs(dvdd_high), abs(dvdd_low))*1e9

print rise_ns fall_ns outb_fall_ns outb_rise_ns delay_ns edge_ns avdd_static_na dvdd_static_na
.endc

.end
