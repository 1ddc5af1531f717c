* ------------------------------------------------------------------------------
* powerdown.sp : standing current after EN falls, mid-count and while filtering
* ------------------------------------------------------------------------------

.param vdd=3.3
.param tone1_hz=300k tone1_vpp=0.1
.param tone2_hz=1.2e6 tone2_vpp=0
.param tone3_hz=7.7e6 tone3_vpp=0
.param enable_s=100n
.include ../build/sequencer_cells.sp
.include harness.sp

* EN falls mid-count, rises again, and falls once more while the filter runs.
.param drop_s=1.2u again_s=4.0u off_s=7.5u

.control
save v(en) i(vavdd) i(vdvdd)
tran 5n 10.5u 0 5n uic

* ------------------------------------------------------------------------------
* Standing current of each supply
* ------------------------------------------------------------------------------
* Averages run over whole clock periods, since each CLK edge still moves charge
* through the input gate. Each case gives the sum of the two supplies'
* magnitudes, so a current from AVDD into DVDD cannot cancel. The sequencer is
* simulated in its standard cells, so the DVDD part holds their leakage.
meas tran count_early_avdd_a avg i(vavdd) from=3.0u to=3.5u
meas tran count_early_dvdd_a avg i(vdvdd) from=3.0u to=3.5u
meas tran count_late_avdd_a avg i(vavdd) from=3.5u to=4.0u
meas tran count_late_dvdd_a avg i(vdvdd) from=3.5u to=4.0u
meas tran filter_early_avdd_a avg i(vavdd) from=8.5u to=9.5u
meas tran filter_early_dvdd_a avg i(vdvdd) from=8.5u to=9.5u
meas tran filter_late_avdd_a avg i(vavdd) from=9.5u to=10.5u
meas tran filter_late_dvdd_a avg i(vdvdd) from=9.5u to=10.5u
let count_early_ua = 1e6*(abs(count_early_avdd_a) + abs(count_early_dvdd_a))
let count_late_ua = 1e6*(abs(count_late_avdd_a) + abs(count_late_dvdd_a))
let filter_early_ua = 1e6*(abs(filter_early_avdd_a) + abs(filter_early_dvdd_a))
let filter_late_ua = 1e6*(abs(filter_late_avdd_a) + abs(filter_late_dvdd_a))
let dvdd_ua = 1e6*abs(filter_late_dvdd_a)
print count_early_ua count_late_ua filter_early_ua filter_late_ua dvdd_ua

* A case counts once the two halves of its window agree within 20 %.
let count_drift = abs(count_early_ua - count_late_ua)/count_late_ua
let filter_drift = abs(filter_early_ua - filter_late_ua)/filter_late_ua
print count_drift filter_drift
if (count_drift lt 0.2) and (filter_drift lt 0.2)
  let cases = vector(2)
  let cases[0] = (count_early_ua + count_late_ua)/2
  let cases[1] = (filter_early_ua + filter_late_ua)/2
  let supply_ua = vecmax(cases)
  print supply_ua
else
  echo "powerdown: the current still moves after EN fell, so no figure"
end
.endc
.end
