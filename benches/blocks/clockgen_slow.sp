* ------------------------------------------------------------------------------
* clockgen_slow.sp : clockgen timing and current, slow corner
* ------------------------------------------------------------------------------
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs

.param avdd = 3.0
.param dvdd = 1.08
.temp -40

.control
set corner = slow
.endc

.include clockgen_bench.inc

.end
