* ============================================================================
* hbm_network.sp  HBM tester, floating supply and macro under stress
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp
.include ../build/lavis_oxide.sp

* ----------------------------------------------------------------------------
* Case
* ----------------------------------------------------------------------------

* powered   supply relay closed and reset released before the zap
* pd_high   pd asserted from the start
* clocked   clock running until 100 ns before the zap
.param powered = 1
.param pd_high = 0
.param clocked = 1
.param lhbm    = 7.5u
.param tzap    = 1.5u
.csparam tzap  = {tzap}

* ----------------------------------------------------------------------------
* Supply, disconnected before the zap
* ----------------------------------------------------------------------------

* In the unpowered case the supply relay never closes and the supply is at
* 0 V, so the macro and the sequencer start from zero. The relay and its
* 1 ohm are one tester conductance, a behavioural element outside the
* macro, that falls to zero in 1 ns. A hard switch in series with a
* resistor left a node without capacitance, and a 0.1 ohm switch alone
* stalled the time step on a clock edge during the wake-up.
* Every supply ramps up from 0 V in 100 ns. With the drawn switch, whose
* pass devices extract as 100 separate fingers, the operating point of the
* powered macro failed at slow.
Vsup     sup     0 pwl(0 0 100n {powered*vdd})
Bsup     sup     vdd i = v(sup_on)*v(sup, vdd)
Rsup_off sup     vdd 1e9
Vsup_on  sup_on  0 pwl(0 {powered} {tzap-50n} {powered} {tzap-49n} 0)
Vbench   vbench  0 pwl(0 0 100n {vdd})

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* The clock runs only while the sequencer wakes and stops low once ready
* rises. Every edge costs the simulator about a second, and the macro
* ignores its clock in READY anyway.
* The source itself stops after its last cycle before the zap. Each of its
* corners cuts the time step back to picoseconds even while the gate holds
* clk low, which took two thirds of the time points of the 5 us after a zap.
Vlow     tie_low  0 0
Vrst     rst_in   0 pwl(0 0 200n 0 201n {powered*vdd})
Vpd      pd_in    0 {pd_high*vdd}
Vclk     clk_raw  0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n {1 + clocked*floor(tzap/62.5n)})
Vclk_on  clk_on   0 pwl(0 0 250n 0 251n {clocked*vdd} {tzap-100n} {clocked*vdd} {tzap-99n} 0)
Xready_b ready_b  ready vbench 0 sg13g2_inv_1
Xclkg    clk_in   clk_raw clk_on ready_b vbench 0 sg13g2_and3_1
Xclk     clk      clk_in  vbench 0 sg13g2_buf_1
Xrst     rst_n    rst_in  vbench 0 sg13g2_buf_1
Xpd      pd       pd_in   vbench 0 sg13g2_buf_1

* The sampler is open and the CDAC held cleared, since a floating top plate
* has no operating point.
Xsample  sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow  clear_low  vbench  vbench 0 sg13g2_buf_1
Xclrhi   clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Tester network
* ----------------------------------------------------------------------------

* The 100 pF charged to the zap voltage is replaced by its equivalent, an
* uncharged 100 pF in series with a step of the zap voltage. It passes the
* same current into the pad. The case without the standard's 7.5 uH keeps
* 1 pH, and the step takes 10 ps. The step sits on the pad's own level, which
* it follows through the power-up, so the 100 pF holds no charge before the
* zap and the pad needs no time to settle.
* Behind 7.5 uH the current rises with a time constant of 5 ns whatever the
* step, and there steps of 10 and 100 ps stopped the transient on their
* first time point at fast, so that case steps in 1 ns.
.param tedge = {lhbm > 1n ? 1n : 10p}
Vzap     charge   0 pwl(0 0 100n {powered*vdd} {tzap} {powered*vdd} {tzap+tedge} {powered*vdd+vzap})
Chbm     charge   zap 100p
Lhbm     zap      zap_l {lhbm}
Rhbm     zap_l    pad 1.5k

* The pad sits at VDD before a powered zap, the highest level that ain can
* start from, and at 0 V before an unpowered one. 1 MOhm holds the pad's
* level and carries 5 uA at the 5 V peak, nothing against the 1.33 A of
* the zap.
Vpre     pre      0 pwl(0 0 100n {powered*vdd})
Rpre     pre      pad 1meg

* ----------------------------------------------------------------------------
* Macro and converter load
* ----------------------------------------------------------------------------

X1       pad ain vdd 0 pd clk rst_n ready lavis
Xconv    ain top vdd 0 sample clear_low clear_high lavis_converter
