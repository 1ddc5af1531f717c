* ------------------------------------------------------------------------------
* noise.sp : phase networks of the five integrators for .noise
* ------------------------------------------------------------------------------
* ngspice has no periodic noise analysis and its devices are silent in a
* transient, so the output noise is an estimate. Each stage is frozen in phase 1
* and in phase 2, .noise gives the total noise of what the next phase samples,
* and the post script folds each sampled variance into the band and shapes it
* by the leapfrog transfer to the filter output.

* The DC paths are noiseless. With 1 GOhm the operating point needs a
* pseudo-transient far longer than the noise runs, so 1 MOhm is used. It moves
* the phase-network totals by under 1 % against 100 MOhm at tt.
.param dc_path=1meg

.include ../spice/capacitors.sp

* KLU returns no .noise result, so Sparse is named in case the default changes.
.option method=gear reltol=1e-4 sparse

* ------------------------------------------------------------------------------
* Stage networks
* ------------------------------------------------------------------------------
* Each stage is wired as in the top cell, with inputs from other stages held at
* VCM because their noise is counted in their own stage. The outputs carry the
* arrays of the stages that read them. Three quantities are sampled: each
* switched branch's plate voltage in phase 1 (branchN), the output in phase 1
* that other stages sample (held), and the voltage left across the integrating
* capacitors at the end of phase 2 (stored). Coupling capacitors hand their
* phase-2 charge to the integrating capacitor when the virtual ground returns
* in phase 1, so stored weighs the virtual ground by 1 + Cc/Ci.
* The CMFB sense node gets the DC level that its switched loop settles to.

* ------------------------------------------------------------------------------
* Stage 1
* ------------------------------------------------------------------------------

.subckt noise_stage1 branch1 branch2 branch3 held stored p1 p1b p2 p2b p1e p2e ibias en enb vcm avdd avss
xint vgp vgn outp outn
+ vcm vcm l1p l1n r1p r1n
+ outp outn l2p l2n r2p r2n
+ vcm vcm l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e avss avdd avss avdd ibias en enb cmfb cmfb vcm avdd avss integrator

* capacitors
xcip vgp outn avss cap1_int
xcin vgn outp avss cap1_int
xc1p r1p l1p avss cap1_input
xc1n r1n l1n avss cap1_input
xc2p r2p l2p avss cap1_damping
xc2n r2n l2n avss cap1_damping
xc3p r3p l3p avss cap1_from2
xc3n r3n l3n avss cap1_from2
xcouple3p vgp vcm avss cap1_couple3
xcouple3n vgn vcm avss cap1_couple3

* next-stage loads
xload2_from1p vcm outp avss cap2_from1
xload2_from1n vcm outn avss cap2_from1
xload3_couple1p vcm outp avss cap3_couple1
xload3_couple1n vcm outn avss cap3_couple1

* bench-only DC paths
rdcp outn vgp {dc_path} noisy=0
rdcn outp vgn {dc_path} noisy=0
bcmfb cmfb_dc avss v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbref)
rdcm cmfb cmfb_dc {dc_path} noisy=0

* sampled quantities
ebranch1p branch1_half avss l1p r1p 1
ebranch1n branch1 branch1_half r1n l1n 1
ebranch2p branch2_half avss l2p r2p 1
ebranch2n branch2 branch2_half r2n l2n 1
ebranch3p branch3_half avss l3p r3p 1
ebranch3n branch3 branch3_half r3n l3n 1
eheld held avss outp outn 1
estoredo stored_half avss outp outn 1
estoredg stored stored_half vgp vgn 1.1951
.ends noise_stage1

* ------------------------------------------------------------------------------
* Stage 2
* ------------------------------------------------------------------------------

.subckt noise_stage2 branch1 branch2 held stored p1 p1b p2 p2b p1e p2e ibias en enb vcm avdd avss
xint vgp vgn outp outn
+ vcm vcm l1p l1n r1p r1n
+ vcm vcm l2p l2n r2p r2n
+ vcm vcm l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e avss avdd avss avdd ibias en enb cmfb cmfb vcm avdd avss integrator

* capacitors
xcip vgp outn avss cap2_int
xcin vgn outp avss cap2_int
xc1p r1p l1p avss cap2_from1
xc1n r1n l1n avss cap2_from1
xc2p r2p l2p avss cap2_from3
xc2n r2n l2n avss cap2_from3

* next-stage loads
xload1_from2p vcm outp avss cap1_from2
xload1_from2n vcm outn avss cap1_from2
xload3_from2p vcm outp avss cap3_from2
xload3_from2n vcm outn avss cap3_from2

* bench-only DC paths
rdcp outn vgp {dc_path} noisy=0
rdcn outp vgn {dc_path} noisy=0
bcmfb cmfb_dc avss v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbref)
rdcm cmfb cmfb_dc {dc_path} noisy=0

