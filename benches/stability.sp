* ------------------------------------------------------------------------------
* stability.sp : differential and common-mode loop gain of the integrator
* ------------------------------------------------------------------------------
* The differential loop is read by double injection: currents into the
* virtual grounds and into the outputs give the two-port between them, whose
* reset switch and CMFB sit inside the cell where no series source can go.
* The common-mode loop is broken between the CMFB output (cmfb) and the
* op-amp's control input (cmctl), which the cell brings out as two ports, by
* Tian's method. That break leaves the input pair's own common-mode path
* closed, a positive loop of about 40 dB through the virtual grounds, so its
* reading starts at 180 degrees. The margin is read from the loop gain of both
* paths together, which needs that inner loop as well.

.include ../spice/capacitors.sp

* KLU takes 30 % less time than Sparse on the twelve extracted stages.
.option method=gear reltol=1e-5 klu

.param cm_path=4.7meg

* ------------------------------------------------------------------------------
* Bench-only DC paths and probes around one integrator
* ------------------------------------------------------------------------------
* A frozen phase leaves the virtual grounds and the CMFB output on capacitors
* alone. 1 MOhm from each output to its virtual ground sets the differential
* level (corner below 100 kHz with the integrating capacitor). The CMFB output
* is held at the output common mode less VCM - vbref, the charge that
* precharge leaves on the sense capacitors, through cm_path (corner near
* 170 kHz with 200 fF of sense capacitance). Both lie more than two decades
* below their loop's crossover.
.subckt integrator_probe vgp vgn outp outn cmfb cmctl vcm vbref
rdcp   outp    vgn     1meg
rdcn   outn    vgp     1meg
rcmp   outp    outcm   1meg
rcmn   outn    outcm   1meg
eshift outcm   shifted vcm vbref 1
rshift shifted cmfb    {cm_path}

* currents into the virtual grounds and into the outputs
isummingp 0 vgp dc 0 ac 0
isummingn 0 vgn dc 0 ac 0
iinjectp 0 outp dc 0 ac 0 180
iinjectn 0 outn dc 0 ac 0
icommonp 0 outp dc 0 ac 0
icommonn 0 outn dc 0 ac 0

* common-mode break: series voltage from cmfb to cmctl, current into cmfb
vbreak cmctl cmfb dc 0 ac 0
ibreak 0     cmfb dc 0 ac 0
.ends integrator_probe

* ------------------------------------------------------------------------------
* Stage 1 with its capacitors, loaded by stage 2's from1 and stage 3's couple1
* ------------------------------------------------------------------------------
* Source and neighbouring outputs rest at VCM behind 1 kOhm.
.subckt stage1_loop p1 p1b p2 p2b p1e p2e rst rstb rest avdd avss
xbias avdd avss ibias avdd avdd avdd avdd vcm avdd avss bias
rsp rest inp 1k
rsn rest inn 1k
rnp rest nbp 1k
rnn rest nbn 1k
rcp rest cpl 1k
xint vgp vgn outp outn
+ inn inp a1p a1n b1p b1n
+ outp outn a2p a2n b2p b2n
+ nbp nbn a3p a3n b3p b3n
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss cmfb cmctl vcm avdd avss integrator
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
xprobe vgp vgn outp outn cmfb cmctl vcm xint.vbref integrator_probe
.ends stage1_loop

* ------------------------------------------------------------------------------
* Stage 2 with its capacitors, loaded by stage 1's from2 and stage 3's from2
* ------------------------------------------------------------------------------
.subckt stage2_loop p1 p1b p2 p2b p1e p2e rst rstb rest avdd avss
xbias avdd avss ibias avdd avdd avdd avdd vcm avdd avss bias
rsp rest inp 1k
rsn rest inn 1k
rnp rest nbp 1k
rnn rest nbn 1k
xint vgp vgn outp outn
+ inn inp a1p a1n b1p b1n
+ nbp nbn a2p a2n b2p b2n
+ vcm vcm a3p a3n b3p b3n
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss cmfb cmctl vcm avdd avss integrator
xcip vgp outn avss cap2_int
xcin vgn outp avss cap2_int
xc1p b1p a1p avss cap2_from1
xc1n b1n a1n avss cap2_from1
xc2p b2p a2p avss cap2_from3
xc2n b2n a2n avss cap2_from3
xl1p avss outp avss cap1_from2
xl1n avss outn avss cap1_from2
xl2p avss outp avss cap3_from2
xl2n avss outn avss cap3_from2
xprobe vgp vgn outp outn cmfb cmctl vcm xint.vbref integrator_probe
.ends stage2_loop

