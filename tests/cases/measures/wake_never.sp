* ============================================================================
* wake_never.sp  Ideal macro whose ready never rises
* ============================================================================

* As wake_ramp.sp, but ready stays low after the release.

.subckt lavis pad ain vdd vss pd clk rst_n ready
Rready  ready  vss 1k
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
