* ------------------------------------------------------------------------------
* clockgen.sp : clockgen phases, retiming and current with filter loads
* ------------------------------------------------------------------------------

.include ../../spice/switches.sp

* reltol 1e-3 took 57 instead of 119 CPU-seconds at fast and moved every timing
* figure by at most 16 ps (the narrowest gap by 13 ps at fast and at fast
* sample 6, against a tenth of its 0.43 ns margin) and the running current by
* 0.5 %. The current with EN low is left to the powerdown bench: this deck
* reads it from capacitive currents at the nA level, which moved from 1.7 to
* 1.5 nA and from 0.2 to 6.8 nA with the tolerance.
.option method=gear reltol=1e-3

* ------------------------------------------------------------------------------
* Switch loads
* ------------------------------------------------------------------------------
* Every switch channel sits at VCM, where the filter's plates rest.
.subckt tgate_ten ctl ctlb vcm avdd avss
x1  vcm vcm ctl ctlb avdd avss tgate
x2  vcm vcm ctl ctlb avdd avss tgate
x3  vcm vcm ctl ctlb avdd avss tgate
x4  vcm vcm ctl ctlb avdd avss tgate
x5  vcm vcm ctl ctlb avdd avss tgate
x6  vcm vcm ctl ctlb avdd avss tgate
x7  vcm vcm ctl ctlb avdd avss tgate
x8  vcm vcm ctl ctlb avdd avss tgate
x9  vcm vcm ctl ctlb avdd avss tgate
x10 vcm vcm ctl ctlb avdd avss tgate
.ends tgate_ten

.subckt nswitch_ten ctl vcm avss
x1  vcm vcm ctl avss nswitch
x2  vcm vcm ctl avss nswitch
x3  vcm vcm ctl avss nswitch
x4  vcm vcm ctl avss nswitch
x5  vcm vcm ctl avss nswitch
x6  vcm vcm ctl avss nswitch
x7  vcm vcm ctl avss nswitch
x8  vcm vcm ctl avss nswitch
x9  vcm vcm ctl avss nswitch
x10 vcm vcm ctl avss nswitch
.ends nswitch_ten

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
* Supplies ramp from zero and the run uses uic, because the non-overlap latch
* has no clean operating point at ss, -40 C.
vavdd      avdd    0       pwl(0 0 50n {vdd})
vdvdd      dvdd    0       pwl(0 0 50n {dvdd})
vbody      avdd_sw 0       pwl(0 0 50n {vdd})
vvcm       vcm     0       pwl(0 0 50n {vdd/2})

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* clk falls through its midpoint at whole periods (125 ns), so phase 1 starts there
vclk       clk_src 0       pulse(0 {vdd} 62n 1n 1n 61.5n 125n)
rclk       clk_src clk     50

ven        en_src  0       pwl(0 0 300n 0 301n {vdd} 3300n {vdd} 3301n 0)
ren        en_src  en      1k

* Retiming sweep: ten steps of each input, 250 ns apart, each placed 12.5 ns
* later in the clock period than the one before. rst_in steps in even periods,
* pre_in in odd ones, and both are low once en falls.
vrst       rst_src 0       pwl(0 0 50n {vdd}
+                              753n {vdd} 753.3n 0
+                              1015.5n 0 1015.8n {vdd}
+                              1278n {vdd} 1278.3n 0
+                              1540.5n 0 1540.8n {vdd}
+                              1803n {vdd} 1803.3n 0
+                              2065.5n 0 2065.8n {vdd}
+                              2328n {vdd} 2328.3n 0
+                              2590.5n 0 2590.8n {vdd}
+                              2853n {vdd} 2853.3n 0
+                              3115.5n 0 3115.8n {vdd}
+                              3290n {vdd} 3290.3n 0)
rrst       rst_src rst_in  1k
vpre       pre_src 0       pwl(0 0 50n {vdd}
+                              883n {vdd} 883.3n 0
+                              1145.5n 0 1145.8n {vdd}
+                              1408n {vdd} 1408.3n 0
+                              1670.5n 0 1670.8n {vdd}
+                              1933n {vdd} 1933.3n 0
+                              2195.5n 0 2195.8n {vdd}
+                              2458n {vdd} 2458.3n 0
+                              2720.5n 0 2720.8n {vdd}
+                              2983n {vdd} 2983.3n 0
+                              3245.5n 0 3245.8n {vdd}
+                              3290n {vdd} 3290.3n 0)
rpre       pre_src pre_in  1k

* ------------------------------------------------------------------------------
* Cell and loads
* ------------------------------------------------------------------------------
xdut       clk en rst_in pre_in p1 p1b p2 p2b p1e p2e rst rstb pre preb clkd dvdd avdd 0 clockgen

