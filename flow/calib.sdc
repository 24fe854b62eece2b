# ============================================================================
# calib.sdc           Timing constraints of calib, 100 kHz
# ============================================================================

current_design calib

set period 10000.0

# Clock
create_clock -name clk -period $period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Ports
# The comparator's latch can change q soon after a clock edge, so every data
# input gets a minimum delay of zero and the flow repairs its hold paths.
set data_inputs [get_ports {q wait_clocks[*] gain[*]}]
set_input_delay  -clock clk -max [expr {0.2 * $period}] $data_inputs
set_input_delay  -clock clk -min 0.0                   $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                   [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pd clears every register at once and its release is retimed by the
# two-flop synchroniser. The search registers hold while that synchroniser
# is clear, so no path from pd is timed. The clock gate needs no constraint
# of its own, because OpenSTA infers the gating check on its AND cell.
set_false_path -from [get_ports pd]
