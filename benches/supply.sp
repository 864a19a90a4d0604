Lavis supply current, power-down and active, clk running
* ============================================================================
* supply.sp  Supply current from a transient, clk running
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.param tperiod = 62.5n
.param tpd_low = {32*tperiod + 2n}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. Across sw_ok's edge into the synchroniser
* the step grew to 0.7 ns until Newton failed and the transient stopped
* with 'timestep too small'. A stricter truncation-error tolerance keeps
* the steps short over every edge. At the default
* tolerance the power-down current at tt read 55.0 nA against 58.1 nA, as
* the averages need the steps over the edges.
.option trtol=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every supply ramps up from 0 V in 50 ns. The drawn switch extracts its
* pass devices as 100 separate fingers, and the powered macro then has no
* operating point at slow.

* The macro's own vdd pin is measured. The converter and the bench drivers
* have supplies of their own, so their currents stay out of the figure.
Vdd    vdd    0 pwl(0 0 50n {vdd})
Vconv  vconv  0 pwl(0 0 50n {vdd})
Vbench vbench 0 pwl(0 0 50n {vdd})

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in   0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in   0 pwl(0 0 100n 0 101n {vdd})
Vpd    pd_in    0 pwl(0 0 50n {vdd} {tpd_low} {vdd} {tpd_low+1n} 0)
Xclk   clk   clk_in vbench 0 sg13g2_buf_1
Xrst   rst_n rst_in vbench 0 sg13g2_buf_1
Xpd    pd    pd_in  vbench 0 sg13g2_buf_1

* The CDAC stays cleared, since a floating top plate has no operating point
* at slow.
Vlow   tie_low 0 0
Xsample sample     tie_low vconv 0 sg13g2_buf_1
Xclrlow clear_low  vconv    vconv 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vconv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and macro
* ----------------------------------------------------------------------------

Vsrc   src 0 pwl(0 0 50n {vdd/2})
Rsrc   src pad 1k

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vconv 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Power-down window from 1 us to the pd release at 2 us, active window from
* 1 us after it, which is 0.4 us after ready rises at tt. Against windows of
* 2 us starting 2 us after power-up and 1.4 us after ready, the power-down
* current read 3 percent higher and the active current 0.5 percent higher
* at tt (signoff run folder rerun by hand), as the leakage still settles.
.control
save i(Vdd) v(ready) v(x1.vseq) v(vbench)
tran 1n 4u
let tend = time[length(time) - 1]
if tend < 3.999u
  echo "error: the transient stopped at $&tend s"
  quit 1
end
meas tran ipd    avg i(Vdd) from=1u to=2u
meas tran tready when v(ready)=0.6 rise=1
meas tran iact   avg i(Vdd) from=3u to=4u
meas tran vseq_pd  avg v(x1.vseq) from=1u to=2u
meas tran vseq_act avg v(x1.vseq) from=3u to=4u
echo "sequencer rail: $&vseq_pd V in power-down, $&vseq_act V active"
if vseq_pd > 0.1*v(vbench)[length(time) - 1] or vseq_act < 0.9*v(vbench)[length(time) - 1]
  echo "error: the sequencer's rail was not cut in power-down or not up when active"
  quit 1
end
if tready > 3u
  echo "error: ready rose after the active window opened"
  quit 1
end
let powerdown_na = -ipd*1e9
let active_ua = -iact*1e6
echo "powerdown_na = $&powerdown_na"
echo "active_ua = $&active_ua"
.endc

.end
