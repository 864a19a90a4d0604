* ============================================================================
* ron_falling.sp  Switch of 900 ohm at 0 V falling to 500 ohm at VDD
* ============================================================================

.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq
Bswitch ain   pad i = v(ain, pad)/(900 - 400*v(pad)/v(vdd))
Rok     sw_ok vdd 1
Cain    ain   vss 0.1p
.ends lavis_analog

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop top vss 1meg
.ends lavis_converter
