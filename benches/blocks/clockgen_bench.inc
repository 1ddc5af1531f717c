* ------------------------------------------------------------------------------
* clockgen_bench.inc : clockgen loads, stimulus and measurements
* ------------------------------------------------------------------------------

.include ../../spice/clockgen.sp

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and stimulus
* ------------------------------------------------------------------------------
vavdd      avdd    0       {avdd}
vdvdd      dvdd    0       {dvdd}

vclk       clk_src 0       pulse(0 {avdd} 10n 1n 1n 61.5n 125n)
rclk       clk_src clk     50

ven        en_src  0       pwl(0 0 200n 0 201n {avdd} 1600n {avdd} 1601n 0)
ren        en_src  en      1k

* Sequencer outputs are released 20 ns after a clkd rising edge. clkd is
* delayed by an ideal line, and each source follows that delayed edge inside
* its window, then returns high when en falls.
eclkd      clkd_buf 0      clkd    0       1
tclkd      clkd_buf 0      clkd_20 0       z0=50 td=20n
rclkd      clkd_20 0       50

bpre       pre_src 0       v = {avdd} * (1 - (time < 518e-9 ? 0 : time < 555e-9 ? v(clkd_20)/{dvdd} : time < 1602e-9 ? 1 : max(0, 1 - (time - 1602e-9)/1e-9)))
rpre       pre_src pre_in  1k
brst       rst_src 0       v = {avdd} * (1 - (time < 768e-9 ? 0 : time < 805e-9 ? v(clkd_20)/{dvdd} : time < 1602e-9 ? 1 : max(0, 1 - (time - 1602e-9)/1e-9)))
rrst       rst_src rst_in  1k

* ------------------------------------------------------------------------------
* Cell and loads
* ------------------------------------------------------------------------------
xdut       clk en rst_in pre_in p1 p1b p2 p2b p1e p2e rst rstb pre preb clkd dvdd avdd 0 clockgen

cp1        p1      0       1.5p
cp1b       p1b     0       1.5p
cp2        p2      0       1.5p
cp2b       p2b     0       1.5p
cp1e       p1e     0       1.0p
cp2e       p2e     0       1.0p
crst       rst     0       0.5p
crstb      rstb    0       0.5p
cpre       pre     0       0.5p
cpreb      preb    0       0.5p
cclkd      clkd    0       20f

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------
.control
save v(clk) v(en) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p2e) v(rst) v(rstb) v(pre) v(preb) v(clkd) v(rst_in) v(pre_in) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 0.2n 2300n

let va   = v(avdd)[0]
let vd   = v(dvdd)[0]
let vm   = va/2
let vlo  = 0.1*va
let vhi  = 0.9*va
let vdm  = vd/2
let vdlo = 0.1*vd
let vdhi = 0.9*vd

* unfound events keep this marker
set events = ( p2f0 p2ef0 p2br0 p1r1 p1f1 p1er1 p1ef1 p1bf1 p1br1 p2r1 p2er1 p2bf1 p2f2 p2ef2 p2br2 p1r2 p1er2 )
set edges  = ( tr_p1 tf_p1 tr_p1b tf_p1b tr_p2 tf_p2 tr_p2b tf_p2b tr_p1e tf_p1e tr_p2e tf_p2e tf_rst tr_rstb tf_pre tr_preb tr_rst tf_rstb tr_pre tf_preb tr_clkd tf_clkd )
set delays = ( clk7 rst7 rstb7 p1r7 clk5 pre5 preb5 p1r5 clk8 clkd8 clkd6 rstin6 clkd4 prein4 )
set levels = ( i_avdd i_dvdd i_off1 i_off2 i_doff1 i_doff2 rst_hold pre_hold q_p1 q_p2 q_p1e q_p2e q_p1b q_p2b q_rst q_rstb q_pre q_preb q_clkd )
foreach name $events $edges $delays $levels
  let $name = -1e9
end

