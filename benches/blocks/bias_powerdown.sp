* ------------------------------------------------------------------------------
* bias_powerdown.sp : bias and VCM divider leakage with EN low
* ------------------------------------------------------------------------------

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd=3.3
.include ../../spice/bias.sp
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supplies and enable
* ------------------------------------------------------------------------------

vcell  avdd_cell 0 {vdd}
vload  avdd      0 {vdd}

* EN is held low, as from the level shifter at rest
ven    en_src  0 0
venb   enb_src 0 {vdd}
ren    en_src  en  1k
renb   enb_src enb 1k

* ------------------------------------------------------------------------------
* Bias cell and op-amp loads
* ------------------------------------------------------------------------------

xbias en enb ibias1 ibias2 ibias3 ibias4 ibias5 vcm avdd_cell 0 bias

xload1  ibias1 ibias1 avdd avdd sg13_hv_pmos w=4u l=1u
xload2  ibias2 ibias2 avdd avdd sg13_hv_pmos w=4u l=1u
xload3  ibias3 ibias3 avdd avdd sg13_hv_pmos w=4u l=1u
xload4  ibias4 ibias4 avdd avdd sg13_hv_pmos w=4u l=1u
xload5  ibias5 ibias5 avdd avdd sg13_hv_pmos w=4u l=1u
xpull1  ibias1 en     avdd avdd sg13_hv_pmos w=1u l=0.4u
xpull2  ibias2 en     avdd avdd sg13_hv_pmos w=1u l=0.4u
xpull3  ibias3 en     avdd avdd sg13_hv_pmos w=1u l=0.4u
xpull4  ibias4 en     avdd avdd sg13_hv_pmos w=1u l=0.4u
xpull5  ibias5 en     avdd avdd sg13_hv_pmos w=1u l=0.4u

* The operating point is not trusted, so the current is read late in a
* transient once the floating VCM node has settled on its leakage.
.tran 10n 20u

.control
save vcm vcell#branch vload#branch
run

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

meas tran i_cell avg i(vcell) from=18u to=20u
meas tran i_load avg i(vload) from=18u to=20u
meas tran v_rest avg v(vcm)   from=18u to=20u
let cell_na = abs(i_cell)*1e9
let load_na = abs(i_load)*1e9
let leakage_na = cell_na + load_na
let vcm_rest_v = v_rest
print cell_na load_na leakage_na vcm_rest_v
.endc

.end
