# ------------------------------------------------------------------------------
# nitsar_sar.sdc    Timing constraints of the SAR logic
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ==============================================================================
# Clocks
# ==============================================================================

create_clock -name CLK -period 8.333 [get_ports CLK]
set half_period [expr {[get_property [get_clocks CLK] period] / 2.0}]

create_generated_clock -name CKC -source [get_ports CLK] -divide_by 1 [get_pins clock_gate/GCLK]

# ==============================================================================
# Derates, drive and load
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Driver gate charge for a 1.2 V step at tt, and 2 fF of wire to each
set_load 0.004 [get_ports {DP[0] DP[1] DP[2] DP[3] DP[4] DN[0] DN[1] DN[2] DN[3] DN[4]}]
set_load 0.005 [get_ports {DP[5] DP[6] DN[5] DN[6]}]
set_load 0.007 [get_ports {DP[7] DP[8] DN[7] DN[8]}]
set_load 0.010 [get_ports {DP[9] DP[10] DN[9] DN[10]}]
set_load 0.017 [get_ports {DP[11] DP[12] DN[11] DN[12]}]
set_load 0.030 [get_ports {DP[13] DP[14] DN[13] DN[14]}]
set_load 0.010 [get_ports {DOUT[*] DONE}]
set_load 0.005 [get_ports CKC]

# ==============================================================================
# Port budgets
# ==============================================================================

set outside [at_mean_arrival CLK]

# Budgets at the CLK falling edge are written from the rising edge half a
# period before it. Written with -clock_fall they would be timed against the
# next falling edge, a whole period later.

# CMP settles 1.0 ns ahead of the falling edge that captures it, and its
# latch holds it until after the next rising edge.
set_input_delay {*}$outside -max [expr {$half_period - 1.0}] [get_ports CMP]
set_input_delay {*}$outside -min 0.0                         [get_ports CMP]

# CK_SAMPLE moves within 0.5 ns of a falling edge.
set_input_delay {*}$outside -max [expr {$half_period + 0.5}] [get_ports CK_SAMPLE]
set_input_delay {*}$outside -min [expr {$half_period - 0.5}] [get_ports CK_SAMPLE]

# The driver inputs must settle within 0.9 ns of the falling edge.
set_output_delay {*}$outside -max [expr {$half_period - 0.9}] [get_ports {DP[*] DN[*]}]
set_output_delay {*}$outside -min 0.0                         [get_ports {DP[*] DN[*]}]

# DOUT and DONE are captured on a later rising edge. Half a period is left
# for the wiring and setup at the consumer, and its hold time is taken as 0.
set_output_delay {*}$outside -max $half_period [get_ports {DOUT[*] DONE}]
set_output_delay {*}$outside -min 0.0          [get_ports {DOUT[*] DONE}]

# RST_N is asynchronous. Every register keeps its reset value until CK_SAMPLE
# is seen high after the release, so a release at a clock edge can only set
# armed a period early or late, which starts the next conversion or skips
# it, and either is allowed. Its paths keep a one-period bound in place of
# recovery and have no removal check.
set_input_delay {*}$outside 0.0 [get_ports RST_N]
set_max_delay -ignore_clock_latency -from [get_ports RST_N] [expr {2.0 * $half_period}]
set_false_path -hold -from [get_ports RST_N]
