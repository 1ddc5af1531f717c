# ------------------------------------------------------------------------------
# constraint.sdc : timing of the wake-up sequencer on DVDD
# ------------------------------------------------------------------------------

current_design sequencer

set period_ns 125.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------
# EN is asynchronous and clears every register at once. Its release is bounded
# here and made safe by the synchroniser, so it has no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# PRE, RST and READY cross to AVDD through level shifters and are retimed there,
# so half a period is left for the shifter and the retiming flop.
set_output_delay -clock clk -max [expr {0.5 * $period_ns}] [all_outputs]
set_output_delay -clock clk -min 0.0                      [all_outputs]
