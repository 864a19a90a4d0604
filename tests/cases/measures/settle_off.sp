* ============================================================================
* settle_off.sp  Switch whose finished flag never rises
* ============================================================================

.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq
Rswitch pad   ain 3.7k
Rok     sw_ok vss 1
.ends lavis_analog

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rsample ain top 1m
Ccdac   top vss 4p
.ends lavis_converter
