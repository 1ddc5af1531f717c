* ------------------------------------------------------------------------------
* startup.sp : bias start-up from the zero-current state
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=3.3
.include ../spice/bias.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

vcell  avdd_cell 0 {vdd}
vload  avdd      0 {vdd}

* level-shifter edges, 2 ns
ven    en_src  0 pulse(0 {vdd} 100n 2n 2n 1 2)
venb   enb_src 0 pulse({vdd} 0 100n 2n 2n 1 2)
ren    en_src  en  1k
renb   enb_src enb 1k

* ------------------------------------------------------------------------------
* Bias cell and op-amp loads
* ------------------------------------------------------------------------------

xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd_cell 0 bias

* Each load is the reference diode of one op-amp with its power-down pull-up.
vsense1 avdd load1 0
xload1  ibias1 ibias1 load1 load1 sg13_hv_pmos w=4u l=1u
xload2  ibias2 ibias2 avdd  avdd  sg13_hv_pmos w=4u l=1u
xload3  ibias3 ibias3 avdd  avdd  sg13_hv_pmos w=4u l=1u
xload4  ibias4 ibias4 avdd  avdd  sg13_hv_pmos w=4u l=1u
xload5  ibias5 ibias5 avdd  avdd  sg13_hv_pmos w=4u l=1u
xpull1  ibias1 en     load1 load1 sg13_hv_pmos w=1u l=0.4u
xpull2  ibias2 en     avdd  avdd  sg13_hv_pmos w=1u l=0.4u
xpull3  ibias3 en     avdd  avdd  sg13_hv_pmos w=1u l=0.4u
xpull4  ibias4 en     avdd  avdd  sg13_hv_pmos w=1u l=0.4u
xpull5  ibias5 en     avdd  avdd  sg13_hv_pmos w=1u l=0.4u

* zero-current state
.ic v(xbias.pbias)={vdd} v(xbias.nbias)=0 v(xbias.degen)=0 v(xbias.kick)=0 v(vcm)=0

.tran 1n 6u

.control
save en avdd vcm vsense1#branch vcell#branch vload#branch
run

* ------------------------------------------------------------------------------
* Settled values
* ------------------------------------------------------------------------------

let current = i(vsense1)
meas tran i_end avg current from=5.8u to=6u
meas tran v_end avg v(vcm) from=5.8u to=6u
meas tran i_cell avg i(vcell) from=5.8u to=6u
meas tran i_load avg i(vload) from=5.8u to=6u
meas tran v_supply avg v(avdd) from=5.8u to=6u

* ------------------------------------------------------------------------------
* Settling times
* ------------------------------------------------------------------------------

* Each time starts as -1 so that a measure that finds no event cannot leave a
* stale value behind.
let t_en = -1
let t_current = -1
let t_vcm = -1
let v_check = -1
meas tran en_high max v(en)
let en_half = en_high/2
meas tran t_en when v(en)=$&en_half rise=1
let current_error = abs(current/i_end - 1)
let vcm_error = abs(v(vcm) - v_end)
meas tran t_current when current_error=0.01 fall=last
meas tran t_vcm when vcm_error=0.001 fall=last
let t_check = t_en + 2u
meas tran v_check find v(vcm) at=$&t_check

if (t_en < 0) or (t_current < 0) or (t_vcm < 0) or (v_check < 0)
  echo "startup: a settling measure found no event"
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

let settle_us = (t_current - t_en)*1e6
let vcm_settle_us = (t_vcm - t_en)*1e6
let vcm_error_mv = abs(v_check - v_supply/2)*1e3
let ibias_ua = abs(i_end)*1e6
let supply_ua = (abs(i_cell) + abs(i_load))*1e6
let vcm_v = v_end
print settle_us vcm_settle_us vcm_error_mv ibias_ua supply_ua vcm_v
.endc

.end
