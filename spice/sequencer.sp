* ------------------------------------------------------------------------------
* sequencer.sp : sequencer RTL co-simulated in Icarus through d_cosim
* ------------------------------------------------------------------------------
* Stands in for the sequencer's standard cells in the long decks (passband,
* stopband, thd), whose figures are read long after the wake-up. The wake-up
* and power-down decks simulate the cells themselves. The bridges switch at
* DVDD/2, since a band between two thresholds reads as unknown and a clock edge
* through it counts twice.

.subckt sequencer clk en pre rst ready dvdd avss
.model sequencer_in  adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model sequencer_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=0.3n t_fall=0.3n)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]
ain   [clk en] [clk_d en_d] sequencer_in
alogic [clk_d en_d] [pre_d rst_d ready_d] sequencer_rtl
aout  [pre_d rst_d ready_d] [pre rst ready] sequencer_out

* ------------------------------------------------------------------------------
* Estimated pin and wire loads of the standard cells
* ------------------------------------------------------------------------------
* Ten flops share the clock. The bridges draw no current, so without these the
* clock copy would see only its driver's junctions.
cclk   clk   avss 30f
cen    en    avss 10f
.ends sequencer
