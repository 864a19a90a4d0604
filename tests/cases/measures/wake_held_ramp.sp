* ============================================================================
* wake_held_ramp.sp  Ideal macro that wakes twice, ain held between
* ============================================================================

* The switch conducts in proportion to gn, 500 ohm at VDD. It closes for the
* first wake-up and opens at tpd, so ain keeps the source's first level. At
* the release gn ramps from 0 V at 100 ns to VDD at 900 ns, sw_ok rises at
* 300 ns and ready at ready_delay, so with the default the frozen Ron at
* ready (gn = 0.375 VDD) is 1333 ohm. gn_off is gn's level in power-down,
* where a value near VDD lets ain follow the pad.

.param ready_delay = 400n
.param gn_off      = 0

.subckt lavis pad ain vdd vss pd clk rst_n ready
Vready  ready  vss pwl(0 0 {twake+300n} 0 {twake+301n} {vdd} {tpd} {vdd} {tpd+1n} 0
+                      {trelease+ready_delay} 0 {trelease+ready_delay+1n} {vdd})
Rtrig   trig   vss 1k
Rwell   well   vdd 1k
Vseq_pd seq_pd vss pwl(0 {vdd} {twake+40n} {vdd} {twake+41n} 0 {tpd} 0 {tpd+1n} {vdd}
+                      {trelease+40n} {vdd} {trelease+41n} 0)
Vsw_ok  sw_ok  vss pwl(0 0 {twake+200n} 0 {twake+201n} {vdd} {tpd} {vdd} {tpd+1n} 0
+                      {trelease+300n} 0 {trelease+301n} {vdd})
Xanalog pad ain vdd vss lavis_analog
.ends lavis

.subckt lavis_analog pad ain vdd vss
Ven_sw  en_sw  vss pwl(0 0 {twake+100n} 0 {twake+101n} {vdd} {tpd} {vdd} {tpd+1n} 0
+                      {trelease+100n} 0 {trelease+101n} {vdd})
Xswitch pad ain vdd vss live_switch
.ends lavis_analog

.subckt live_switch pad ain vdd vss
Vgn     gn     vss pwl(0 0 {twake+100n} 0 {twake+101n} {vdd} {tpd} {vdd} {tpd+1n} {gn_off}
+                      {trelease+100n} {gn_off} {trelease+900n} {vdd})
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