* ------------------------------------------------------------------------------
* Stage 5 with its capacitors, 1 pF per side and the loads of stages 3 and 4
* ------------------------------------------------------------------------------
.subckt stage5_loop p1 p1b p2 p2b p1e p2e rst rstb rest avdd avss
xbias avdd avss ibias avdd avdd avdd avdd vcm avdd avss bias
rsp rest inp 1k
rsn rest inn 1k
rcp rest cpl 1k
xint vgp vgn outp outn
+ inn inp a1p a1n b1p b1n
+ outp outn a2p a2n b2p b2n
+ vcm vcm a3p a3n b3p b3n
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss cmfb cmctl vcm avdd avss integrator
xcip vgp outn avss cap5_int
xcin vgn outp avss cap5_int
xc1p b1p a1p avss cap5_from4
xc1n b1n a1n avss cap5_from4
xc2p b2p a2p avss cap5_damping
xc2n b2n a2n avss cap5_damping
xc3p vgp cpl avss cap5_couple3
xc3n vgn cpl avss cap5_couple3
xl1p avss outp avss cap4_from5
xl1n avss outn avss cap4_from5
xl2p avss outp avss cap3_couple5
xl2n avss outn avss cap3_couple5
cpinp outp avss 1p
cpinn outn avss 1p
xprobe vgp vgn outp outn cmfb cmctl vcm xint.vbref integrator_probe
.ends stage5_loop

* ------------------------------------------------------------------------------
* Supplies and the frozen phases
* ------------------------------------------------------------------------------
* Each phase line sits at a rail: phase 1, phase 2, and reset during phase 1
* and during phase 2. The cell's own switches carry them.
vavdd avdd 0 {vdd}
vavss avss 0 0
vrest rest 0 {vdd/2}

*                p1   p1b  p2   p2b  p1e  p2e  rst  rstb
xstage1_phase1 avdd avss avss avdd avdd avss avss avdd rest avdd avss stage1_loop
xstage1_phase2 avss avdd avdd avss avss avdd avss avdd rest avdd avss stage1_loop
xstage1_reset1 avdd avss avss avdd avdd avss avdd avss rest avdd avss stage1_loop
xstage1_reset2 avss avdd avdd avss avss avdd avdd avss rest avdd avss stage1_loop
xstage2_phase1 avdd avss avss avdd avdd avss avss avdd rest avdd avss stage2_loop
xstage2_phase2 avss avdd avdd avss avss avdd avss avdd rest avdd avss stage2_loop
xstage2_reset1 avdd avss avss avdd avdd avss avdd avss rest avdd avss stage2_loop
xstage2_reset2 avss avdd avdd avss avss avdd avdd avss rest avdd avss stage2_loop
xstage5_phase1 avdd avss avss avdd avdd avss avss avdd rest avdd avss stage5_loop
xstage5_phase2 avss avdd avdd avss avss avdd avss avdd rest avdd avss stage5_loop
xstage5_reset1 avdd avss avss avdd avdd avss avdd avss rest avdd avss stage5_loop
xstage5_reset2 avss avdd avdd avss avss avdd avdd avss rest avdd avss stage5_loop

