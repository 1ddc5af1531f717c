* ------------------------------------------------------------------------------
* stability.sp : differential and common-mode loop gain of the integrator
* ------------------------------------------------------------------------------
* The loop gain is found by double injection: a voltage at the summing node
* (the virtual grounds, or the CMFB sense node) and a current at the outputs.
* Both runs give the two-port seen between the summing node and the outputs,
* and the loop gain is that of a break between the feedback network and the
* amplifier input, as in Tian's method. Every path of either loop runs between
* these two ports, including the reset switch and the CMFB inside the cell,
* where no series source can be placed.

.include ../spice/capacitors.sp
.option method=gear reltol=1e-5

* ------------------------------------------------------------------------------
* Bench-only DC paths and probes around one integrator
* ------------------------------------------------------------------------------
* A frozen phase leaves the virtual grounds and the sense node on capacitors
* alone. The 1 MOhm paths set their DC levels, and the sense node is held at
* the output common mode less the precharge voltage VCM - vbref, which is the
* charge that precharge leaves on the sense capacitors. Their corners lie near
* 50 kHz and 500 kHz, two decades below either crossover, and they belong to
* the feedback network that the double injection measures.
.subckt integrator_probe vgp vgn outp outn sense
rdcp outp vgn 1meg
rdcn outn vgp 1meg
rcmp outp outcm 1meg
rcmn outn outcm 1meg
vshift outcm shifted dc {shift}
rshift shifted sense 1meg

* summing node driven through 1 F, which blocks DC
cforcep vgp forcep 1
cforcen vgn forcen 1
vforcep forcep 0 dc 0 ac 0
vforcen forcen 0 dc 0 ac 0 180
cforcec sense forcec 1e-21
vforcec forcec 0 dc 0 ac 0

* current into the outputs
iinjectp 0 outp dc 0 ac 0 180
iinjectn 0 outn dc 0 ac 0
icommonp 0 outp dc 0 ac 0
icommonn 0 outn dc 0 ac 0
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
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss vcm avdd avss integrator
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
xprobe vgp vgn outp outn xint.cmfb integrator_probe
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
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss vcm avdd avss integrator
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
xprobe vgp vgn outp outn xint.cmfb integrator_probe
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
+ p1 p1b p2 p2b p1e p2e rst rstb avss avdd ibias avdd avss vcm avdd avss integrator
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
xprobe vgp vgn outp outn xint.cmfb integrator_probe
.ends stage5_loop

* ------------------------------------------------------------------------------
* Supplies and the frozen phases
* ------------------------------------------------------------------------------
* Each phase line sits at a rail: phase 1, phase 2, and reset during phase 1
* and during phase 2. The cell's own switches carry them.
.param shift=0.7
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

