# ---------------------------------------------------------------------------
# constraint.sdc  Clock, phase budgets and derate of st_controller
# ---------------------------------------------------------------------------

current_design st_controller

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

# The rising edge lies 9.9 us into each 10 us cycle, between STROBE and PHI1.
set period_ns 10000.0

create_clock -name clk -period $period_ns [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------------------
# Inputs
# ---------------------------------------------------------------------------

# bs leaves the comparator's latch after STROBE opens at 9.6 us and is
# treated as settled 200 ns before the edge.
set_input_delay -max [expr {$period_ns - 200.0}] -clock clk [get_ports bs]
set_input_delay -min [expr {$period_ns - 300.0}] -clock clk [get_ports bs]

# host pins, launched by the same clock
set host_inputs [get_ports {rst_n start cycles[*] trim[*]}]
set_input_delay -max [expr {0.2 * $period_ns}] -clock clk $host_inputs
set_input_delay -min 0.0 -clock clk $host_inputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ---------------------------------------------------------------------------
# Outputs
# ---------------------------------------------------------------------------

# The steering outputs must settle before PHI1 opens, 100 ns after the edge.
set steering_outputs [get_ports {int_rst trim_en trim_neg}]
set_output_delay -max [expr {$period_ns - 100.0}] -clock clk $steering_outputs
set_output_delay -min 0.0 -clock clk $steering_outputs

# host reads count and done at a later edge
set host_outputs [get_ports {count[*] done}]
set_output_delay -max [expr {0.2 * $period_ns}] -clock clk $host_outputs
set_output_delay -min 0.0 -clock clk $host_outputs

set_load 0.02 [all_outputs]

# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late 1.05