* Starting guesses at VCM help the operating point past the high-ohmic nodes.
.nodeset v(xstage1_phase1.outp)={vdd/2} v(xstage1_phase1.outn)={vdd/2} v(xstage1_phase1.vgp)={vdd/2} v(xstage1_phase1.vgn)={vdd/2}
+ v(xstage1_phase1.cmfb)={vdd/2 - 0.7} v(xstage1_phase1.cmctl)={vdd/2 - 0.7} v(xstage1_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_phase2.outp)={vdd/2} v(xstage1_phase2.outn)={vdd/2} v(xstage1_phase2.vgp)={vdd/2} v(xstage1_phase2.vgn)={vdd/2}
+ v(xstage1_phase2.cmfb)={vdd/2 - 0.7} v(xstage1_phase2.cmctl)={vdd/2 - 0.7} v(xstage1_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_reset1.outp)={vdd/2} v(xstage1_reset1.outn)={vdd/2} v(xstage1_reset1.vgp)={vdd/2} v(xstage1_reset1.vgn)={vdd/2}
+ v(xstage1_reset1.cmfb)={vdd/2 - 0.7} v(xstage1_reset1.cmctl)={vdd/2 - 0.7} v(xstage1_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_reset2.outp)={vdd/2} v(xstage1_reset2.outn)={vdd/2} v(xstage1_reset2.vgp)={vdd/2} v(xstage1_reset2.vgn)={vdd/2}
+ v(xstage1_reset2.cmfb)={vdd/2 - 0.7} v(xstage1_reset2.cmctl)={vdd/2 - 0.7} v(xstage1_reset2.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_phase1.outp)={vdd/2} v(xstage2_phase1.outn)={vdd/2} v(xstage2_phase1.vgp)={vdd/2} v(xstage2_phase1.vgn)={vdd/2}
+ v(xstage2_phase1.cmfb)={vdd/2 - 0.7} v(xstage2_phase1.cmctl)={vdd/2 - 0.7} v(xstage2_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_phase2.outp)={vdd/2} v(xstage2_phase2.outn)={vdd/2} v(xstage2_phase2.vgp)={vdd/2} v(xstage2_phase2.vgn)={vdd/2}
+ v(xstage2_phase2.cmfb)={vdd/2 - 0.7} v(xstage2_phase2.cmctl)={vdd/2 - 0.7} v(xstage2_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_reset1.outp)={vdd/2} v(xstage2_reset1.outn)={vdd/2} v(xstage2_reset1.vgp)={vdd/2} v(xstage2_reset1.vgn)={vdd/2}
+ v(xstage2_reset1.cmfb)={vdd/2 - 0.7} v(xstage2_reset1.cmctl)={vdd/2 - 0.7} v(xstage2_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_reset2.outp)={vdd/2} v(xstage2_reset2.outn)={vdd/2} v(xstage2_reset2.vgp)={vdd/2} v(xstage2_reset2.vgn)={vdd/2}
+ v(xstage2_reset2.cmfb)={vdd/2 - 0.7} v(xstage2_reset2.cmctl)={vdd/2 - 0.7} v(xstage2_reset2.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_phase1.outp)={vdd/2} v(xstage5_phase1.outn)={vdd/2} v(xstage5_phase1.vgp)={vdd/2} v(xstage5_phase1.vgn)={vdd/2}
+ v(xstage5_phase1.cmfb)={vdd/2 - 0.7} v(xstage5_phase1.cmctl)={vdd/2 - 0.7} v(xstage5_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_phase2.outp)={vdd/2} v(xstage5_phase2.outn)={vdd/2} v(xstage5_phase2.vgp)={vdd/2} v(xstage5_phase2.vgn)={vdd/2}
+ v(xstage5_phase2.cmfb)={vdd/2 - 0.7} v(xstage5_phase2.cmctl)={vdd/2 - 0.7} v(xstage5_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_reset1.outp)={vdd/2} v(xstage5_reset1.outn)={vdd/2} v(xstage5_reset1.vgp)={vdd/2} v(xstage5_reset1.vgn)={vdd/2}
+ v(xstage5_reset1.cmfb)={vdd/2 - 0.7} v(xstage5_reset1.cmctl)={vdd/2 - 0.7} v(xstage5_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_reset2.outp)={vdd/2} v(xstage5_reset2.outn)={vdd/2} v(xstage5_reset2.vgp)={vdd/2} v(xstage5_reset2.vgn)={vdd/2}
+ v(xstage5_reset2.cmfb)={vdd/2 - 0.7} v(xstage5_reset2.cmctl)={vdd/2 - 0.7} v(xstage5_reset2.xprobe.outcm)={vdd/2}

.control
set cases = ( stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2 )

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Newton and gmin stepping fail on the high-gain loops of the frozen phases at
* the slow corner, and each failed attempt costs minutes. Every operating
* point, those of the AC runs too, is therefore a 12 us transient from zero,
* three and a half time constants of the slowest bench path (1 MOhm on the
* 3.45 pF integrating capacitor of stage 5). 15 us against 30 us moved no
* margin at typical and 85 C by more than 0.11 deg, and 12 us against 15 us
* none at slow and -40 C by more than 0.099 deg (run of b2222e2). Only the end
* of the transient is used, so its steps may be long: 100 ns steps instead of
* 10 ns halved the run and moved no margin by more than 0.001 deg at slow and
* -40 C. 300 ns steps moved no margin at slow and -40 C by more than
* 0.0005 deg, but in the clean-clone run of ca56e22 the operating point at
* typical and -40 C stopped with "timestep too small" at stage 2's bias, so
* the steps stay at 100 ns.
optran 0 0 0 100n 12u 0
op
set dcplot = $curplot
let precharge_v = v(xstage1_phase1.vcm) - v(xstage1_phase1.xint.vbref)
print precharge_v

