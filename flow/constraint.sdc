# ==============================================================================
# constraint.sdc  Timing of the control logic at 6 MHz
# ==============================================================================

current_design ronta_control

set period 166.667

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drive, load and design rules
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Mode outputs
# ------------------------------------------------------------------------------
# The mode bits leave at the falling CLK edge and are re-timed by sg13g2_dfrbp_1
# flops in the phase generator at the fall of P2 or the rise of P1, both after
# the next CLK rise. The max delay takes the flop's setup (0.84 ns at slow) and
# the inverter ahead of it, with no credit for the later phase edges. The min
# delay holds every bit until the P1 rise, at most 10 ns of non-overlap and its
# gates after the CLK rise, plus the flop's hold (0.31 ns).

set mode_outputs [get_ports {track sign_decision nulling output_short}]

set_output_delay -clock clk -max   2.0 $mode_outputs
set_output_delay -clock clk -min -15.0 $mode_outputs

# ------------------------------------------------------------------------------
# Code outputs
# ------------------------------------------------------------------------------
# DOUT changes at the rising edge and DVALID rises at the next falling edge.
# Timing DOUT against that falling edge with 40 ns of delay keeps it stable
# 40 ns before DVALID rises.

set_output_delay -clock clk -clock_fall -max 40.0 [get_ports {dout[*]}]
set_output_delay -clock clk -clock_fall -min  0.0 [get_ports {dout[*]}]

set_output_delay -clock clk -max 2.0 [get_ports dvalid]
set_output_delay -clock clk -min 0.0 [get_ports dvalid]

set_output_delay -clock clk -clock_fall -max 2.0 [get_ports cmfb_preset]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports cmfb_preset]

# ------------------------------------------------------------------------------
# Digit inputs
# ------------------------------------------------------------------------------
# Each pair latches its digit at the rise of its amplifying phase, up to 12 ns
# after the CLK edge that starts it. The max delay adds the 20 ns of latch skew
# that the logic must tolerate. Pair A is read at the falling edge, pair B at the
# rising edge.

set_input_delay -clock clk -max 35.0 [get_ports {digit_a_high digit_a_low}]
set_input_delay -clock clk -min  0.0 [get_ports {digit_a_high digit_a_low}]

set_input_delay -clock clk -clock_fall -max 35.0 [get_ports {digit_b_high digit_b_low}]
set_input_delay -clock clk -clock_fall -min  0.0 [get_ports {digit_b_high digit_b_low}]

# ------------------------------------------------------------------------------
# Power-down
# ------------------------------------------------------------------------------
# PD is asynchronous. It only sets and clears the two-flop release synchronizer
# (release_sync), whose second stage resets the rest of the logic, so no path
# from the port is timed.

set_false_path -from [get_ports pd]
