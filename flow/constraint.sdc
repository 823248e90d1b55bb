# ==============================================================================
# constraint.sdc    sar_controller timing at 6 MHz
# ==============================================================================
current_design sar_controller

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
set clk_period 166.667
set half       [expr {$clk_period / 2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late  -cell_delay -net_delay 1.05

# ------------------------------------------------------------------------------
# Port groups
# ------------------------------------------------------------------------------
set host_inputs   [get_ports {rst_n start cal_request pairs[*] word_select[*]}]
set latch_inputs  [get_ports {cmp ready}]
set array_outputs [get_ports {hold track reset main[*] redundant sub[*] cal[*]}]
set host_outputs  [get_ports {data[*] raw[*] valid cal_done word[*]}]

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_load 0.020 [get_ports strobe]

# ------------------------------------------------------------------------------
# Host side
# ------------------------------------------------------------------------------
# The host is a register bank on the same clock that launches on the rising
# edge and samples on the next one; a fifth of the period is its own. rst_n
# is assumed released by such a register too, since no synchroniser follows it.
set host_budget [expr {0.2 * $clk_period}]

set_input_delay  -clock clk -max $host_budget $host_inputs
set_input_delay  -clock clk -min 0.0          $host_inputs
set_output_delay -clock clk -max $host_budget $host_outputs
set_output_delay -clock clk -min 0.0          $host_outputs

# ------------------------------------------------------------------------------
# Comparator side
# ------------------------------------------------------------------------------
# The latch is strobed by the rising edge and its decision is taken on the
# falling one. cmp and ready are assumed settled by three quarters of the high
# phase (62.5 ns, three times the latch's 20 ns at 1 mV), which leaves the last
# quarter to the logic. The latch holds cmp until the next strobe, so the
# earliest change counts from the rising edge.
set latch_decision [expr {0.75 * $half}]

set_input_delay -clock clk -max $latch_decision $latch_inputs
set_input_delay -clock clk -min 0.0             $latch_inputs

# ready falls once the strobe has fallen, within 10 ns of the falling edge
# (gate, wire and latch reset); tracking ends there and the plates follow it.
set_input_delay -clock clk -clock_fall -fall -max 10.0 -add_delay [get_ports ready]
set_input_delay -clock clk -clock_fall -fall -min 0.0  -add_delay [get_ports ready]

# Plates and phases change on the falling edge and the array must settle
# before the next strobe; the array gets 62.5 ns of the low phase.
set_output_delay -clock clk -max $latch_decision $array_outputs
set_output_delay -clock clk -min 0.0             $array_outputs

# strobe is clk gated by strobe_enable and clocks the latch alone, so it has
# no data budget. OpenSTA infers no gating check on a gate that reaches only a
# port, so benches/flow.py adds one at the gate after routing.
