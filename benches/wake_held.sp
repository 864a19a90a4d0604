Lavis wake-up with ain holding its last sample
* ============================================================================
* wake_held.sp  Power-down release to ready, ain away from the pad
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The macro first wakes with the source at held*VDD, so the closed switch
* brings ain to that level. pd then opens the switch, the source moves over
* 200 ns to the far rail (0 V, or VDD where held is 0) while ain keeps its
* level, and pd falls again 40 ns after a rising clk edge. The gating's
* clear then releases just after clk falls, so the sequencer waits for the
* next rising edge.
*
* The source moves only once gp has reached the well, and slowly. A 1 ns
* fall 40 ns after pd, with gp still rising at slow and 85 C, pulls gp
* down through XCpg and the pMOS discharges ain to about 0.66 V.
.param tperiod  = 62.5n
.param twake    = {4*tperiod + 2n}
.param tpd      = {24*tperiod + 2n}
.param tmove    = {tpd + 150n}
.param trelease = {31*tperiod + 40n}
.param far      = {held < 0.25 ? 1 : 0}
.param tstop    = {trelease + 1.5u}
.csparam tpd      = {tpd}
.csparam trelease = {trelease}
.csparam tstop    = {tstop}
.csparam held     = {held}
.csparam far      = {far}
.csparam tperiod  = {tperiod}

* As in the wake bench, a stricter truncation-error tolerance keeps the
* steps short over each logic edge.
.option trtol=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every supply ramps up from 0 V in 50 ns, as in the wake bench.
Vdd    vdd    0 pwl(0 0 50n {vdd})
Vbench vbench 0 pwl(0 0 50n {vdd})

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 100n 0 101n {vdd})
Vpd    pd_in  0 pwl(0 0 50n {vdd} {twake} {vdd} {twake+1n} 0
+                  {tpd} 0 {tpd+1n} {vdd} {trelease} {vdd} {trelease+1n} 0)
Xclk   clk   clk_in vbench 0 sg13g2_buf_1
Xrst   rst_n rst_in vbench 0 sg13g2_buf_1
Xpd    pd    pd_in  vbench 0 sg13g2_buf_1

* The sampler stays open and the CDAC cleared, so its top plate has a DC
* path and ain holds its charge while the switch is open.
Vlow    tie_low    0 0
Xsample sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow clear_low  vbench  vbench 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source, macro and converter
* ----------------------------------------------------------------------------

Vsrc   src 0 pwl(0 0 50n {held*vdd} {tmove} {held*vdd} {tmove+200n} {far*vdd})
Rsrc   src pad 1k

* As in the wake bench, the deck holds the macro (frozen = 0) and a frozen
* copy of the switch for the Ron sweep at the instant ready rises.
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
save v(pd) v(ready) v(clk) v(pad) v(ain) v(x1.trig) v(x1.xanalog.en_sw) v(vbench)
+ v(x1.xanalog.xswitch.gn) v(x1.xanalog.xswitch.gp) v(x1.well)
+ v(x1.seq_pd) v(x1.sw_ok)
tran 2n $&tstop
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let half = v(vbench)[length(time) - 1]/2
let supply = v(vbench)[length(time) - 1]

* First wake-up, which sets ain
let tbefore = tpd - 5n
meas tran first_ready find v(ready) at=$&tbefore
if first_ready < 0.9*supply
  echo "error: the macro was not ready before pd rose"
  quit 1
end

* State before the release
meas tran pre_ready find v(ready)            at=$&trelease
meas tran pre_trig  find v(x1.trig)          at=$&trelease
meas tran pre_en_sw find v(x1.xanalog.en_sw) at=$&trelease
meas tran pre_pad   find v(pad)              at=$&trelease
meas tran pre_ain   find v(ain)              at=$&trelease
echo "before release: ready $&pre_ready V, trig $&pre_trig V, en_sw $&pre_en_sw V, pad $&pre_pad V, ain $&pre_ain V"
if pre_ready > 0.1*supply or pre_en_sw > 0.1*supply
  echo "error: ready or en_sw was high in power-down"
  quit 1
end
if pre_trig > 0.1*supply
  echo "error: trig was high before the release"
  quit 1
end
if abs(pre_pad - far*supply) > 0.05*supply
  echo "error: the pad had not reached its far rail"
  quit 1
end
if abs(pre_ain - held*supply) > 0.2*supply
  echo "error: ain did not hold its level in power-down"
  quit 1
end

* Release, clear, switch and ready
let start = -1
let thold = -1
let tenable = -1
let tok = -1
let tready = -1
meas tran start   when v(pd)=$&half fall=1 from=$&tpd
meas tran thold   when v(x1.seq_pd)=$&half fall=1 from=$&start
meas tran tenable when v(x1.xanalog.en_sw)=$&half rise=1 from=$&start
meas tran tok     when v(x1.sw_ok)=$&half rise=1 from=$&tenable
meas tran tready  when v(ready)=$&half rise=1 from=$&start
if start < trelease or thold <= start or tenable <= thold or tok <= tenable
  echo "error: the release, the clear, en_sw or sw_ok was not found"
  quit 1
end
if tready <= tok
  echo "error: ready did not rise after sw_ok"
  quit 1
end
meas tran trig_max max v(x1.trig) from=$&trelease to=$&tready
if trig_max > 0.1*supply
  echo "error: trig rose during the wake-up"
  quit 1
end

meas tran gn_at   find v(x1.xanalog.xswitch.gn) at=$&tready
meas tran gp_at   find v(x1.xanalog.xswitch.gp) at=$&tready
meas tran well_at find v(x1.well)               at=$&tready
let ready_ns = (tready - start)*1e9
let switch_ns = (tok - tenable)*1e9
let clear_ns = (thold - start)*1e9
set ready_value = $&ready_ns
set switch_value = $&switch_ns
set clear_value = $&clear_ns
let phase_ns = (thold - floor(thold/tperiod)*tperiod)*1e9
echo "clear released $&phase_ns ns after a rising clk edge"

alterparam frozen = 1
reset
alter vgn_f   dc = $&gn_at
alter vgp_f   dc = $&gp_at
alter vwell_f dc = $&well_at
dc vpad_f 0 $&supply 0.01
let ron = 1m/abs(i(vtest_f))
let ron_dc = vecmax(ron)

echo "ready_ns = $ready_value"
echo "switch_on_ns = $switch_value"
echo "clear_release_ns = $clear_value"
echo "ron_at_ready_ohm = $&ron_dc"
.endc

.end
