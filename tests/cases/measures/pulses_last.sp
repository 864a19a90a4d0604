* ============================================================================
* pulses_last.sp  Ideal macro for the pulses bench, worst Ron first, worst delay last
* ============================================================================

* ready falls 5 ns into each pd pulse and rises 300, 400 and 500 ns after
* the three pulses end, so the worst delay is 500 ns. gn sits at
* 0.25, 1.0 and 0.5 of VDD when ready rises, and the switch conducts in
* proportion to gn, 500 ohm at VDD, so the frozen Ron at the three rises is
* 2000, 500 and 1000 ohm, and the worst 2000 ohm.

.subckt lavis pad ain vdd vss pd clk rst_n ready
Vready  ready  vss pwl(0 0 {trelease+300n} 0 {trelease+301n} {vdd}
+ {tend1-20n+5n} {vdd} {tend1-20n+6n} 0 {tend1+300n} 0
+ {tend1+301n} {vdd} {tend2-60n+5n} {vdd} {tend2-60n+6n} 0
+ {tend2+400n} 0 {tend2+401n} {vdd} {tend3-150n+5n} {vdd}
+ {tend3-150n+6n} 0 {tend3+500n} 0 {tend3+501n} {vdd})
Rtrig   trig   vss 1k
Rwell   well   vdd 1k
Xanalog pad ain vdd vss lavis_analog
.ends lavis

.subckt lavis_analog pad ain vdd vss
Rtrig_b trig_b vss 1meg
Xswitch pad ain vdd vss live_switch
.ends lavis_analog

.subckt live_switch pad ain vdd vss
Vgn     gn     vss pwl(0 {0.25*vdd} {tend1+400n} {0.25*vdd} {tend1+401n} {1.0*vdd}
+ {tend2+500n} {1.0*vdd} {tend2+501n} {0.5*vdd})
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