* sampled quantities
ebranch1p branch1_half avss l1p r1p 1
ebranch1n branch1 branch1_half r1n l1n 1
ebranch2p branch2_half avss l2p r2p 1
ebranch2n branch2 branch2_half r2n l2n 1
eheld held avss outp outn 1
estoredo stored_half avss outp outn 1
estoredg stored stored_half vgp vgn 1
.ends noise_stage2

* ------------------------------------------------------------------------------
* Stage 3
* ------------------------------------------------------------------------------

.subckt noise_stage3 branch1 branch2 held stored p1 p1b p2 p2b p1e p2e ibias en enb vcm avdd avss
xint vgp vgn outp outn
+ vcm vcm l1p l1n r1p r1n
+ vcm vcm l2p l2n r2p r2n
+ vcm vcm l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e avss avdd avss avdd ibias en enb cmfb cmfb vcm avdd avss integrator

* capacitors
xcip vgp outn avss cap3_int
xcin vgn outp avss cap3_int
xc1p r1p l1p avss cap3_from2
xc1n r1n l1n avss cap3_from2
xc2p r2p l2p avss cap3_from4
xc2n r2n l2n avss cap3_from4
xcouple1p vgp vcm avss cap3_couple1
xcouple1n vgn vcm avss cap3_couple1
xcouple5p vgp vcm avss cap3_couple5
xcouple5n vgn vcm avss cap3_couple5

* next-stage loads
xload1_couple3p vcm outp avss cap1_couple3
xload1_couple3n vcm outn avss cap1_couple3
xload2_from3p vcm outp avss cap2_from3
xload2_from3n vcm outn avss cap2_from3
xload4_from3p vcm outp avss cap4_from3
xload4_from3n vcm outn avss cap4_from3
xload5_couple3p vcm outp avss cap5_couple3
xload5_couple3n vcm outn avss cap5_couple3

* bench-only DC paths
rdcp outn vgp {dc_path} noisy=0
rdcn outp vgn {dc_path} noisy=0
bcmfb cmfb_dc avss v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbref)
rdcm cmfb cmfb_dc {dc_path} noisy=0

* sampled quantities
ebranch1p branch1_half avss l1p r1p 1
ebranch1n branch1 branch1_half r1n l1n 1
ebranch2p branch2_half avss l2p r2p 1
ebranch2n branch2 branch2_half r2n l2n 1
eheld held avss outp outn 1
estoredo stored_half avss outp outn 1
estoredg stored stored_half vgp vgn 1.1714
.ends noise_stage3

* ------------------------------------------------------------------------------
* Stage 4
* ------------------------------------------------------------------------------

.subckt noise_stage4 branch1 branch2 held stored p1 p1b p2 p2b p1e p2e ibias en enb vcm avdd avss
xint vgp vgn outp outn
+ vcm vcm l1p l1n r1p r1n
+ vcm vcm l2p l2n r2p r2n
+ vcm vcm l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e avss avdd avss avdd ibias en enb cmfb cmfb vcm avdd avss integrator

* capacitors
xcip vgp outn avss cap4_int
xcin vgn outp avss cap4_int
xc1p r1p l1p avss cap4_from3
xc1n r1n l1n avss cap4_from3
xc2p r2p l2p avss cap4_from5
xc2n r2n l2n avss cap4_from5

* next-stage loads
xload3_from4p vcm outp avss cap3_from4
xload3_from4n vcm outn avss cap3_from4
xload5_from4p vcm outp avss cap5_from4
xload5_from4n vcm outn avss cap5_from4

* bench-only DC paths
rdcp outn vgp {dc_path} noisy=0
rdcn outp vgn {dc_path} noisy=0
bcmfb cmfb_dc avss v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbref)
rdcm cmfb cmfb_dc {dc_path} noisy=0

* sampled quantities
ebranch1p branch1_half avss l1p r1p 1
ebranch1n branch1 branch1_half r1n l1n 1
ebranch2p branch2_half avss l2p r2p 1
ebranch2n branch2 branch2_half r2n l2n 1
eheld held avss outp outn 1
estoredo stored_half avss outp outn 1
estoredg stored stored_half vgp vgn 1
.ends noise_stage4

* ------------------------------------------------------------------------------
* Stage 5
* ------------------------------------------------------------------------------

.subckt noise_stage5 branch1 branch2 held stored p1 p1b p2 p2b p1e p2e ibias en enb vcm avdd avss
xint vgp vgn outp outn
+ vcm vcm l1p l1n r1p r1n
+ outp outn l2p l2n r2p r2n
+ vcm vcm l3p l3n r3p r3n
+ p1 p1b p2 p2b p1e p2e avss avdd avss avdd ibias en enb cmfb cmfb vcm avdd avss integrator

