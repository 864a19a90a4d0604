* ============================================================================
* ron_flat.sp  Ideal 500 ohm switch for the model bench's Ron table
* ============================================================================

.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq
Rswitch pad   ain 500
Rok     sw_ok vdd 1
Cain    ain   vss 0.1p
.ends lavis_analog

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop top vss 1meg
.ends lavis_converter
