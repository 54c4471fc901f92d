# ==========================================================================
# constraint.sdc: timing constraints of the digital side
# ==========================================================================

# ----------------------------------------------------------------- clock
create_clock -name clk -period 100.0 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------- ports
set_input_transition 0.2  [all_inputs]
set_load             0.01 [all_outputs]

# The stage latches resolve in the opposite phase, so dec settles half a
# period ahead of the rising edge.
set_input_delay  50.0 -clock clk [get_ports dec*]
set_output_delay 20.0 -clock clk [all_outputs]

# CAL has no relation to clk and passes two synchronising flops. It is
# timed as if it changed with the decisions.
set_input_delay  50.0 -clock clk [get_ports cal]

# The reset is released with no relation to clk. Its path keeps a bound
# without latency in place of recovery, and removal is not checked.
set_input_delay   0.0 -clock clk [get_ports rst_n]
set_max_delay 20.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
