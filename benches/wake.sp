Lavis wake-up from power-down
* ============================================================================
* wake.sp  Power-down release to ready, Ron at ready
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* pd falls 2 ns after a rising clk edge. The gating releases the
* sequencer's clear 20 to 60 ns later, once the header has brought up its
* rail, so this is the worst phase at tt only. The model bench sweeps 64
* phases with the same corner's block runs (row model_wake_time).
.param tperiod  = 62.5n
.param trelease = {16*tperiod + 2n}
.param tstop    = {trelease + 1.5u}
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. A stricter truncation-error tolerance
* keeps the steps short over every edge. At the default the bench gave the
* figures of trtol=1 at tt, slow and fast to 0.01 ns and 0.01 ohm, with 37
* percent fewer Newton iterations at tt, but stopped with 'timestep too
* small' at the crossings slow_high and slow_rc_fast, where 1 runs through.
.option trtol=1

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
Vpd    pd_in  0 pwl(0 0 50n {vdd} {trelease} {vdd} {trelease+1n} 0)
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

Vsrc   src 0 pwl(0 0 50n {0.57*vdd})
Rsrc   src pad 1k

* The deck holds two circuits. The transient runs the macro (frozen = 0);
* the control block then sets frozen = 1 and reloads the deck, and the DC
* sweep runs on the frozen copy of the switch alone. Neither circuit's
* devices are then evaluated in the other's analysis: the copy cost a
* quarter of the transient's time, and the macro every point of the sweep.
.param frozen = 0

.if (frozen == 0)
X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter

.else
.include frozen_switch.sp
.endif

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save v(pd) v(ready) v(x1.trig) v(x1.xanalog.en_sw) v(vbench)
+ v(x1.xanalog.xswitch.gn) v(x1.xanalog.xswitch.gp) v(x1.well)
+ v(x1.vseq) v(x1.en) v(x1.seq_ready) v(x1.seq_pd) v(x1.sw_ok)
tran 2n $&tstop
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Waveforms for the plots
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt v(pd) v(x1.en) v(x1.xanalog.en_sw) v(x1.xanalog.xswitch.gn)
+ v(x1.xanalog.xswitch.gp) v(x1.well) v(x1.sw_ok) v(ready)

let half = v(vbench)[length(time) - 1]/2
let supply = v(vbench)[length(time) - 1]

* State before the release
meas tran pre_ready   find v(ready)     at=$&trelease
meas tran pre_trig    find v(x1.trig)   at=$&trelease
meas tran pre_en_sw   find v(x1.xanalog.en_sw)  at=$&trelease
meas tran pre_vseq    find v(x1.vseq)   at=$&trelease
echo "before release: ready $&pre_ready V, trig $&pre_trig V, en_sw $&pre_en_sw V, vseq $&pre_vseq V"
if pre_ready > 0.1*supply
  echo "error: ready was high in power-down"
  quit 1
end
if pre_trig > 0.1*supply
  echo "error: trig was high before the release"
  quit 1
end
if pre_en_sw > 0.1*supply
  echo "error: the switch was enabled in power-down"
  quit 1
end
if pre_vseq > 0.1*supply
  echo "error: the header left the sequencer's rail up in power-down"
  quit 1
end

let start = -1
let tready = -1
meas tran start when v(pd)=$&half fall=1
meas tran tready when v(ready)=$&half rise=1 from=$&start
if start < 0
  echo "error: pd never fell"
  quit 1
end
if tready <= start
  echo "error: ready did not rise after the release"
  quit 1
end
meas tran trig_max max v(x1.trig) from=$&trelease to=$&tready
if trig_max > 0.1*supply
  echo "error: trig rose during the wake-up"
  quit 1
end

* Header turn-on, then the clear's release. Neither en_sw nor ready may
* move before the release, and the sequencer's own en must already be
* cleared when it comes.
let trail = -1
let thold = -1
let level = 0.9*supply
meas tran trail when v(x1.vseq)=$&level rise=1 from=$&start
meas tran thold when v(x1.seq_pd)=$&half fall=1 from=$&start
if trail <= start or thold <= start
  echo "error: the sequencer's rail or its clear release was not found"
  quit 1
end
meas tran early_en_sw max v(x1.xanalog.en_sw) from=$&start to=$&thold
meas tran early_ready max v(ready) from=$&start to=$&thold
meas tran en_at_hold find v(x1.en) at=$&thold
let above = (v(ready) gt half) * (time gt start)
let count = length(above)
let rises = mean((above[1,count-1] - above[0,count-2]) gt 0.5)*(count-1)
echo "release: rail at 0.9 VDD after $&trail s, clear released at $&thold s, en $&en_at_hold V"
if early_en_sw > 0.1*supply or early_ready > 0.1*supply
  echo "error: en_sw or ready rose before the clear was released"
  quit 1
end
if en_at_hold > 0.1*supply
  echo "error: the sequencer's en was not cleared when its clear released"
  quit 1
end
if rises > 1.5
  echo "error: ready rose $&rises times after the release"
  quit 1
end
let header_on_ns = (trail - start)*1e9
let clear_release_ns = (thold - start)*1e9
set header_value = $&header_on_ns
set clear_value = $&clear_release_ns

meas tran gn_at   find v(x1.xanalog.xswitch.gn) at=$&tready
meas tran gp_at   find v(x1.xanalog.xswitch.gp) at=$&tready
meas tran well_at find v(x1.well)       at=$&tready
let ready_ns = (tready - start)*1e9
set ready_value = $&ready_ns

alterparam frozen = 1
reset
alter vgn_f   dc = $&gn_at
alter vgp_f   dc = $&gp_at
alter vwell_f dc = $&well_at
dc vpad_f 0 $&supply 0.01
let ron = 1m/abs(i(vtest_f))
let ron_dc = vecmax(ron)

echo "ready_ns = $ready_value"
echo "header_on_ns = $header_value"
echo "clear_release_ns = $clear_value"
echo "ron_at_ready_ohm = $&ron_dc"
.endc

.end
