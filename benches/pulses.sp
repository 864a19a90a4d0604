Lavis wake-up after short pd and trig pulses
* ============================================================================
* pulses.sp  Ready and Ron after pd or trig pulses of 20 to 150 ns
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The macro wakes once, with pd falling 2 ns after the rising clk edge at
* 250 ns, then takes pulses of 20, 60 and 150 ns on one input: pd where the
* row gives pulse_input = 1, trig where it gives 2, so that the two inputs
* run side by side. Each pulse ends 2, 20 or 40 ns after a rising clk edge.
* Each pulse starts, and the run ends, at least 40 ns after ready would
* rise on a wake-up of the whole 1000 ns allowed, so a slow wake-up still
* gives its figure. With the wake-up times of the slow corner (754 ns from
* power-down, 716 ns after a pulse, in `signoff sim` runs of the wake and
* pulses benches) ready has been high for at least 280 ns before each pulse.
.param tperiod  = 62.5n
.param trelease = {4*tperiod + 2n}
.param tend1    = {21*tperiod + 2n}
.param tend2    = {39*tperiod + 20n}
.param tend3    = {58*tperiod + 40n}
.param tstop    = {76*tperiod}
.param pd_high  = {vdd*(2 - pulse_input)}
.param inj_high = {vdd*(pulse_input - 1)}
.csparam tend1  = {tend1}
.csparam tstop  = {tstop}
.csparam pulse_input = {pulse_input}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. Across sw_ok's edge into the synchroniser
* the step grew to 0.7 ns until Newton failed and the transient stopped
* with 'timestep too small'. A stricter truncation-error tolerance keeps
* the steps short over every edge. With 3 the trig pulses stopped at slow
* and at fast; 2 gives the figures of 1 at every corner, to 0.01 ns and
* 0.01 ohm, with 17 percent fewer Newton iterations at tt.
.option trtol=2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every supply ramps up from 0 V in 50 ns. The drawn switch extracts its
* pass devices as 100 separate fingers, and the powered macro then has no
* operating point at slow.
Vdd    vdd    0 pwl(0 0 50n {vdd})
Vbench vbench 0 pwl(0 0 50n {vdd})

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 100n 0 101n {vdd})
Vpd    pd_in  0 pwl(0 0 50n {vdd} {trelease} {vdd} {trelease+1n} 0
+ {tend1-20n} 0 {tend1-19n} {pd_high} {tend1} {pd_high} {tend1+1n} 0
+ {tend2-60n} 0 {tend2-59n} {pd_high} {tend2} {pd_high} {tend2+1n} 0
+ {tend3-150n} 0 {tend3-149n} {pd_high} {tend3} {pd_high} {tend3+1n} 0)
Xclk   clk   clk_in vbench 0 sg13g2_buf_1
Xrst   rst_n rst_in vbench 0 sg13g2_buf_1
Xpd    pd    pd_in  vbench 0 sg13g2_buf_1

* A bench nMOS overpowers the detector's trig_b driver for the length of the
* pulse, so trig and trig_b both pulse as they would on a short stress. The
* detector's own release takes hundreds of ns, too slow to make short pulses.
Vinj   inj_in 0 pwl(0 0
+ {tend1-20n} 0 {tend1-19n} {inj_high} {tend1} {inj_high} {tend1+1n} 0
+ {tend2-60n} 0 {tend2-59n} {inj_high} {tend2} {inj_high} {tend2+1n} 0
+ {tend3-150n} 0 {tend3-149n} {inj_high} {tend3} {inj_high} {tend3+1n} 0)
Xinj   inj inj_in vbench 0 sg13g2_buf_1

* Once trig_b falls with the string quiet, as on a zap's edge, the detector
* charges its hold and keeps trig high for microseconds. A second bench nMOS
* therefore keeps the hold empty from the start of each pulse to 20 ns after
* its end, so that trig pulses for the length of the bench's pulse.
Vhold  hold_in 0 pwl(0 0
+ {tend1-20n} 0 {tend1-19n} {inj_high} {tend1+20n} {inj_high} {tend1+21n} 0
+ {tend2-60n} 0 {tend2-59n} {inj_high} {tend2+20n} {inj_high} {tend2+21n} 0
+ {tend3-150n} 0 {tend3-149n} {inj_high} {tend3+20n} {inj_high} {tend3+21n} 0)
Xhold  hold_off hold_in vbench 0 sg13g2_buf_1

