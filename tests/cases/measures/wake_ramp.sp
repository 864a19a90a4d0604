* ============================================================================
* wake_ramp.sp  Ideal macro, ready 400 ns after pd, gn ramping meanwhile
* ============================================================================

* ready rises 400 ns after the release, while gn ramps from 0 V to VDD in
* 800 ns. The switch conducts in proportion to gn, 500 ohm at VDD, so the
* frozen Ron at ready (gn = VDD/2) is 1000 ohm, and 500 ohm at the end.
* The sequencer's rail comes up 20 to 30 ns after the release and its clear
* releases at 40 ns.

.subckt lavis pad ain vdd vss pd clk rst_n ready
Vready  ready  vss pwl(0 0 {trelease+400n} 0 {trelease+401n} {vdd})
Rtrig   trig   vss 1k
Rwell   well   vdd 1k
Ren     en     vss 1k
Rsw_ok  sw_ok  vss 1k
Vseq    vseq   vss pwl(0 0 {trelease+20n} 0 {trelease+30n} {vdd})
Vseq_pd seq_pd vss pwl(0 {vdd} {trelease+40n} {vdd} {trelease+41n} 0)
Xanalog pad ain vdd vss lavis_analog
.ends lavis

.subckt lavis_analog pad ain vdd vss
Ren     en_sw  vss 1k
Xswitch pad ain vdd vss live_switch
.ends lavis_analog

.subckt live_switch pad ain vdd vss
Vgn     gn     vss pwl(0 0 {trelease} 0 {trelease+800n} {vdd})
Vgp     gp     vss 0
Bpass   pad    ain i = v(pad, ain)*v(gn)/(500*{vdd})
.ends live_switch

.subckt lavis_switch pad ain vdd vss en_sw trig well sw_ok
Rgn     gn     vss 1meg
Rgp     gp     vss 1meg
Bpass   pad    ain i = v(pad, ain)*v(gn)/(500*{vdd})
Rok     sw_ok  vss 1meg
.ends lavis_switch

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop    top    vss 1meg
Cain    ain    vss 1p
.ends lavis_converter
