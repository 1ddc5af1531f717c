* ------------------------------------------------------------------------------
* clockgen_tt.sp : clockgen timing and current, tt corner
* ------------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ

.param vdd  = 3.3
.param dvdd = 1.2
.temp 27

.include clockgen_bench.inc

.end
