Lavis wake-up from power-down at the worst clock phase
* ============================================================================
* wake.sp  Power-down release to ready, Ron at ready
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* pd falls 2 ns after a rising clk edge, the worst phase for the reset
* synchroniser.
.param tperiod  = 62.5n
.param trelease = {16*tperiod + 2n}
.param tstop    = {trelease + 1.5u}
.csparam trelease = {trelease}
.csparam tstop    = {tstop}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}
Vcopy  vcopy  0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 100n 0 101n {vdd})
Vpd    pd_in  0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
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

Vsrc   src 0 {0.57*vdd}
Rsrc   src pad 1k

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Frozen copy of the switch
* ----------------------------------------------------------------------------

* After the transient, the gate and well voltages taken when ready rises
* are forced onto a second switch, whose Ron is then swept from 0 V to VDD.
* During the transient the copy is held open with its well at vcopy, so no
* junction of the copy is forward biased.
Xfrozen pad_f ain_f vcopy 0 vcopy trig_f well_f ok_f lavis_switch
Vtrig_f trig_f     0 0
Vgn_f   xfrozen.gn 0 0
Vgp_f   xfrozen.gp 0 {vdd}
Vwell_f well_f     0 {vdd}
Vpad_f  pad_f      0 0
Vtest_f ain_f pad_f 1m

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
save i(vtest_f) v(pd) v(ready) v(x1.trig) v(x1.xanalog.en_sw) v(vbench)
+ v(x1.xanalog.xswitch.gn) v(x1.xanalog.xswitch.gp) v(x1.well)
tran 2n $&tstop
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let half = v(vbench)[0]/2
let supply = v(vbench)[0]

* State before the release
meas tran pre_ready   find v(ready)     at=$&trelease
meas tran pre_trig    find v(x1.trig)   at=$&trelease
meas tran pre_en_sw   find v(x1.xanalog.en_sw)  at=$&trelease
echo "before release: ready $&pre_ready V, trig $&pre_trig V, en_sw $&pre_en_sw V"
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
meas tran trig_max max v(x1.trig) from=0 to=$&tready
if trig_max > 0.1*supply
  echo "error: trig rose during the wake-up"
  quit 1
end

meas tran gn_at   find v(x1.xanalog.xswitch.gn) at=$&tready
meas tran gp_at   find v(x1.xanalog.xswitch.gp) at=$&tready
meas tran well_at find v(x1.well)       at=$&tready
let ready_ns = (tready - start)*1e9
set ready_value = $&ready_ns

alter vgn_f   dc = $&gn_at
alter vgp_f   dc = $&gp_at
alter vwell_f dc = $&well_at
dc vpad_f 0 $&supply 0.01
let ron = 1m/abs(i(vtest_f))
let ron_dc = vecmax(ron)

echo "ready_ns = $ready_value"
echo "ron_at_ready_ohm = $&ron_dc"
.endc

.end
