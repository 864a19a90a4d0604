* ============================================================================
* kickback_no_nx.sp  Switch without the pad-above-vdd sense node
* ============================================================================

.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq
Xswitch well vss lavis_stub_switch
Rswitch pad   ain 500
Rok     sw_ok vdd 1
Vwell   well  vdd 0.25
.ends lavis_analog

.subckt lavis_stub_switch well vss
Vgate gp well 0.1
Rgp   gp vss 1meg
.ends lavis_stub_switch

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop top vss 1meg
.ends lavis_converter
