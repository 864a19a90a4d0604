* ============================================================================
* hbm_network.sp  HBM tester, floating supply and macro under stress
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Supply, disconnected before the zap
* ----------------------------------------------------------------------------

* In the unpowered case the supply relay never closes, so the macro and
* the sequencer start from zero. The relay and its 1 ohm are one tester
* conductance, a behavioural element outside the macro, that falls to zero
* in 1 ns. A hard switch in series with a resistor left a node without
* capacitance, and a 0.1 ohm switch alone stalled the time step on a clock
* edge during the wake-up.
Vsup     sup     0 {vdd}
Bsup     sup     vdd i = v(sup_on)*v(sup, vdd)
Rsup_off sup     vdd 1e9
Vsup_on  sup_on  0 pwl(0 {powered} {tzap-50n} {powered} {tzap-49n} 0)
Vbench   vbench  0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* The clock runs only while the sequencer wakes and stops low once ready
* rises. Every edge costs the simulator about a second, and the macro
* ignores its clock in READY anyway.
Vlow     tie_low  0 0
Vrst     rst_in   0 pwl(0 0 20n 0 21n {powered*vdd})
Vclk     clk_raw  0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
Vclk_on  clk_on   0 pwl(0 0 50n 0 51n {powered*vdd} {tzap-100n} {powered*vdd} {tzap-99n} 0)
Xready_b ready_b  ready vbench 0 sg13g2_inv_1
Xclkg    clk_in   clk_raw clk_on ready_b vbench 0 sg13g2_and3_1
Xclk     clk      clk_in  vbench 0 sg13g2_buf_1
Xrst     rst_n    rst_in  vbench 0 sg13g2_buf_1
Xpd      pd       tie_low vbench 0 sg13g2_buf_1

Xsample  sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow  clear_low  tie_low vbench 0 sg13g2_buf_1
Xclrhi   clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Tester network
* ----------------------------------------------------------------------------

* The 100 pF charged to the zap voltage is replaced by its equivalent, an
* uncharged 100 pF in series with a step of the zap voltage. It passes the
* same current into the pad, and needs no tester relay, whose off
* resistance fed the pad about 2 uA before the zap. The case without the
* standard's 7.5 uH keeps 1 pH, and the step takes 10 ps.
Vzap     charge   0 pwl(0 0 {tzap} 0 {tzap+10p} {vzap})
Chbm     charge   zap 100p
Lhbm     zap      zap_l {lhbm}
Rhbm     zap_l    pad 1.5k

* ----------------------------------------------------------------------------
* Macro and converter load
* ----------------------------------------------------------------------------

X1       pad ain vdd 0 pd clk rst_n ready lavis
Xconv    ain top vdd 0 sample clear_low clear_high lavis_converter