xload_p1a  p1   p1b  vcm avdd_sw 0 tgate_ten
xload_p1b  p1   p1b  vcm avdd_sw 0 tgate_ten
xload_p1c  p1   p1b  vcm avdd_sw 0 tgate_ten
xload_p2a  p2   p2b  vcm avdd_sw 0 tgate_ten
xload_p2b  p2   p2b  vcm avdd_sw 0 tgate_ten
xload_p2c  p2   p2b  vcm avdd_sw 0 tgate_ten
xload_p1ea p1e  vcm  0 nswitch_ten
xload_p1eb p1e  vcm  0 nswitch_ten
xload_p1ec p1e  vcm  0 nswitch_ten
xload_p2ea p2e  vcm  0 nswitch_ten
xload_p2eb p2e  vcm  0 nswitch_ten
xload_p2ec p2e  vcm  0 nswitch_ten
xload_rst  rst  vcm  0 nswitch_ten
xload_rstb rstb vcm  0 nswitch_ten
xload_pre  pre  vcm  0 nswitch_ten
xload_preb preb vcm  0 nswitch_ten

cwire_p1   p1      0       200f
cwire_p1b  p1b     0       200f
cwire_p2   p2      0       200f
cwire_p2b  p2b     0       200f
cwire_p1e  p1e     0       150f
cwire_p2e  p2e     0       150f
cclkd      clkd    0       20f   $ sequencer clock pin and wire

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(avdd) v(clk) v(en) v(rst_in) v(pre_in) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(rst) v(rstb) v(pre) v(preb) v(clkd) i(vavdd) i(vdvdd)
tran 0.1n 3900n 0 1n uic

define smaller(x, y) (x lt y ? x : y)
define larger(x, y) (x gt y ? x : y)

let va = -1
meas tran va find v(avdd) at=1000n
let vm      = va/2
let period  = 125e-9
let ns      = 1e9
let missing = 0

* phase edges, cycle by cycle
let gap_p1_p2_min   = 1
let gap_p1_p2_max   = -1
let gap_p2_p1_min   = 1
let gap_p2_p1_max   = -1
let width_p1_min    = 1
let width_p2_min    = 1
let lead_p1e_min    = 1
let lead_p2e_min    = 1
let sep_p1e_min     = 1
let sep_p2e_min     = 1
let gap_b_min       = 1
let delay_clk_p1    = 0
let t_p2r_last      = -1
let k = 6
while k <= 25
  foreach name t_p2f t_p2ef t_p2br t_p1r t_p1er t_p1bf t_p1f t_p1ef t_p1br t_p2r t_p2er t_p2bf
    let $name = -1
  end
  let t_low  = k*period - 20e-9
  let t_high = k*period + period/2 - 20e-9
  meas tran t_p2f  when v(p2)=$&vm  fall=1 td=$&t_low
  meas tran t_p2ef when v(p2e)=$&vm fall=1 td=$&t_low
  meas tran t_p2br when v(p2b)=$&vm rise=1 td=$&t_low
  meas tran t_p1r  when v(p1)=$&vm  rise=1 td=$&t_low
  meas tran t_p1er when v(p1e)=$&vm rise=1 td=$&t_low
  meas tran t_p1bf when v(p1b)=$&vm fall=1 td=$&t_low
  meas tran t_p1f  when v(p1)=$&vm  fall=1 td=$&t_high
  meas tran t_p1ef when v(p1e)=$&vm fall=1 td=$&t_high
  meas tran t_p1br when v(p1b)=$&vm rise=1 td=$&t_high
  meas tran t_p2r  when v(p2)=$&vm  rise=1 td=$&t_high
  meas tran t_p2er when v(p2e)=$&vm rise=1 td=$&t_high
  meas tran t_p2bf when v(p2b)=$&vm fall=1 td=$&t_high
  foreach name t_p2f t_p2ef t_p2br t_p1r t_p1er t_p1bf t_p1f t_p1ef t_p1br t_p2r t_p2er t_p2bf
    if $name < 0
      echo "missing edge $name in cycle $&k"
      let missing = missing + 1
    end
  end

  let gap_p1_p2 = t_p2r - t_p1f
  let gap_p2_p1 = t_p1r - t_p2f
  let width_p1  = t_p1f - t_p1r
  let lead_p1e  = t_p1f - t_p1ef
  let lead_p2e  = t_p2f - t_p2ef
  let sep_p1e   = t_p1er - t_p2f
  let sep_p2e   = t_p2er - t_p1f
  let gap_b     = smaller(t_p2bf - t_p1br, t_p1bf - t_p2br)
  let gap_p1_p2_min = smaller(gap_p1_p2_min, gap_p1_p2)
  let gap_p1_p2_max = larger(gap_p1_p2_max, gap_p1_p2)
  let gap_p2_p1_min = smaller(gap_p2_p1_min, gap_p2_p1)
  let gap_p2_p1_max = larger(gap_p2_p1_max, gap_p2_p1)
  let width_p1_min  = smaller(width_p1_min, width_p1)
  let lead_p1e_min  = smaller(lead_p1e_min, lead_p1e)
  let lead_p2e_min  = smaller(lead_p2e_min, lead_p2e)
  let sep_p1e_min   = smaller(sep_p1e_min, sep_p1e)
  let sep_p2e_min   = smaller(sep_p2e_min, sep_p2e)
  let gap_b_min     = smaller(gap_b_min, gap_b)
  if t_p2r_last > 0
    let width_p2_min = smaller(width_p2_min, t_p2f - t_p2r_last)
  end
  let t_p2r_last   = t_p2r
  let delay_clk_p1 = larger(delay_clk_p1, t_p1r - k*period)
  let k = k + 1