* A case is read only if its output common mode is within 10 mV of VCM and
* its differential output within 10 mV of zero.
foreach case $cases
  let {$case}_cm_mv = 1e3*abs((v(x{$case}.outp) + v(x{$case}.outn))/2 - v(x{$case}.vcm))
  let {$case}_dm_mv = 1e3*abs(v(x{$case}.outp) - v(x{$case}.outn))
  let {$case}_dc_ok = ({$case}_cm_mv lt 10) and ({$case}_dm_mv lt 10)
  print {$case}_cm_mv {$case}_dm_mv
end

* ------------------------------------------------------------------------------
* Differential loop and inner common-mode loop
* ------------------------------------------------------------------------------
* Current into the virtual grounds, then into the outputs, give the two-port
* between them with every node free, as its operating point needs. The cases
* are symmetric, so each run carries both the differential and the
* common-mode drive (1 A into vgp alone, then -0.5 A into outp and 1.5 A into
* outn), and each loop is read from its own components. A third run drives
* the series source at the break alone. The inner loop is read with the
* control input held: each common-mode quantity adds the multiple of the third
* run that brings v(cmctl) to zero, as a hold would, while cmfb floats.
foreach case $cases
  alter @i.x{$case}.xprobe.isummingp[acmag] = 1
end
ac dec 20 1 2g
set summing_current = $curplot
foreach case $cases
  let {$case}_v1 = v(x{$case}.vgp) - v(x{$case}.vgn)
  let {$case}_w1 = v(x{$case}.outn) - v(x{$case}.outp)
  let {$case}_cm_v1 = (v(x{$case}.vgp) + v(x{$case}.vgn))/2
  let {$case}_cm_w1 = (v(x{$case}.outp) + v(x{$case}.outn))/2
  let {$case}_control1 = v(x{$case}.cmctl)
end

foreach case $cases
  alter @i.x{$case}.xprobe.isummingp[acmag] = 0
  alter @i.x{$case}.xprobe.iinjectp[acmag] = 1
  alter @i.x{$case}.xprobe.iinjectn[acmag] = 1
  alter @i.x{$case}.xprobe.icommonp[acmag] = 0.5
  alter @i.x{$case}.xprobe.icommonn[acmag] = 0.5
end
ac dec 20 1 2g
set output_current = $curplot
foreach case $cases
  let {$case}_v2 = v(x{$case}.vgp) - v(x{$case}.vgn)
  let {$case}_w2 = v(x{$case}.outn) - v(x{$case}.outp)
  let {$case}_cm_v2 = (v(x{$case}.vgp) + v(x{$case}.vgn))/2
  let {$case}_cm_w2 = (v(x{$case}.outp) + v(x{$case}.outn))/2
  let {$case}_control2 = v(x{$case}.cmctl)
end

* ------------------------------------------------------------------------------
* Common-mode break: series voltage, then shunt current
* ------------------------------------------------------------------------------
foreach case $cases
  alter @i.x{$case}.xprobe.iinjectp[acmag] = 0
  alter @i.x{$case}.xprobe.iinjectn[acmag] = 0
  alter @i.x{$case}.xprobe.icommonp[acmag] = 0
  alter @i.x{$case}.xprobe.icommonn[acmag] = 0
  alter @v.x{$case}.xprobe.vbreak[acmag] = 1
end
ac dec 20 1 2g
set break_voltage = $curplot
foreach case $cases
  let {$case}_voltage_ratio = -v(x{$case}.cmfb)/v(x{$case}.cmctl)
  let {$case}_control = v(x{$case}.cmctl)
  let {$case}_hold_v = (v(x{$case}.vgp) + v(x{$case}.vgn))/2
  let {$case}_hold_w = (v(x{$case}.outp) + v(x{$case}.outn))/2
end

foreach case $cases
  alter @v.x{$case}.xprobe.vbreak[acmag] = 0
  alter @i.x{$case}.xprobe.ibreak[acmag] = 1
end
ac dec 20 1 2g
set break_current = $curplot
foreach case $cases
  let {$case}_control_current = -i(v.x{$case}.xprobe.vbreak)
  let {$case}_current_ratio = (1 - {$case}_control_current)/{$case}_control_current
end