* phase edges of cycle 8 (clk rising at 1010 ns)
meas tran p2f0  when v(p2)=$&vm   fall=1 td=1005n
meas tran p2ef0 when v(p2e)=$&vm  fall=1 td=1005n
meas tran p2br0 when v(p2b)=$&vm  rise=1 td=1005n
meas tran p1r1  when v(p1)=$&vm   rise=1 td=1005n
meas tran p1f1  when v(p1)=$&vm   fall=1 td=1005n
meas tran p1er1 when v(p1e)=$&vm  rise=1 td=1005n
meas tran p1ef1 when v(p1e)=$&vm  fall=1 td=1005n
meas tran p1bf1 when v(p1b)=$&vm  fall=1 td=1005n
meas tran p1br1 when v(p1b)=$&vm  rise=1 td=1005n
meas tran p2r1  when v(p2)=$&vm   rise=1 td=1005n
meas tran p2er1 when v(p2e)=$&vm  rise=1 td=1005n
meas tran p2bf1 when v(p2b)=$&vm  fall=1 td=1005n
meas tran p2f2  when v(p2)=$&vm   fall=2 td=1005n
meas tran p2ef2 when v(p2e)=$&vm  fall=2 td=1005n
meas tran p2br2 when v(p2b)=$&vm  rise=2 td=1005n
meas tran p1r2  when v(p1)=$&vm   rise=2 td=1005n
meas tran p1er2 when v(p1e)=$&vm  rise=2 td=1005n

* 10 to 90 % edges
meas tran tr_p1   trig v(p1)   val=$&vlo rise=1 td=1005n targ v(p1)   val=$&vhi rise=1 td=1005n
meas tran tf_p1   trig v(p1)   val=$&vhi fall=1 td=1005n targ v(p1)   val=$&vlo fall=1 td=1005n
meas tran tr_p1b  trig v(p1b)  val=$&vlo rise=1 td=1005n targ v(p1b)  val=$&vhi rise=1 td=1005n
meas tran tf_p1b  trig v(p1b)  val=$&vhi fall=1 td=1005n targ v(p1b)  val=$&vlo fall=1 td=1005n
meas tran tr_p2   trig v(p2)   val=$&vlo rise=1 td=1005n targ v(p2)   val=$&vhi rise=1 td=1005n
meas tran tf_p2   trig v(p2)   val=$&vhi fall=1 td=1005n targ v(p2)   val=$&vlo fall=1 td=1005n
meas tran tr_p2b  trig v(p2b)  val=$&vlo rise=1 td=1005n targ v(p2b)  val=$&vhi rise=1 td=1005n
meas tran tf_p2b  trig v(p2b)  val=$&vhi fall=1 td=1005n targ v(p2b)  val=$&vlo fall=1 td=1005n
meas tran tr_p1e  trig v(p1e)  val=$&vlo rise=1 td=1005n targ v(p1e)  val=$&vhi rise=1 td=1005n
meas tran tf_p1e  trig v(p1e)  val=$&vhi fall=1 td=1005n targ v(p1e)  val=$&vlo fall=1 td=1005n
meas tran tr_p2e  trig v(p2e)  val=$&vlo rise=1 td=1005n targ v(p2e)  val=$&vhi rise=1 td=1005n
meas tran tf_p2e  trig v(p2e)  val=$&vhi fall=1 td=1005n targ v(p2e)  val=$&vlo fall=1 td=1005n
meas tran tf_rst  trig v(rst)  val=$&vhi fall=1 td=880n  targ v(rst)  val=$&vlo fall=1 td=880n
meas tran tr_rstb trig v(rstb) val=$&vlo rise=1 td=880n  targ v(rstb) val=$&vhi rise=1 td=880n
meas tran tf_pre  trig v(pre)  val=$&vhi fall=1 td=630n  targ v(pre)  val=$&vlo fall=1 td=630n
meas tran tr_preb trig v(preb) val=$&vlo rise=1 td=630n  targ v(preb) val=$&vhi rise=1 td=630n
meas tran tr_rst  trig v(rst)  val=$&vlo rise=1 td=1595n targ v(rst)  val=$&vhi rise=1 td=1595n
meas tran tf_rstb trig v(rstb) val=$&vhi fall=1 td=1595n targ v(rstb) val=$&vlo fall=1 td=1595n
meas tran tr_pre  trig v(pre)  val=$&vlo rise=1 td=1595n targ v(pre)  val=$&vhi rise=1 td=1595n
meas tran tf_preb trig v(preb) val=$&vhi fall=1 td=1595n targ v(preb) val=$&vlo fall=1 td=1595n
meas tran tr_clkd trig v(clkd) val=$&vdlo rise=1 td=1005n targ v(clkd) val=$&vdhi rise=1 td=1005n
meas tran tf_clkd trig v(clkd) val=$&vdhi fall=1 td=1005n targ v(clkd) val=$&vdlo fall=1 td=1005n