* capacitors
xcip vgp outn avss cap5_int
xcin vgn outp avss cap5_int
xc1p r1p l1p avss cap5_from4
xc1n r1n l1n avss cap5_from4
xc2p r2p l2p avss cap5_damping
xc2n r2n l2n avss cap5_damping
xcouple3p vgp vcm avss cap5_couple3
xcouple3n vgn vcm avss cap5_couple3

* next-stage loads
xload4_from5p vcm outp avss cap4_from5
xload4_from5n vcm outn avss cap4_from5
xload3_couple5p vcm outp avss cap3_couple5
xload3_couple5n vcm outn avss cap3_couple5
cloadp outp avss 1p
cloadn outn avss 1p

* bench-only DC paths
rdcp outn vgp {dc_path} noisy=0
rdcn outp vgn {dc_path} noisy=0
bcmfb cmfb_dc avss v = (v(outp) + v(outn))/2 - v(vcm) + v(xint.vbref)
rdcm cmfb cmfb_dc {dc_path} noisy=0

* sampled quantities
ebranch1p branch1_half avss l1p r1p 1
ebranch1n branch1 branch1_half r1n l1n 1
ebranch2p branch2_half avss l2p r2p 1
ebranch2n branch2 branch2_half r2n l2n 1
eheld held avss outp outn 1
estoredo stored_half avss outp outn 1
estoredg stored stored_half vgp vgn 1.1304
.ends noise_stage5


* ------------------------------------------------------------------------------
* Supplies, enable and frozen phases
* ------------------------------------------------------------------------------

* The supply carries the unit AC source that .noise asks for. The
* input-referred figures are not used.
vavdd avdd 0 dc {vdd} ac 1
ven   en   0 {vdd}
venb  enb  0 0

* phase 1: p1 and p1e high
vp1_1  p1_1  0 {vdd}
vp1b_1 p1b_1 0 0
vp2_1  p2_1  0 0
vp2b_1 p2b_1 0 {vdd}
vp1e_1 p1e_1 0 {vdd}
vp2e_1 p2e_1 0 0

* phase 2: p2 and p2e high
vp1_2  p1_2  0 0
vp1b_2 p1b_2 0 {vdd}
vp2_2  p2_2  0 {vdd}
vp2b_2 p2b_2 0 0
vp1e_2 p1e_2 0 0
vp2e_2 p2e_2 0 {vdd}

* ------------------------------------------------------------------------------
* Bias, one cell for each phase
* ------------------------------------------------------------------------------

xbias1 en enb ibias11 ibias12 ibias13 ibias14 ibias15 vcm1 avdd 0 bias
xbias2 en enb ibias21 ibias22 ibias23 ibias24 ibias25 vcm2 avdd 0 bias

* ------------------------------------------------------------------------------
* Resistor noise check
* ------------------------------------------------------------------------------

* A poly resistor of the kit on an ideal 1 pF must give kT/C, which shows that
* the kit's resistors are not silent in .noise.
xrcheck avdd rcheck 0 rppd w=1u l=20.1u
ccheck  rcheck 0 1p

* ------------------------------------------------------------------------------
* Phase 1 networks
* ------------------------------------------------------------------------------

xstage11 branch11 branch12 branch13 held1 unused1s
+ p1_1 p1b_1 p2_1 p2b_1 p1e_1 p2e_1 ibias11 en enb vcm1 avdd 0 noise_stage1
xstage21 branch21 branch22 held2 unused2s
+ p1_1 p1b_1 p2_1 p2b_1 p1e_1 p2e_1 ibias12 en enb vcm1 avdd 0 noise_stage2
xstage31 branch31 branch32 held3 unused3s
+ p1_1 p1b_1 p2_1 p2b_1 p1e_1 p2e_1 ibias13 en enb vcm1 avdd 0 noise_stage3
xstage41 branch41 branch42 held4 unused4s
+ p1_1 p1b_1 p2_1 p2b_1 p1e_1 p2e_1 ibias14 en enb vcm1 avdd 0 noise_stage4
xstage51 branch51 branch52 held5 unused5s
+ p1_1 p1b_1 p2_1 p2b_1 p1e_1 p2e_1 ibias15 en enb vcm1 avdd 0 noise_stage5

* ------------------------------------------------------------------------------
* Phase 2 networks
* ------------------------------------------------------------------------------

