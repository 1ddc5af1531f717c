* ------------------------------------------------------------------------------
* supply_ramps.sp : level shifter rest through supply ramps
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.csparam supply={vdd}

* ------------------------------------------------------------------------------
* Case A: AVDD ramps with DVDD absent
* ------------------------------------------------------------------------------

* The bias cell hangs on the enable outputs, so a wrong rest shows as current.
vavdd_a  avdd_a  0 pwl(0 0 1u 0 11u {vdd})
vbias_a  abias_a 0 pwl(0 0 1u 0 11u {vdd})
vdvdd_a  dvdd_a  0 0
ren_a    dvdd_a  en_d_a  1k
rrst_a   dvdd_a  rst_d_a 1k
rpre_a   dvdd_a  pre_d_a 1k
xshift_a en_d_a rst_d_a pre_d_a en_a enb_a rst_a pre_a dvdd_a avdd_a 0 levelshift
cen_a    en_a  0 2p
cenb_a   enb_a 0 2p
crst_a   rst_a 0 50f
cpre_a   pre_a 0 50f

xbias_a  en_a enb_a ibias1 ibias2 ibias3 ibias4 ibias5 vcm_a abias_a 0 bias
xload1   ibias1 ibias1 abias_a abias_a sg13_hv_pmos w=4u l=1u
xload2   ibias2 ibias2 abias_a abias_a sg13_hv_pmos w=4u l=1u
xload3   ibias3 ibias3 abias_a abias_a sg13_hv_pmos w=4u l=1u
xload4   ibias4 ibias4 abias_a abias_a sg13_hv_pmos w=4u l=1u
xload5   ibias5 ibias5 abias_a abias_a sg13_hv_pmos w=4u l=1u
xpull1   ibias1 en_a   abias_a abias_a sg13_hv_pmos w=1u l=0.4u
xpull2   ibias2 en_a   abias_a abias_a sg13_hv_pmos w=1u l=0.4u
xpull3   ibias3 en_a   abias_a abias_a sg13_hv_pmos w=1u l=0.4u
xpull4   ibias4 en_a   abias_a abias_a sg13_hv_pmos w=1u l=0.4u
xpull5   ibias5 en_a   abias_a abias_a sg13_hv_pmos w=1u l=0.4u

* ------------------------------------------------------------------------------
* Case B: AVDD first, then DVDD, EN low
* ------------------------------------------------------------------------------

* The sequencer holds RST and PRE high while EN is low, so they follow DVDD.
vavdd_b  avdd_b  0 {vdd}
vdvdd_b  dvdd_b  0 pwl(0 0 1u 0 11u {dvdd})
ren_b    0       en_d_b  1k
rrst_b   dvdd_b  rst_d_b 1k
rpre_b   dvdd_b  pre_d_b 1k
xshift_b en_d_b rst_d_b pre_d_b en_b enb_b rst_b pre_b dvdd_b avdd_b 0 levelshift
cen_b    en_b  0 2p
cenb_b   enb_b 0 2p
crst_b   rst_b 0 50f
cpre_b   pre_b 0 50f

* ------------------------------------------------------------------------------
* Case C: DVDD first, then AVDD, EN low
* ------------------------------------------------------------------------------

vavdd_c  avdd_c  0 pwl(0 0 1u 0 11u {vdd})
vdvdd_c  dvdd_c  0 {dvdd}
ren_c    0       en_d_c  1k
rrst_c   dvdd_c  rst_d_c 1k
rpre_c   dvdd_c  pre_d_c 1k
xshift_c en_d_c rst_d_c pre_d_c en_c enb_c rst_c pre_c dvdd_c avdd_c 0 levelshift
cen_c    en_c  0 2p
cenb_c   enb_c 0 2p
crst_c   rst_c 0 50f
cpre_c   pre_c 0 50f

* ------------------------------------------------------------------------------
* Case D: DVDD falls under AVDD with EN high and the filter released
* ------------------------------------------------------------------------------

vavdd_d  avdd_d  0 {vdd}
vdvdd_d  dvdd_d  0 pwl(0 {dvdd} 2u {dvdd} 4u 0)
ren_d    dvdd_d  en_d_d  1k
rrst_d   0       rst_d_d 1k
rpre_d   0       pre_d_d 1k
xshift_d en_d_d rst_d_d pre_d_d en_d enb_d rst_d pre_d dvdd_d avdd_d 0 levelshift
cen_d    en_d  0 2p
cenb_d   enb_d 0 2p
crst_d   rst_d 0 50f
cpre_d   pre_d 0 50f

* The step is held to 5 ns. With 10 ns one mismatch sample at slow stopped on
* a timestep too small where the detector trips in case D, while the floating
* DVDD inverter output sat 0.35 V below ground.
.tran 10n 30u 0 5n

