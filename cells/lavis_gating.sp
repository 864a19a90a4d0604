* ============================================================================
* lavis_gating.sp  Power-down gating, sequencer header and isolation
* ============================================================================

* The sequencer runs from vseq, which a thick-oxide header cuts while pd is
* high. Everything in this block stays on vdd. hold is high while pd is high
* or vseq is below its trip, and keeps the sequencer cleared, its clock low,
* and en and ready low outside the cut domain. An input from the cut domain
* (en, seq_ready) may float while vseq is down, so it always meets a NAND
* whose other input (hold_n) turns the series nMOS off.

.subckt lavis_gating vdd vss pd trig_b clk en seq_ready en_sw ready seq_clk seq_pd vseq

* ----------------------------------------------------------------------------
* Header and rail decoupling
* ----------------------------------------------------------------------------

* One clock edge of the sequencer takes 88 fC from its rail (tt), so 4 pF
* holds the step under 25 mV. The header recharges it with a time constant
* of 4 to 6 ns, well inside a half period.
XMhd   vseq  gate_h vdd    vdd  sg13_hv_pmos w=20u  l=0.45u ng=4  $ 0.9 to 1.4 kOhm on, under 0.1 nA off at 85 C
XCseq  vseq  vss    cap_cmim w=52u l=52u                          $ 4.1 pF

* vseq is pulled to vss in power-down, so every flop restarts from an empty
* rail and no node of the cut domain floats. Left to its leakage, vseq found
* no operating point at slow.
XMdis  vseq  gate_h vss    vss  sg13_lv_nmos w=1u   l=0.13u ng=1  $ 4 pF in under 20 ns

XMgp1  pd_b  pd     vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMgn1  pd_b  pd     vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMgp2  gate_h pd_b  vdd    vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ 45 fF of header gate in under 0.5 ns
XMgn2  gate_h pd_b  vss    vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* Rail sense, rail_low = not (pd_b and vseq)
* ----------------------------------------------------------------------------

* rail_low is high all through power-down, so hold_n cannot pulse when pd
* falls before vseq has risen. A strong pull-up against a weak, long
* pull-down puts the trip near 0.8 of vdd, and the pull-down then discharges
* XCsn slowly, so hold releases some nanoseconds after the trip, once the
* clear has reached every flop. pd_b in the stack keeps the stage from
* conducting while vseq decays through mid-rail.
XMsp1  rail_low pd_b    vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMsp2  rail_low vseq    vdd     vdd  sg13_lv_pmos w=1u    l=0.13u ng=1
XMsn1  rail_low vseq    sense_m vss  sg13_lv_nmos w=0.15u l=4u    ng=1  $ weak pull-down, sets the trip and the delay
XMsn2  sense_m  pd_b    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XCsn   rail_low vss     cap_cmim w=4u l=4u                               $ 24 fF

* ----------------------------------------------------------------------------
* hold_n = not (pd or rail_low), seq_pd = hold
* ----------------------------------------------------------------------------

* The last inverters before the sequencer (seq_pd, seq_clk) run from vseq,
* so no input of the cut domain rises above its own rail. Driven from vdd,
* seq_clk stopped the transient with 'timestep too small' at clock edges,
* while every edge dipped vseq by 20 mV.

XMhp1  hold_m  pd       vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair, doubled
XMhp2  hold_n  rail_low hold_m  vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMhn1  hold_n  pd       vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pd clears in one gate
XMhn2  hold_n  rail_low vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

XMip   seq_pd  hold_n   vseq    vseq sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ on vseq, with the sequencer
XMin   seq_pd  hold_n   vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* seq_clk = clk and hold_n and ready_n
* ----------------------------------------------------------------------------

* The clock stops here in READY as well as in power-down, since clk_n and
* seq_clk carry the block's longest tracks. Left running in READY they took
* 1.6 uA at 16 MHz in the drawn block. clk sits at the top of the stack, so
* with the gate closed the clock moves no charge beyond the gate it drives.
XMcp1  clk_n   clk      vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMcp2  clk_n   hold_n   vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMcp3  clk_n   ready_n  vdd     vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMcn1  clk_n   clk      clk_m   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1  $ series triple, tripled
XMcn2  clk_m   hold_n   clk_l   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
XMcn3  clk_l   ready_n  vss     vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
XMcip  seq_clk clk_n    vseq    vseq sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ on vseq, with the sequencer
XMcin  seq_clk clk_n    vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* en_n = not (en and trig_b and hold_n)
* ----------------------------------------------------------------------------

XMap1  en_n    en       vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMap2  en_n    trig_b   vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1  $ trig_b to en_sw in 1 ns at slow, wiring included
XMap3  en_n    hold_n   vdd     vdd  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMan1  en_n    en       mid_a   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1  $ series triple, tripled
XMan2  mid_a   trig_b   mid_b   vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
XMan3  mid_b   hold_n   vss     vss  sg13_lv_nmos w=0.45u l=0.13u ng=1

* ----------------------------------------------------------------------------
* en_sw = not (en_n or pd)
* ----------------------------------------------------------------------------

XMop1  mid_o   pd       vdd     vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1  $ series pair, doubled
XMop2  en_sw   en_n     mid_o   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMon1  en_sw   pd       vss     vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ pd pulls en_sw low directly
XMon2  en_sw   en_n     vss     vss  sg13_lv_nmos w=0.6u  l=0.13u ng=1

* ----------------------------------------------------------------------------
* ready = seq_ready and hold_n and not pd
* ----------------------------------------------------------------------------

* A NAND and an inverter, not a NOR, so that ready stays low while VDD
* rises from zero with every input still low.
XMrp1  ready_n seq_ready vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMrp2  ready_n hold_n    vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMrp3  ready_n pd_b      vdd    vdd  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMrn1  ready_n seq_ready mid_r  vss  sg13_lv_nmos w=0.45u l=0.13u ng=1  $ series triple, tripled
XMrn2  mid_r   hold_n    mid_s  vss  sg13_lv_nmos w=0.45u l=0.13u ng=1
XMrn3  mid_s   pd_b      vss    vss  sg13_lv_nmos w=0.45u l=0.13u ng=1

XMqp   ready   ready_n   vdd    vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMqn   ready   ready_n   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1

.ends lavis_gating