* The CDAC stays cleared, so its top plate has a DC path.
Vlow    tie_low    0 0
Xsample sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow clear_low  vbench  vbench 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source, macro and converter
* ----------------------------------------------------------------------------

Vsrc   src 0 pwl(0 0 50n {0.57*vdd})
Rsrc   src pad 1k

* The deck holds two circuits. The transient runs the macro (frozen = 0);
* the control block then sets frozen = 1 and reloads the deck, and the DC
* sweeps run on the frozen copy of the switch alone. Neither circuit's
* devices are then evaluated in the other's analysis: the copy cost a
* quarter of the transient's time, and the macro every point of each sweep.
.param frozen = 0

.if (frozen == 0)
X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter
XMinj  x1.xanalog.trig_b inj 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
XMhold x1.xanalog.xdetector.hold hold_off 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.else
.include frozen_switch.sp
.endif

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save v(pd) v(ready) v(x1.trig) v(vbench)
+ v(x1.xanalog.xswitch.gn) v(x1.xanalog.xswitch.gp) v(x1.well)
* At fast the transient stopped with 'timestep too small' at the bench
* clock buffer on the first step after a clock edge's breakpoint, which
* it reached with steps of 2.5 to 4 ns, whatever gmin, vntol, reltol or
* the integration order. With a 1 ns step limit it runs through, at about
* the same CPU time, since the steps over the edges are shorter anyway.
tran 2n $&tstop 0 1n
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let half = v(vbench)[length(time) - 1]/2
let supply = v(vbench)[length(time) - 1]

* State before the first pulse
let tfirst = tend1 - 25n
meas tran pre_ready find v(ready)   at=$&tfirst
meas tran pre_trig  find v(x1.trig) at=$&tfirst
echo "before the first pulse: ready $&pre_ready V, trig $&pre_trig V"
if pre_ready < 0.9*supply
  echo "error: the macro was not ready before the first pulse"
  quit 1
end
if pre_trig > 0.1*supply
  echo "error: trig was high before the first pulse"
  quit 1
end

* Ends of the pulses
if pulse_input = 1
  meas tran trel1 when v(pd)=$&half fall=2
  meas tran trel2 when v(pd)=$&half fall=3
  meas tran trel3 when v(pd)=$&half fall=4
else
  meas tran trel1 when v(x1.trig)=$&half fall=1
  meas tran trel2 when v(x1.trig)=$&half fall=2
  meas tran trel3 when v(x1.trig)=$&half fall=3
end
compose releases values $&trel1 $&trel2 $&trel3

* Every pulse must take ready down, or the switch could sit open with
* ready high.
let worst_ns = 0
let gns = vector(3)
let gps = vector(3)
let wells = vector(3)
let k = 0
while k < 3
  let start = releases[k]
  let tk = 0
  meas tran ready_low find v(ready) at=$&start
  if ready_low > 0.1*supply
    echo "error: ready was still high at the end of pulse $&k"
    quit 1
  end
  meas tran tk when v(ready)=$&half rise=1 from=$&start
  if tk <= start
    echo "error: ready did not rise after pulse $&k"
    quit 1
  end
  meas tran gn_k find v(x1.xanalog.xswitch.gn) at=$&tk
  meas tran gp_k find v(x1.xanalog.xswitch.gp) at=$&tk
  meas tran well_k find v(x1.well) at=$&tk
  let gns[k] = gn_k
  let gps[k] = gp_k
  let wells[k] = well_k
  let delay_ns = (tk - start)*1e9
  echo "pulse $&k to ready $&delay_ns ns"
  if delay_ns > worst_ns
    let worst_ns = delay_ns
  end
  let k = k + 1
end

* Ron of the frozen copy at each rise of ready
alterparam frozen = 1
reset
let worst_ron = 0
let k = 0
while k < 3
  let gn_k = gns[k]
  let gp_k = gps[k]
  let well_k = wells[k]
  alter vgn_f dc = $&gn_k
  alter vgp_f dc = $&gp_k
  alter vwell_f dc = $&well_k
  dc vpad_f 0 $&supply 0.01
  let ron = 1m/abs(i(vtest_f))
  let ron_dc = vecmax(ron)
  set ron_value = $&ron_dc
  setplot tran1
  let ron_k = $ron_value
  echo "pulse $&k: Ron at ready $&ron_k ohm"
  if ron_k > worst_ron
    let worst_ron = ron_k
  end
  let k = k + 1
end

echo "ready_ns = $&worst_ns"
echo "ron_at_ready_ohm = $&worst_ron"
.endc

.end
