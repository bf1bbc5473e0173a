# ==========================================================================
# labsweet_cal.sdc    Sequencer clock, ports and derates
# ==========================================================================

source /opt/signoff/sdc.tcl

# ---------------------------------------------------------------- clock
# 50 MHz from the clk pin, behind the Schmitt trigger in logic_io, with
# uncertainty for the jitter of an outside clock
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drive and load
# Every input arrives through an input buffer of logic_io, whose last stage is
# about an inv_2. Every output drives one switch-driver input and some wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.010 [all_outputs]

# ---------------------------------------------------------------- ports
set outside [at_mean_arrival clk]

# decision follows latch, which leaves on the edge, and the StrongARM and its
# SR latch resolve within half a period. It cannot move before latch has
# passed its switch driver.
set_input_delay {*}$outside -max 10.0 [get_ports decision]
set_input_delay {*}$outside -min  0.5 [get_ports decision]

# enable and cal_start are pins, asynchronous to clk and synchronised inside,
# so half a period only bounds the wire to the first flop
set_input_delay {*}$outside -max 10.0 [get_ports {enable cal_start}]
set_input_delay {*}$outside -min  0.0 [get_ports {enable cal_start}]

# The ladder controls trail the comparator's release by the 4 ns delay in
# logic_io, so every output must settle within 2 ns of the edge.
set_output_delay {*}$outside -max 18.0 [all_outputs]
set_output_delay {*}$outside -min  0.0 [all_outputs]
