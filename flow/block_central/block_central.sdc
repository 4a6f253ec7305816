# ============================================================================
# block_central.sdc : clock and port timing of the central block
# ============================================================================

current_design block_central

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# Every register captures on both edges, so data moves every half period
# and each rising-to-falling and falling-to-rising path gets half of it.
set clock_period 8.0
set data_period  [expr {$clock_period / 2.0}]
set port_share   0.2

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# The flow reads this file again after the clock tree is built, which
# would leave the new clock ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set data_inputs [all_inputs -no_clocks]
set port_delay  [expr {$data_period * $port_share}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# launched and captured at both edges
set_input_delay  $port_delay -clock clk $data_inputs
set_input_delay  $port_delay -clock clk -clock_fall -add_delay $data_inputs
set_output_delay $port_delay -clock clk [all_outputs]
set_output_delay $port_delay -clock clk -clock_fall -add_delay [all_outputs]
