current_design sar_ctrl

# CLOCK
# The period is the EMG rate's, and the ECG rate only stretches every budget below.
set period 7812.5
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.1 [get_clocks clk]

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [all_inputs]
set_load 0.01 [all_outputs] ;# a minimum inverter in the switch driver and its wire

# COMPARATOR
# COMP comes from the comparator's SR latch, which only changes after a rising edge, and the
# registers sample it on the falling edge. The decision is allowed a quarter period, to cover a
# slow regeneration near threshold, which leaves a quarter period before the sampling edge.
set_input_delay -clock clk -max [expr {0.25 * $period}] [get_ports COMP]
set_input_delay -clock clk -min 0 [get_ports COMP]

# RESET
# The host must release RST_N in the second half of the low phase, between a quarter and half a
# period after a falling edge, so that the release is clear of the registers' edge for recovery
# and for removal. The channel bench releases it a quarter period before the first rising edge.
set_input_delay -clock clk -clock_fall -max [expr {0.5 * $period}] [get_ports RST_N]
set_input_delay -clock clk -clock_fall -min [expr {0.25 * $period}] [get_ports RST_N]

# OUTPUTS
# Every output leaves on the falling edge and must be settled within a quarter period, so the
# CDAC has the rest of the low phase to settle before the comparator decides on the rising edge.
# The host reads D and VALID no sooner. Nothing samples the outputs on a falling edge, so the
# hold bound is the rising edge itself.
set_output_delay -clock clk -max [expr {0.25 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