* Starting guesses at VCM help the operating point past the 1 MOhm nodes.
.nodeset v(xstage1_phase1.outp)={vdd/2} v(xstage1_phase1.outn)={vdd/2} v(xstage1_phase1.vgp)={vdd/2} v(xstage1_phase1.vgn)={vdd/2}
+ v(xstage1_phase1.xint.cmfb)={vdd/2 - shift} v(xstage1_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_phase2.outp)={vdd/2} v(xstage1_phase2.outn)={vdd/2} v(xstage1_phase2.vgp)={vdd/2} v(xstage1_phase2.vgn)={vdd/2}
+ v(xstage1_phase2.xint.cmfb)={vdd/2 - shift} v(xstage1_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_reset1.outp)={vdd/2} v(xstage1_reset1.outn)={vdd/2} v(xstage1_reset1.vgp)={vdd/2} v(xstage1_reset1.vgn)={vdd/2}
+ v(xstage1_reset1.xint.cmfb)={vdd/2 - shift} v(xstage1_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage1_reset2.outp)={vdd/2} v(xstage1_reset2.outn)={vdd/2} v(xstage1_reset2.vgp)={vdd/2} v(xstage1_reset2.vgn)={vdd/2}
+ v(xstage1_reset2.xint.cmfb)={vdd/2 - shift} v(xstage1_reset2.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_phase1.outp)={vdd/2} v(xstage2_phase1.outn)={vdd/2} v(xstage2_phase1.vgp)={vdd/2} v(xstage2_phase1.vgn)={vdd/2}
+ v(xstage2_phase1.xint.cmfb)={vdd/2 - shift} v(xstage2_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_phase2.outp)={vdd/2} v(xstage2_phase2.outn)={vdd/2} v(xstage2_phase2.vgp)={vdd/2} v(xstage2_phase2.vgn)={vdd/2}
+ v(xstage2_phase2.xint.cmfb)={vdd/2 - shift} v(xstage2_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_reset1.outp)={vdd/2} v(xstage2_reset1.outn)={vdd/2} v(xstage2_reset1.vgp)={vdd/2} v(xstage2_reset1.vgn)={vdd/2}
+ v(xstage2_reset1.xint.cmfb)={vdd/2 - shift} v(xstage2_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage2_reset2.outp)={vdd/2} v(xstage2_reset2.outn)={vdd/2} v(xstage2_reset2.vgp)={vdd/2} v(xstage2_reset2.vgn)={vdd/2}
+ v(xstage2_reset2.xint.cmfb)={vdd/2 - shift} v(xstage2_reset2.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_phase1.outp)={vdd/2} v(xstage5_phase1.outn)={vdd/2} v(xstage5_phase1.vgp)={vdd/2} v(xstage5_phase1.vgn)={vdd/2}
+ v(xstage5_phase1.xint.cmfb)={vdd/2 - shift} v(xstage5_phase1.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_phase2.outp)={vdd/2} v(xstage5_phase2.outn)={vdd/2} v(xstage5_phase2.vgp)={vdd/2} v(xstage5_phase2.vgn)={vdd/2}
+ v(xstage5_phase2.xint.cmfb)={vdd/2 - shift} v(xstage5_phase2.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_reset1.outp)={vdd/2} v(xstage5_reset1.outn)={vdd/2} v(xstage5_reset1.vgp)={vdd/2} v(xstage5_reset1.vgn)={vdd/2}
+ v(xstage5_reset1.xint.cmfb)={vdd/2 - shift} v(xstage5_reset1.xprobe.outcm)={vdd/2}
.nodeset v(xstage5_reset2.outp)={vdd/2} v(xstage5_reset2.outn)={vdd/2} v(xstage5_reset2.vgp)={vdd/2} v(xstage5_reset2.vgn)={vdd/2}
+ v(xstage5_reset2.xint.cmfb)={vdd/2 - shift} v(xstage5_reset2.xprobe.outcm)={vdd/2}

.control
* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* Newton stalls on the high-gain loops of a frozen phase 2, so the operating
* point falls back on a 100 us transient, about 30 time constants of the
* 1 MOhm nodes.
* The setting is given again after reset, which restores the default.
* A first pass takes the precharge voltage from the operating point.
optran 1 1 1 0.1u 100u 0
op
let precharge = v(xstage1_phase1.vcm) - v(xstage1_phase1.xint.vbref)
alterparam shift = $&precharge
reset
optran 1 1 1 0.1u 100u 0
op
set dcplot = $curplot
let precharge_v = v(xstage1_phase1.vcm) - v(xstage1_phase1.xint.vbref)
print precharge_v

* The margin of a case is read only if its output common mode is within 10 mV
* of VCM and its differential output within 10 mV of zero.
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  let {$case}_cm_mv = 1e3*abs((v(x{$case}.outp) + v(x{$case}.outn))/2 - v(x{$case}.vcm))
  let {$case}_dm_mv = 1e3*abs(v(x{$case}.outp) - v(x{$case}.outn))
  let {$case}_dc_ok = ({$case}_cm_mv lt 10) and ({$case}_dm_mv lt 10)
  print {$case}_cm_mv {$case}_dm_mv
end

* ------------------------------------------------------------------------------
* Differential loop: voltage at the virtual grounds, then current at the outputs
* ------------------------------------------------------------------------------
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  alter @v.x{$case}.xprobe.vforcep[acmag] = 0.5
  alter @v.x{$case}.xprobe.vforcen[acmag] = 0.5
end
ac dec 20 1 2g
set dmv = $curplot
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  let {$case}_v1 = v(x{$case}.vgp) - v(x{$case}.vgn)
  let {$case}_i1 = (i(v.x{$case}.xprobe.vforcen) - i(v.x{$case}.xprobe.vforcep))/2
  let {$case}_w1 = v(x{$case}.outn) - v(x{$case}.outp)
