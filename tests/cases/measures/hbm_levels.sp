* ============================================================================
* hbm_levels.sp  Ideal macro whose protected node steps to each case's level
* ============================================================================

* en rises at 500 ns and ready at 1 us when powered and awake, so the
* mid-wake zap falls at 650.5 ns. The case is told apart by the tester's
* parameters. At the zap ain steps to the case's level behind 7.5 uH, and
* to step_sum less that level behind 1 pH, so the worse case behind one
* network is the better one behind the other. A negative zap gives
* negative levels.
* The pad carries the zap into pad_load. Past stall_time the node stall has
* no solution, and the transient stops.
.subckt lavis pad ain vdd vss pd clk rst_n ready
.param polarity   = {vzap > 0 ? 1 : -1}
.param case_level = {powered < 0.5 ? level_unpowered : pd_high > 0.5 ? level_power_down
+                    : tzap > 1u ? level_awake : level_mid_wake}
.param ain_level  = {polarity*(lhbm > 1n ? case_level : step_sum - case_level)}
Vready  ready  vss pwl(0 0 1u 0 1.001u {powered*(1 - pd_high)*vdd})
Ven     en     vss pwl(0 0 500n 0 501n {powered*(1 - pd_high)*vdd})
Vain    ain    vss pwl(0 0 {tzap} 0 {tzap+1n} {ain_level} {tzap+100n} {ain_level} {tzap+101n} 0)
Rpad    pad    vss {pad_load}
Rvdd    vdd    vss 1k
Rstall  stall  vss 1k
Bstall  stall  vss i = time > {stall_time} ? -v(stall)/1k - 1m : 0
Xanalog pad ain vdd vss lavis_analog
.ends lavis

.subckt lavis_analog pad ain vdd vss
Ren_sw  en_sw  vss 1k
Xswitch pad ain vdd vss lavis_switch
.ends lavis_analog

.subckt lavis_switch pad ain vdd vss
Rgn     gn     vss 1k
.ends lavis_switch

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop    top    vss 1meg
Cain    ain    vss 1p
.ends lavis_converter