* retiming: rst released on cycle 7, pre on cycle 5
meas tran clk7   when v(clk)=$&vm   rise=1 td=880n
meas tran rst7   when v(rst)=$&vm   fall=1 td=880n
meas tran rstb7  when v(rstb)=$&vm  rise=1 td=880n
meas tran p1r7   when v(p1)=$&vm    rise=1 td=880n
meas tran clk5   when v(clk)=$&vm   rise=1 td=630n
meas tran pre5   when v(pre)=$&vm   fall=1 td=630n
meas tran preb5  when v(preb)=$&vm  rise=1 td=630n
meas tran p1r5   when v(p1)=$&vm    rise=1 td=630n
meas tran clk8   when v(clk)=$&vm   rise=1 td=1005n
meas tran clkd8  when v(clkd)=$&vdm rise=1 td=1005n
meas tran clkd6  when v(clkd)=$&vdm rise=1 td=755n
meas tran rstin6 when v(rst_in)=$&vm fall=1 td=755n
meas tran clkd4  when v(clkd)=$&vdm rise=1 td=505n
meas tran prein4 when v(pre_in)=$&vm fall=1 td=505n
meas tran rst_hold find v(rst) at=875n
meas tran pre_hold find v(pre) at=625n

* supply current over whole clock periods
meas tran i_avdd  avg i(vavdd) from=1010n to=1510n
meas tran i_dvdd  avg i(vdvdd) from=1010n to=1510n
meas tran i_off1  avg i(vavdd) from=50n   to=175n
meas tran i_doff1 avg i(vdvdd) from=50n   to=175n
meas tran i_off2  avg i(vavdd) from=1760n to=2260n
meas tran i_doff2 avg i(vdvdd) from=1760n to=2260n

* state after en falls
meas tran q_p1   find v(p1)   at=1700n
meas tran q_p2   find v(p2)   at=1700n
meas tran q_p1e  find v(p1e)  at=1700n
meas tran q_p2e  find v(p2e)  at=1700n
meas tran q_p1b  find v(p1b)  at=1700n
meas tran q_p2b  find v(p2b)  at=1700n
meas tran q_rst  find v(rst)  at=1700n
meas tran q_rstb find v(rstb) at=1700n
meas tran q_pre  find v(pre)  at=1700n
meas tran q_preb find v(preb) at=1700n
meas tran q_clkd find v(clkd) at=1700n

* ------------------------------------------------------------------------------
* Report
* ------------------------------------------------------------------------------
set missing = 0
foreach name $events $edges $delays $levels
  if $name < -1e8
    echo "missing event $name"
    set missing = 1
  end
end

let ns = 1e9
let gap_p1_p2    = (p2r1 - p1f1)*ns
let gap_p2_p1    = (p1r1 - p2f0)*ns
let gap_p2_p1_b  = (p1r2 - p2f2)*ns
let width_p1     = (p1f1 - p1r1)*ns
let width_p2     = (p2f2 - p2r1)*ns
let lead_p1e     = (p1f1 - p1ef1)*ns
let lead_p2e     = (p2f2 - p2ef2)*ns
let sep_p1_p2e   = (p2er1 - p1f1)*ns
let sep_p2_p1e   = (p1er1 - p2f0)*ns
let sep_p2_p1e_b = (p1er2 - p2f2)*ns
let skew_p1b_on  = (p1bf1 - p1r1)*ns
let skew_p1b_off = (p1br1 - p1f1)*ns
let skew_p2b_on  = (p2bf1 - p2r1)*ns
let skew_p2b_off = (p2br2 - p2f2)*ns
let gap_p1b_p2b  = (p2bf1 - p1br1)*ns
let gap_p2b_p1b  = (p1bf1 - p2br0)*ns
let d_clk_rst    = (rst7 - clk7)*ns
let d_clk_rstb   = (rstb7 - clk7)*ns
let d_clk_p1     = (p1r7 - clk7)*ns
let d_clk_pre    = (pre5 - clk5)*ns
let d_clk_preb   = (preb5 - clk5)*ns
let d_clk_p1_5   = (p1r5 - clk5)*ns
let d_clk_clkd   = (clkd8 - clk8)*ns
let d_clkd_rstin = (rstin6 - clkd6)*ns
let d_clkd_prein = (prein4 - clkd4)*ns
let edge_max = 0
foreach name tr_p1 tf_p1 tr_p1b tf_p1b tr_p2 tf_p2 tr_p2b tf_p2b tr_p1e tf_p1e tr_p2e tf_p2e tf_rst tr_rstb tr_rst tf_rstb tf_pre tr_preb tr_pre tf_preb
  let $name = $name*ns
  if $name > edge_max
    let edge_max = $name
  end