* ------------------------------------------------------------------------------
* Loop gain and margin of every case
* ------------------------------------------------------------------------------
* Double injection: the two-port between the summing node (1) and the outputs
* (2), inverted from the two current runs, splits into the feedback network
* ys, the amplifier input yg, its output yo and its open-circuit gain, so the
* loop gain is that of a break at the amplifier input. The differential loop
* is read this way, and so is the inner common-mode loop, whose gain comes out
* negative for positive feedback.
* Tian: the voltage ratio Tv = -v(cmfb)/v(cmctl) of the first run and the
* current ratio Ti of the second, the current into cmfb over that into cmctl,
* give the break's loop gain (Tv Ti - 1)/(Tv + Ti + 2).
* Both common-mode paths: 1 + T is the product of the break's return
* difference, taken with the inner loop closed, and the inner loop's, taken
* with the control input held.
* A margin is read where the loop gain falls through 0 dB. It must start above
* 0 dB with negative feedback and cross exactly once, or the case gives none.
* The worst margins and the flags are control variables, because vectors stay
* in the plot where they were made.
set worst_dm = 1000
set worst_cm = 1000
set ok_dm = 1
set ok_cm = 1
setplot $output_current
foreach is_dm 1 0
  if $is_dm
    set prefix = ""
    set loop = differential
    let summing_drive = 0.5
  else
    set prefix = "cm_"
    set loop = common-mode
    let summing_drive = 1
  end
  foreach case $cases
    let v1 = {$summing_current}.{$case}_{$prefix}v1
    let w1 = {$summing_current}.{$case}_{$prefix}w1
    let v2 = {$case}_{$prefix}v2
    let w2 = {$case}_{$prefix}w2
    if not $is_dm
      let control = {$break_voltage}.{$case}_control
      let k1 = -{$summing_current}.{$case}_control1/control
      let k2 = -{$case}_control2/control
      let v1 = v1 + k1*{$break_voltage}.{$case}_hold_v
      let w1 = w1 + k1*{$break_voltage}.{$case}_hold_w
      let v2 = v2 + k2*{$break_voltage}.{$case}_hold_v
      let w2 = w2 + k2*{$break_voltage}.{$case}_hold_w
    end
    let z11 = v1/summing_drive
    let z21 = w1/summing_drive
    let z12 = v2
    let z22 = w2
    let det = z11*z22 - z12*z21
    let y11 = z22/det
    let y12 = -z12/det
    let y21 = -z21/det
    let y22 = z11/det
    let ys = -y12
    let yg = y11 + y12
    let yo = y22 + y12
    let gain = (y12 - y21)/yo
    let loop_gain = -gain/(1 + yg/yo + yg/ys)
    if not $is_dm
      let inner = loop_gain
      let voltage_ratio = {$break_voltage}.{$case}_voltage_ratio
      let current_ratio = {$break_current}.{$case}_current_ratio
      let break_gain = (voltage_ratio*current_ratio - 1)/(voltage_ratio + current_ratio + 2)
      let loop_gain = (1 + break_gain)*(1 + inner) - 1
      let {$case}_inner_db = db(inner[0])
      let {$case}_break_deg = 180/pi*cph(break_gain)[0]
      print {$case}_inner_db {$case}_break_deg
    end
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    let start_ok = (loop_db[0] gt 0) and (abs(loop_deg[0]) lt 90)
    let above = loop_db gt 0
    let points = length(above)
    let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
    let single = (crossings gt 0.5) and (crossings lt 1.5)
    let case_ok = start_ok and single and {$dcplot}.{$case}_dc_ok
    let crossing = -1
    if case_ok
      meas ac crossing when loop_db=0 fall=1
    end
    if crossing gt 0
      meas ac phase_at find loop_deg at=$&crossing
      let {$case}_{$prefix}phase_margin_deg = 180 + phase_at
      let {$case}_{$prefix}crossing_mhz = crossing/1e6
      print {$case}_{$prefix}phase_margin_deg {$case}_{$prefix}crossing_mhz
      let margin = 180 + phase_at
      if $is_dm
        if margin lt $worst_dm
          set worst_dm = $&margin
        end
      else
        if margin lt $worst_cm
          set worst_cm = $&margin
        end
      end
    else
      let start_db = loop_db[0]
      let start_deg = loop_deg[0]
      echo "stability: $case gives no $loop margin, since it has no operating point or no single 0 dB crossing from negative feedback"
      print start_db start_deg crossings
      if $is_dm
        set ok_dm = 0
      else
        set ok_cm = 0
      end
    end
  end
end
if $ok_dm
  let phase_margin_deg = $worst_dm
  print phase_margin_deg
end
if $ok_cm
  let cm_phase_margin_deg = $worst_cm
  print cm_phase_margin_deg
end
.endc
.end
