# ============================================================================
# pins.tcl  Port sides of the sequencer block
# ============================================================================

# Chip-side inputs on the west edge, analog-side ports on the east edge,
# which faces the core.
set_io_pin_constraint -pin_names {clk rst_n pd} -region left:*
set_io_pin_constraint -pin_names {trig sw_ok en ready} -region right:*
