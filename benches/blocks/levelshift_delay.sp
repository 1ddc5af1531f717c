* ------------------------------------------------------------------------------
* levelshift_delay.sp : level shifter delay, edges and static current
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and inputs
* ------------------------------------------------------------------------------

vavdd  avdd 0 {vdd}
vdvdd  dvdd 0 {dvdd}

* standard-cell drivers, 0.3 ns edges through 1 kOhm
vin    in_src 0 pulse(0 {dvdd} 100n 0.3n 0.3n 200n 400n)
ren    in_src en_d  1k
rrst   in_src rst_d 1k
rpre   in_src pre_d 1k

* ------------------------------------------------------------------------------
* Shifters and loads
* ------------------------------------------------------------------------------

* 2 pF stands for the gates of the bias, five op-amps and clockgen on en_a, and
* the same is placed on enb_a. rst_a and pre_a each see one retiming flop input.
xshift en_d rst_d pre_d en_a enb_a rst_a pre_a dvdd avdd 0 levelshift
cen    en_a  0 2p
cenb   enb_a 0 2p
crst   rst_a 0 50f
cpre   pre_a 0 50f

.tran 0.05n 500n

.control
save en_d en_a enb_a rst_a pre_a avdd vavdd#branch vdvdd#branch
run

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------

meas tran in_high avg v(en_d) from=250n to=290n
meas tran supply  avg v(avdd) from=250n to=290n
let in_half    = in_high/2
let out_half   = supply/2
let out_bottom = 0.1*supply
let out_top    = 0.9*supply

* ------------------------------------------------------------------------------
* Delays and edges
* ------------------------------------------------------------------------------

* Every time starts at -1 and is checked, so that a measure that found no
* event voids the run.
let t_in_rise = -1
let t_in_fall = -1
meas tran t_in_rise when v(en_d)=$&in_half rise=1
meas tran t_in_fall when v(en_d)=$&in_half fall=1
if (t_in_rise < 0) or (t_in_fall < 0)
  echo "levelshift_delay: the input did not switch"
  quit 1
end

let delay_max = 0
let edge_max  = 0
foreach line en_a enb_a rst_a pre_a
  let t_rise = -1
  let t_fall = -1
  let t_rise_start = -1
  let t_rise_end = -1
  let t_fall_start = -1
  let t_fall_end = -1
  meas tran t_rise       when v($line)=$&out_half   rise=1
  meas tran t_fall       when v($line)=$&out_half   fall=1
  meas tran t_rise_start when v($line)=$&out_bottom rise=1
  meas tran t_rise_end   when v($line)=$&out_top    rise=1
  meas tran t_fall_start when v($line)=$&out_top    fall=1
  meas tran t_fall_end   when v($line)=$&out_bottom fall=1
  if (t_rise < 0) or (t_fall < 0) or (t_rise_start < 0) or (t_rise_end < 0) or (t_fall_start < 0) or (t_fall_end < 0)
    echo "levelshift_delay: $line did not switch"
    quit 1
  end

  * enb_a falls on the input's rising edge, the others rise
  if t_rise < t_fall
    let delay = max(t_rise - t_in_rise, t_fall - t_in_fall)
  else
    let delay = max(t_fall - t_in_rise, t_rise - t_in_fall)
  end
  if delay < 0
    echo "levelshift_delay: $line moved before its input"
    quit 1
  end
  let delay_max = max(delay_max, delay)
  let edge_max  = max(edge_max, max(t_rise_end - t_rise_start, t_fall_end - t_fall_start))
end
let delay_ns = delay_max*1e9
let edge_ns  = edge_max*1e9

* ------------------------------------------------------------------------------
* Static currents, input high then low
* ------------------------------------------------------------------------------

meas tran avdd_high avg i(vavdd) from=250n to=290n
meas tran avdd_low  avg i(vavdd) from=450n to=490n
meas tran dvdd_high avg i(vdvdd) from=250n to=290n
meas tran dvdd_low  avg i(vdvdd) from=450n to=490n
let avdd_static_na = max(abs(avdd_high), abs(avdd_low))*1e9
let dvdd_static_na = max(abs(dvdd_high), abs(dvdd_low))*1e9

print delay_ns edge_ns avdd_static_na dvdd_static_na
.endc

.end