xstage12 unused11 unused12 unused13 unused1h stored1
+ p1_2 p1b_2 p2_2 p2b_2 p1e_2 p2e_2 ibias21 en enb vcm2 avdd 0 noise_stage1
xstage22 unused21 unused22 unused2h stored2
+ p1_2 p1b_2 p2_2 p2b_2 p1e_2 p2e_2 ibias22 en enb vcm2 avdd 0 noise_stage2
xstage32 unused31 unused32 unused3h stored3
+ p1_2 p1b_2 p2_2 p2b_2 p1e_2 p2e_2 ibias23 en enb vcm2 avdd 0 noise_stage3
xstage42 unused41 unused42 unused4h stored4
+ p1_2 p1b_2 p2_2 p2b_2 p1e_2 p2e_2 ibias24 en enb vcm2 avdd 0 noise_stage4
xstage52 unused51 unused52 unused5h stored5
+ p1_2 p1b_2 p2_2 p2b_2 p1e_2 p2e_2 ibias25 en enb vcm2 avdd 0 noise_stage5

.control

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

* Stepping fails on the weak DC paths, so the operating point is taken from a
* pseudo-transient, which every noise run repeats. Only its end is used: 200 ns
* steps instead of 50 ns took 44 % less time. 8 us in 400 ns steps instead of
* 20 us in 200 ns then took 4.4 instead of 5.4 minutes at tt on a shared
* machine, left every phase-1 total equal to six digits, moved the phase-2
* totals by up to 0.034 % and the output noise from 188.586 to 188.600 uVrms,
* against a tenth of its margin of 7.9 uVrms.
optran 0 0 0 400n 8u 0
op

* Outputs must sit at VCM and the virtual grounds together, within 10 mV.
let op_error = 0
let error = abs(v(xstage11.outp) - v(vcm1)) + abs(v(xstage11.outn) - v(vcm1)) + abs(v(xstage11.vgp) - v(xstage11.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage21.outp) - v(vcm1)) + abs(v(xstage21.outn) - v(vcm1)) + abs(v(xstage21.vgp) - v(xstage21.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage31.outp) - v(vcm1)) + abs(v(xstage31.outn) - v(vcm1)) + abs(v(xstage31.vgp) - v(xstage31.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage41.outp) - v(vcm1)) + abs(v(xstage41.outn) - v(vcm1)) + abs(v(xstage41.vgp) - v(xstage41.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage51.outp) - v(vcm1)) + abs(v(xstage51.outn) - v(vcm1)) + abs(v(xstage51.vgp) - v(xstage51.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage12.outp) - v(vcm2)) + abs(v(xstage12.outn) - v(vcm2)) + abs(v(xstage12.vgp) - v(xstage12.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage22.outp) - v(vcm2)) + abs(v(xstage22.outn) - v(vcm2)) + abs(v(xstage22.vgp) - v(xstage22.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage32.outp) - v(vcm2)) + abs(v(xstage32.outn) - v(vcm2)) + abs(v(xstage32.vgp) - v(xstage32.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage42.outp) - v(vcm2)) + abs(v(xstage42.outn) - v(vcm2)) + abs(v(xstage42.vgp) - v(xstage42.vgn))
if error > op_error
  let op_error = error
end
let error = abs(v(xstage52.outp) - v(vcm2)) + abs(v(xstage52.outn) - v(vcm2)) + abs(v(xstage52.vgp) - v(xstage52.vgn))
if error > op_error
  let op_error = error
end
let op_error_mv = op_error*1e3
print op_error_mv
if op_error_mv > 10
  echo "noise: the operating point is off VCM"
  quit 1
end

* ------------------------------------------------------------------------------
* Sampled noise
* ------------------------------------------------------------------------------

* Ten points a decade instead of twenty moved the output noise at slow from
* 155.814 to 155.524 uVrms, against a tenth of its margin of 14 uVrms, in 348
* CPU-seconds against 438 in the clean-clone run of b2222e2. Plots are
* destroyed before each run so that a failed analysis leaves no old total
* behind. Each run also lists the integrated noise of every device, which the
* post script checks for sign and finiteness.
echo "quantity phase volts" > noise_totals.txt
foreach quantity branch11 branch12 branch13 branch21 branch22 branch31 branch32 branch41 branch42 branch51 branch52 held1 held2 held3 held4 held5
  destroy all
  noise v($quantity) vavdd dec 10 1k 100g 1
  echo "$quantity 1 $&onoise_total" >> noise_totals.txt
  set listing = noise_devices_{$quantity}.txt
  print all > $listing
end
foreach quantity stored1 stored2 stored3 stored4 stored5
  destroy all
  noise v($quantity) vavdd dec 10 1k 100g 1
  echo "$quantity 2 $&onoise_total" >> noise_totals.txt
  set listing = noise_devices_{$quantity}.txt
  print all > $listing
end
destroy all
noise v(rcheck) vavdd dec 10 1k 100g 1
echo "resistor 0 $&onoise_total" >> noise_totals.txt
print all > noise_devices_resistor.txt
.endc

.end