end

foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  alter @v.x{$case}.xprobe.vforcep[acmag] = 0
  alter @v.x{$case}.xprobe.vforcen[acmag] = 0
  alter @i.x{$case}.xprobe.iinjectp[acmag] = 1
  alter @i.x{$case}.xprobe.iinjectn[acmag] = 1
end
ac dec 20 1 2g
set dmi = $curplot
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  let {$case}_i2 = (i(v.x{$case}.xprobe.vforcen) - i(v.x{$case}.xprobe.vforcep))/2
  let {$case}_w2 = v(x{$case}.outn) - v(x{$case}.outp)
end

* ------------------------------------------------------------------------------
* Common-mode loop: voltage at the sense node, then current at the outputs
* ------------------------------------------------------------------------------
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  alter @i.x{$case}.xprobe.iinjectp[acmag] = 0
  alter @i.x{$case}.xprobe.iinjectn[acmag] = 0
  alter @c.x{$case}.xprobe.cforcep[capacitance] = 1e-21
  alter @c.x{$case}.xprobe.cforcen[capacitance] = 1e-21
  alter @c.x{$case}.xprobe.cforcec[capacitance] = 1
  alter @v.x{$case}.xprobe.vforcec[acmag] = 1
end
ac dec 20 1 2g
set cmv = $curplot
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  let {$case}_v1 = v(x{$case}.xint.cmfb)
  let {$case}_i1 = -i(v.x{$case}.xprobe.vforcec)
  let {$case}_w1 = (v(x{$case}.outp) + v(x{$case}.outn))/2
end

foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  alter @v.x{$case}.xprobe.vforcec[acmag] = 0
  alter @i.x{$case}.xprobe.icommonp[acmag] = 0.5
  alter @i.x{$case}.xprobe.icommonn[acmag] = 0.5
end
ac dec 20 1 2g
set cmi = $curplot
foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
  let {$case}_i2 = -i(v.x{$case}.xprobe.vforcec)
  let {$case}_w2 = (v(x{$case}.outp) + v(x{$case}.outn))/2
end

* ------------------------------------------------------------------------------
* Loop gain and margin of every case
* ------------------------------------------------------------------------------
* The two-port between the summing node (1) and the outputs (2) splits into
* the feedback network ys, the amplifier input yg, its output yo and its
* open-circuit gain, so the loop gain is that of a break at the amplifier input.
* A margin is read where the loop gain falls through 0 dB. It must start above
* 0 dB with negative feedback and cross exactly once, or the case fails.
* The worst margins and the flags are control variables, because vectors stay
* in the plot where they were made.
set worst_dm = 1000
set worst_cm = 1000
set ok_dm = 1
set ok_cm = 1
foreach is_dm 1 0
  if $is_dm
    setplot $dmi
    set first = $dmv
    set prefix = ""
  else
    setplot $cmi
    set first = $cmv
    set prefix = "cm_"
  end
  foreach case stage1_phase1 stage1_phase2 stage1_reset1 stage1_reset2 stage2_phase1 stage2_phase2 stage2_reset1 stage2_reset2 stage5_phase1 stage5_phase2 stage5_reset1 stage5_reset2
    let v1 = {$first}.{$case}_v1
    let i1 = {$first}.{$case}_i1
    let w1 = {$first}.{$case}_w1
    let y22 = 1/{$case}_w2
    let y12 = {$case}_i2/{$case}_w2
    let y21 = -y22*w1/v1
    let y11 = (i1 - y12*w1)/v1
    let ys = -y12
    let yg = y11 + y12
    let yo = y22 + y12
    let gain = (y12 - y21)/yo
    let loop_gain = -gain/(1 + yg/yo + yg/ys)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    let start_ok = (loop_db[0] gt 0) and (abs(loop_deg[0]) lt 90)
    let above = loop_db gt 0
    let points = length(above)
    let crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
    let crossing = -1
    meas ac crossing when loop_db=0 fall=1
    let case_ok = start_ok and (crossings eq 1) and (crossing gt 0) and {$dcplot}.{$case}_dc_ok
    if case_ok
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
      echo "stability: $case has no single 0 dB crossing from negative feedback, or no operating point, so no margin"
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
