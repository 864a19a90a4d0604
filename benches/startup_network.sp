* ============================================================================
* startup_network.sp  Supplies, inputs and macro for power-up from VDD = 0
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* VDD ramps from 0 over tramp. The clock starts 100 ns after the ramp and
* rst_n is released 200 ns after it, 2 ns past a rising clk edge.
.param tperiod = 62.5n
.param tramp   = 10n
.param tclock  = {tramp + 100n}
.param trst    = {tclock + 2*tperiod + 2n}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. Across sw_ok's edge into the synchroniser
* the step grew to 0.7 ns until Newton failed and the transient stopped
* with 'timestep too small'. A stricter truncation-error tolerance keeps
* the steps short over every edge. At the default
* tolerance the 10 us ramp stopped at slow.
* 2 gives the figures of 1 at every corner.
.option trtol=2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The bench drivers keep a supply of their own at the corner's VDD, so pd,
* rst_n and clk sit low into the unpowered macro.
Vdd    vdd    0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} {tclock} 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
Vpd    pd_in  0 0
Xclk   clk   clk_in vbench 0 sg13g2_buf_1
Xrst   rst_n rst_in vbench 0 sg13g2_buf_1
Xpd    pd    pd_in  vbench 0 sg13g2_buf_1

* The CDAC stays cleared, so its top plate has a DC path.
Vlow    tie_low    0 0
Xsample sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow clear_low  vbench  vbench 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source, macro and converter
* ----------------------------------------------------------------------------

Vsrc   src 0 pwl(0 0 {tramp} {0.57*vdd})
Rsrc   src pad 1k

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter
