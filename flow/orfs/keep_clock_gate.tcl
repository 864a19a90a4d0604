# ============================================================================
# keep_clock_gate.tcl  Hold the RTL's clock gate cell as drawn
# ============================================================================

# The repair steps may swap sg13g2_and2_1 for sg13g2_and2_2 (same
# footprint). The RTL names the cell, and the analog benches simulate it.
set gate [get_cells clock_gate]
if { [llength $gate] != 1 } {
  error "clock gate instance clock_gate not found"
}
set_dont_touch $gate
