* ------------------------------------------------------------------------------
* two_loops.sp : common-mode loop reading on a loop of known gain
* ------------------------------------------------------------------------------
* The output node o is driven by an inverting transconductance from the
* control input c and a non-inverting one from the virtual ground g, so it has
* a CMFB loop and a positive inner loop of 34 dB, as the integrator has. Its
* loop gain through both paths is known in closed form. The runs and the
* arithmetic follow benches/stability.sp.

* amplifier, with a second pole near 300 MHz in the control path
econtrol pole_in 0 c 0 1
rpole    pole_in pole 1k
cpole    pole 0 0.53p
gcontrol 0 o pole 0 -2m
ginner   0 o g 0 0.5m
rout     o 0 100k
cout     o 0 1p

* sense capacitors, CMFB output s and control input c
csense  o s 200f
cpar    s 0 40f
rpath   o s 10meg
cgate   c 0 30f

* integrating capacitor and virtual ground
cint    o g 2p
cvg     g 0 300f
rdc     o g 1meg

* break and injections as in the bench
vbreak  c s dc 0 ac 0
ibreak  0 s dc 0 ac 0
isumming 0 g dc 0 ac 0
iinject  0 o dc 0 ac 0

.control
* two-port from currents into g and into o
alter @isumming[acmag] = 1
ac dec 20 1 10g
set summing_current = $curplot
let v1 = v(g)
let w1 = v(o)
let control1 = v(c)
alter @isumming[acmag] = 0
alter @iinject[acmag] = 1
ac dec 20 1 10g
set output_current = $curplot
let v2 = v(g)
let w2 = v(o)
let control2 = v(c)

* break, whose voltage run also holds the control input for the inner loop
alter @iinject[acmag] = 0
alter @vbreak[acmag] = 1
ac dec 20 1 10g
set break_voltage = $curplot
let voltage_ratio = -v(s)/v(c)
let control = v(c)
let hold_v = v(g)
let hold_w = v(o)
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 1 10g
let control_current = -i(vbreak)
let current_ratio = (1 - control_current)/control_current

* bench arithmetic
let k1 = -{$summing_current}.control1/{$break_voltage}.control
let k2 = -{$output_current}.control2/{$break_voltage}.control
let v1 = {$summing_current}.v1 + k1*{$break_voltage}.hold_v
let w1 = {$summing_current}.w1 + k1*{$break_voltage}.hold_w
let v2 = {$output_current}.v2 + k2*{$break_voltage}.hold_v
let w2 = {$output_current}.w2 + k2*{$break_voltage}.hold_w
let det = v1*w2 - v2*w1
let y11 = w2/det
let y12 = -v2/det
let y21 = -w1/det
let y22 = v1/det
let ys = -y12
let yg = y11 + y12
let yo = y22 + y12
let gain = (y12 - y21)/yo
let inner = -gain/(1 + yg/yo + yg/ys)
let ratio_v = {$break_voltage}.voltage_ratio
let break_gain = (ratio_v*current_ratio - 1)/(ratio_v + current_ratio + 2)
let loop_gain = (1 + break_gain)*(1 + inner) - 1

* closed form, a break at o through both paths
let s = 2*pi*frequency*j(1)
let sense = (s*200f + 1/10meg)/(s*270f + 1/10meg)
let feedback = (s*2p + 1/1meg)/(s*2.3p + 1/1meg)
let load = 1/100k + s*1p + 1/(1/(s*200f + 1/10meg) + 1/(s*70f)) + 1/(1/(s*2p + 1/1meg) + 1/(s*300f))
let pole = 1/(1 + s*1k*0.53p)
let expected = (2m*sense*pole - 0.5m*feedback)/load

let loop_db = db(loop_gain)
let expected_db = db(expected)
meas ac crossing when loop_db=0 fall=1
meas ac expected_crossing when expected_db=0 fall=1
let loop_deg = 180/pi*cph(loop_gain)
let expected_deg = 180/pi*cph(expected)
meas ac phase_at find loop_deg at=$&crossing
meas ac expected_phase_at find expected_deg at=$&expected_crossing
let error_pct = 100*vecmax(abs(loop_gain - expected)/abs(expected))
let margin_error_deg = phase_at - expected_phase_at
let break_start_deg = 180/pi*cph(break_gain)[0]
let inner_start_db = db(inner[0])
let inner_start_deg = 180/pi*cph(inner)[0]
print error_pct margin_error_deg break_start_deg inner_start_db inner_start_deg
.endc
.end
