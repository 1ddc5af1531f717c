* ------------------------------------------------------------------------------
* clockgen_fast.sp : clockgen timing and current, fast corner
* ------------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs

.param avdd = 3.6
.param dvdd = 1.32
.temp 85

.control
set corner = fast
.endc

.include clockgen_bench.inc

.end