.control
save en_a enb_a rst_a pre_a en_b enb_b rst_b pre_b en_c enb_c rst_c pre_c
+ en_d enb_d rst_d pre_d avdd_a avdd_c
+ vavdd_a#branch vbias_a#branch vavdd_b#branch vavdd_c#branch vdvdd_b#branch vdvdd_c#branch
run

* ------------------------------------------------------------------------------
* Wrong levels with AVDD in range
* ------------------------------------------------------------------------------

* Power-down is en_a low and enb_a, rst_a and pre_a high.
let high_a = supply - min(min(v(enb_a), v(rst_a)), v(pre_a))
let high_b = supply - min(min(v(enb_b), v(rst_b)), v(pre_b))
let high_c = supply - min(min(v(enb_c), v(rst_c)), v(pre_c))
meas tran en_wrong_a   max v(en_a) from=11u to=30u
meas tran en_wrong_b   max v(en_b) from=10n to=30u
meas tran en_wrong_c   max v(en_c) from=11u to=30u
meas tran high_wrong_a max high_a  from=11u to=30u
meas tran high_wrong_b max high_b  from=10n to=30u
meas tran high_wrong_c max high_c  from=11u to=30u
let wrong_en   = max(max(en_wrong_a, en_wrong_b), en_wrong_c)
let wrong_high = max(max(high_wrong_a, high_wrong_b), high_wrong_c)

* case D once DVDD has been gone for 6 us
let high_d = supply - min(min(v(enb_d), v(rst_d)), v(pre_d))
meas tran en_wrong_d   max v(en_d) from=10u to=30u
meas tran high_wrong_d max high_d  from=10u to=30u
let wrong_v = max(max(wrong_en, wrong_high), max(en_wrong_d, high_wrong_d))

* ------------------------------------------------------------------------------
* AVDD level from which every output holds its rest level
* ------------------------------------------------------------------------------

* A level is wrong once it is more than a tenth of AVDD from its rail. AVDD
* ramps up, so the highest AVDD seen at a wrong level is the last one.
let error_a = max(v(en_a), v(avdd_a) - min(min(v(enb_a), v(rst_a)), v(pre_a)))
let error_c = max(v(en_c), v(avdd_c) - min(min(v(enb_c), v(rst_c)), v(pre_c)))
let level_a = vecmax((error_a gt 0.1*v(avdd_a))*v(avdd_a))
let level_c = vecmax((error_c gt 0.1*v(avdd_c))*v(avdd_c))
let settle_avdd_v = max(level_a, level_c)

* ------------------------------------------------------------------------------
* Supply currents at rest
* ------------------------------------------------------------------------------

meas tran shift_absent  avg i(vavdd_a) from=25u to=30u
meas tran bias_absent   avg i(vbias_a) from=25u to=30u
meas tran shift_after_b avg i(vavdd_b) from=25u to=30u
meas tran shift_after_c avg i(vavdd_c) from=25u to=30u
meas tran dvdd_after_b  avg i(vdvdd_b) from=25u to=30u
meas tran dvdd_after_c  avg i(vdvdd_c) from=25u to=30u
let shift_absent_na  = abs(shift_absent)*1e9
let avdd_absent_na   = (abs(shift_absent) + abs(bias_absent))*1e9
let shift_present_na = max(abs(shift_after_b), abs(shift_after_c))*1e9
let dvdd_present_na  = max(abs(dvdd_after_b), abs(dvdd_after_c))*1e9

* ------------------------------------------------------------------------------
* Rest time after DVDD starts to fall
* ------------------------------------------------------------------------------

meas tran en_start  avg v(en_d)  from=1u to=2u
meas tran rst_start avg v(rst_d) from=1u to=2u
meas tran pre_start avg v(pre_d) from=1u to=2u
if (en_start < 0.9*supply) or (rst_start > 0.1*supply) or (pre_start > 0.1*supply)
  echo "supply_ramps: case D did not start enabled and released"
  quit 1
end

let low_level  = 0.1*supply
let high_level = 0.9*supply
let t_en  = -1
let t_rst = -1
let t_pre = -1
meas tran t_en  when v(en_d)=$&low_level   fall=last
meas tran t_rst when v(rst_d)=$&high_level rise=last
meas tran t_pre when v(pre_d)=$&high_level rise=last
if (t_en < 2u) or (t_rst < 2u) or (t_pre < 2u)
  echo "supply_ramps: case D did not rest"
  quit 1
end
let rest_us = (max(max(t_en, t_rst), t_pre) - 2u)*1e6

print wrong_v settle_avdd_v rest_us shift_absent_na avdd_absent_na shift_present_na dvdd_present_na
.endc

.end
