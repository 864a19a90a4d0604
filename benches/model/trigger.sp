Lavis model bench, detector trigger and clamp current on a rising VDD ramp
* ============================================================================
* trigger.sp  Clamp current against VDD, detector with the clamp
* ============================================================================

* scripts/model_bench.py places the includes and the run's parameters after
* the title line, names the data file in @DATA@, and writes in @PROBES@ and
* @SUM@ the drain current of every clamp device that the netlist holds.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* VDD rises at 1 V/us, as in the trigger bench, through a series resistance
* well under the detector hysteresis over the clamp's 1 A.
Vramp  ramp   0 pwl(0 0 4u 4)
Rramp  ramp   vdd 0.05
Vbench vbench 0 {supply}

* ----------------------------------------------------------------------------
* Macro, converter load and logic inputs
* ----------------------------------------------------------------------------

* The sequencer is left out, so its outputs en and seq_ready are held low
* by buffers, as its clear would hold them.
Vlow    tie_low    0 0
Xpd     pd         tie_low vbench 0 sg13g2_buf_1
Xclk    clk        tie_low vbench 0 sg13g2_buf_1
Xen     en         tie_low vbench 0 sg13g2_buf_1
Xready  seq_ready  tie_low vbench 0 sg13g2_buf_1
Xsample sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow clear_low  tie_low vbench 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vbench 0 sg13g2_buf_1

Vsrc   src 0 0
Rsrc   src pad 1k

Xmacro pad ain vdd 0 pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq lavis_analog
Xconv  ain top vbench 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Every node starts at 0 V, as after a long time without supply, so no
* operating point is sought.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(trig) @PROBES@
tran 1n 4u 0 50n uic
let iclamp = @SUM@
wrdata @DATA@ v(vdd) v(trig) iclamp
.endc

.end