end
let tr_clkd = tr_clkd*ns
let tf_clkd = tf_clkd*ns
let ua = 1e6
let na = 1e9

echo "corner            $corner"
echo "gap_p1_p2_ns      $&gap_p1_p2"
echo "gap_p2_p1_ns      $&gap_p2_p1 $&gap_p2_p1_b"
echo "gap_p1b_p2b_ns    $&gap_p1b_p2b"
echo "gap_p2b_p1b_ns    $&gap_p2b_p1b"
echo "width_p1_ns       $&width_p1"
echo "width_p2_ns       $&width_p2"
echo "lead_p1e_ns       $&lead_p1e"
echo "lead_p2e_ns       $&lead_p2e"
echo "sep_p1_p2e_ns     $&sep_p1_p2e"
echo "sep_p2_p1e_ns     $&sep_p2_p1e $&sep_p2_p1e_b"
echo "skew_p1b_ns       $&skew_p1b_on $&skew_p1b_off"
echo "skew_p2b_ns       $&skew_p2b_on $&skew_p2b_off"
echo "edge_p1_ns        $&tr_p1 $&tf_p1"
echo "edge_p1b_ns       $&tr_p1b $&tf_p1b"
echo "edge_p2_ns        $&tr_p2 $&tf_p2"
echo "edge_p2b_ns       $&tr_p2b $&tf_p2b"
echo "edge_p1e_ns       $&tr_p1e $&tf_p1e"
echo "edge_p2e_ns       $&tr_p2e $&tf_p2e"
echo "edge_rst_ns       $&tr_rst $&tf_rst"
echo "edge_rstb_ns      $&tr_rstb $&tf_rstb"
echo "edge_pre_ns       $&tr_pre $&tf_pre"
echo "edge_preb_ns      $&tr_preb $&tf_preb"
echo "edge_clkd_ns      $&tr_clkd $&tf_clkd"
echo "edge_max_ns       $&edge_max"
echo "delay_clk_rst_ns  $&d_clk_rst $&d_clk_rstb"
echo "delay_clk_pre_ns  $&d_clk_pre $&d_clk_preb"
echo "delay_clk_p1_ns   $&d_clk_p1 $&d_clk_p1_5"
echo "delay_clk_clkd_ns $&d_clk_clkd"
echo "release_after_clkd_ns $&d_clkd_rstin $&d_clkd_prein"
echo "hold_rst_pre_v    $&rst_hold $&pre_hold"
echo "state_en_low_v    p1 $&q_p1 p2 $&q_p2 p1e $&q_p1e p2e $&q_p2e p1b $&q_p1b p2b $&q_p2b"
echo "state_en_low_v    rst $&q_rst rstb $&q_rstb pre $&q_pre preb $&q_preb clkd $&q_clkd"
let i_run   = -i_avdd*ua
let i_drun  = -i_dvdd*ua
let i_pd1   = -i_off1*na
let i_pd2   = -i_off2*na
let i_dpd1  = -i_doff1*na
let i_dpd2  = -i_doff2*na
echo "supply_avdd_ua    $&i_run"
echo "supply_dvdd_ua    $&i_drun"
echo "powerdown_avdd_na $&i_pd1 $&i_pd2 (before en, after en falls)"
echo "powerdown_dvdd_na $&i_dpd1 $&i_dpd2"
echo "missing_events    $missing"
.endc