end

* 10 to 90 % edges of the loaded lines
let edge_max = 0
let vlo = 0.1*va
let vhi = 0.9*va
foreach line p1 p1b p2 p2b p1e p2e
  let t_a = -1
  let t_b = -1
  meas tran t_a trig v($line) val=$&vlo rise=1 td=1000n targ v($line) val=$&vhi rise=1 td=1000n
  meas tran t_b trig v($line) val=$&vhi fall=1 td=1000n targ v($line) val=$&vlo fall=1 td=1000n
  if (t_a < 0) or (t_b < 0)
    echo "missing slope on $line"
    let missing = missing + 1
  end
  let edge_max = larger(edge_max, larger(t_a, t_b))
end

* Each output step must follow the phase 1 start that first sees its input
* step, at the phase 1 edge, with no extra crossing.
let retime_error_max = 0
let retime_latency_max = 0
let crossings = 0
foreach line rst pre
  set input = "{$line}_in"
  let high = v($line) gt vm
  let n_points = length(high)
  let first = mean(time lt 600e-9)*n_points
  let steps = high[first+1,n_points-1] - high[first,n_points-2]
  let crossings = crossings + mean(abs(steps))*(n_points-1-first)
  let j = 1
  while j <= 10
    let t_out = -1
    let t_in  = -1
    meas tran t_out when v($line)=$&vm cross=$&j td=600n
    meas tran t_in  when v($input)=$&vm cross=$&j td=600n
    if (t_out < 0) or (t_in < 0)
      echo "missing retimed step $&j on $line"
      let missing = missing + 1
    end
    let edge_start = floor(t_out/period)*period
    let retime_error_max   = larger(retime_error_max, abs(t_out - edge_start - delay_clk_p1))
    let retime_latency_max = larger(retime_latency_max, t_out - t_in)
    let j = j + 1
  end
end

* supply current over whole clock periods
let i_run = -1
let i_run_d = -1
meas tran i_run   avg i(vavdd) from=1000n to=3000n
meas tran i_run_d avg i(vdvdd) from=1000n to=3000n

* state while en is low, with rst_in and pre_in low
let low_max  = 0
let high_min = va
foreach line p1 p2 p1e p2e rstb preb
  let v_peak = -1
  meas tran v_peak max v($line) from=3375n to=3875n
  let low_max = larger(low_max, v_peak)
end
foreach line p1b p2b rst pre
  let v_floor = -1
  meas tran v_floor min v($line) from=3375n to=3875n
  let high_min = smaller(high_min, v_floor)
end
let clkd_off_max = -1
let clkd_high    = -1
meas tran clkd_off_max max v(clkd) from=3375n to=3875n
meas tran clkd_high    max v(clkd) from=1000n to=1250n

if missing > 0
  echo "clockgen: $&missing events not found"
  quit 1
end

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
let gap_min_ns            = min(gap_p1_p2_min, gap_p2_p1_min)*ns
let gap_max_ns            = max(gap_p1_p2_max, gap_p2_p1_max)*ns
let width_min_ns          = min(width_p1_min, width_p2_min)*ns
let gap_p1_p2_min_ns      = gap_p1_p2_min*ns
let gap_p1_p2_max_ns      = gap_p1_p2_max*ns
let gap_p2_p1_min_ns      = gap_p2_p1_min*ns
let gap_p2_p1_max_ns      = gap_p2_p1_max*ns
let width_p1_min_ns       = width_p1_min*ns
let width_p2_min_ns       = width_p2_min*ns
let lead_p1e_min_ns       = lead_p1e_min*ns
let lead_p2e_min_ns       = lead_p2e_min*ns
let sep_p1e_min_ns        = sep_p1e_min*ns
let sep_p2e_min_ns        = sep_p2e_min*ns
let gap_complement_min_ns = gap_b_min*ns
let edge_max_ns           = edge_max*ns
let delay_clk_p1_ns       = delay_clk_p1*ns
let retime_error_ns       = retime_error_max*ns
let retime_latency_ns     = retime_latency_max*ns
let retime_crossings      = crossings
let supply_avdd_ua        = abs(i_run)*1e6
let supply_dvdd_ua        = abs(i_run_d)*1e6
let enable_low_max_v      = low_max
let enable_high_min_v     = high_min
let clkd_off_v            = clkd_off_max
let clkd_on_v             = clkd_high
print gap_p1_p2_min_ns gap_p1_p2_max_ns gap_p2_p1_min_ns gap_p2_p1_max_ns
print width_p1_min_ns width_p2_min_ns lead_p1e_min_ns lead_p2e_min_ns
print sep_p1e_min_ns sep_p2e_min_ns gap_complement_min_ns edge_max_ns
print delay_clk_p1_ns retime_error_ns retime_latency_ns retime_crossings
print supply_avdd_ua supply_dvdd_ua
print enable_low_max_v enable_high_min_v clkd_off_v clkd_on_v
print gap_min_ns gap_max_ns width_min_ns
.endc

.end
