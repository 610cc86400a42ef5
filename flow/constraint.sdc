# ------------------------------------------------------------------------------
# constraint.sdc           sequencer clock, derates and port budgets
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ==============================================================================
# Clock
# ==============================================================================

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drivers and loads
# ==============================================================================

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ==============================================================================
# Port budgets
# ==============================================================================
# The comparators evaluate from the falling edge and decide within 5 ns, and
# their SR latches hold a decision until the next evaluation.

set outside     [at_mean_arrival clk]
set comparators [get_ports {cmp_hi cmp_lo}]
set controls    [get_ports {rst_n start en force_en force_cycle[*] force_d[*]}]

set_input_delay  {*}$outside -max 30 $comparators
set_input_delay  {*}$outside -min 25 $comparators
set_input_delay  {*}$outside -max 10 $controls
set_input_delay  {*}$outside -min 0  $controls
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0  [all_outputs]
