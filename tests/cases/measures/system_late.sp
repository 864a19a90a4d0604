* ============================================================================
* system_late.sp  Macro whose ready never rises
* ============================================================================

.subckt lavis pad ain vdd vss pd clk rst_n ready
Rswitch pad   ain  5.25k
Rready  ready vss   1
Rwell   well  vdd  1
.ends lavis

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Ssample ain top  sample     vss switch
Slow    top vss  clear_low  vss switch
Shigh   top vdd  clear_high vss switch
Ccdac   top vss  4p
.model switch sw vt=0.6 vh=0.05 ron=1m roff=1e12
.ends lavis_converter
