# Control logic constraints
current_design lc_control

# clock
create_clock -name clock -period 100 [get_ports clock]
set period [get_property [get_clocks clock] period]
set_clock_uncertainty -setup 0.25 [get_clocks clock]
set_clock_uncertainty -hold 0.1 [get_clocks clock]

# drivers and loads
set inputs [get_ports decision]
set asynchronous [get_ports {sleep calibrate average[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clock reset_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $asynchronous

# Load each output with a kit buffer's input and about 100 um of wire to it.
set_load 0.025 $outputs

# The comparator's latch resolves on the strobe, which leaves on a rising edge, and
# settles well inside half a clock, so decision is held to half the period. It can
# change soon after the edge that raises the next strobe, so its hold counts from zero.
set_input_delay -clock clock -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clock -min 0.0 $inputs

# The phases pass kit buffers into analog switches and are counted in cycles, so each
# must reach its buffer within half a period and leave the rest to the switch's settling.
set_output_delay -clock clock -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clock -min 0.0 $outputs

# reset_n is released asynchronously into the two registers of the reset synchronizer,
# so no clock edge bounds it. Bound its path to them to half a period instead, and drop
# their removal check, which has no edge to hold against. The synchronized reset to the
# other registers is timed as a clocked path.
set_input_delay -clock clock 0.0 [get_ports reset_n]
set_max_delay -ignore_clock_latency -from [get_ports reset_n] [expr {0.5 * $period}]
set_false_path -hold -from [get_ports reset_n]

# sleep and calibrate come from the system with no relation to the clock and enter
# through two registers each, so their paths are bounded as reset_n's is. average is
# sampled without a synchronizer when a recalibration is taken, at least three cycles
# after calibrate rose, and must be steady from before that rise, so it is bounded the
# same way.
set_input_delay -clock clock 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous [expr {0.5 * $period}]
set_false_path -hold -from $asynchronous

# Derate cell and net delays 5% each way, so the flow repairs against sign-off's margins.
# Sign-off timing lowers the fast corner's early cell derate further, for the 30 mV that
# its view stops short of 1.98 V, and HOLD_SLACK_MARGIN covers that in the repair.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
