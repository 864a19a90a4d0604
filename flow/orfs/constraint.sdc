# ============================================================================
# constraint.sdc  Timing constraints of the wake-up sequencer
# ============================================================================

current_design lavis_sequencer

set period        62.5
set async_inputs  [get_ports {rst_n pd trig sw_ok}]
set outputs       [get_ports {en ready}]

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.2 [get_clocks clk]

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Drive, load and derates
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_input_delay  0 -clock clk $async_inputs
set_output_delay 0 -clock clk $outputs

# rst_n, pd and trig clear the sequencer asynchronously and sw_ok comes from
# the switch, so none of them has a clock edge to meet. Each keeps a bound of
# 5 ns on its wires and gates instead, and no hold check.
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# en and ready drive the analog gating, which has no clock. They keep the
# same 5 ns bound from the launching edge, and no hold check.
set_max_delay 5 -ignore_clock_latency -to $outputs
set_false_path -hold -to $outputs
