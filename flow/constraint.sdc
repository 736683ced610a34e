# ============================================================================
# constraint.sdc    Timing constraints of the frequency counter
# ============================================================================

# The platform reads the synthesis delay target from this line.
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates at both corners
# ----------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set async_inputs [get_ports {osc start rst_n}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# osc, start and rst_n change with no relation to clk. Each enters a
# two-flop synchroniser (rst_n at the flops' reset), so the first flop has
# no setup, hold or recovery to meet. The paths keep a 10 ns bound so that
# the input buffer stays close to the synchroniser.
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
