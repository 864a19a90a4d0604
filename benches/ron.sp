Lavis isolation switch on-resistance over the input range
* ============================================================================
* ron.sp  Switch on-resistance, pad swept 0 V to VDD
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.param tstep  = 20n
.param tsweep = 600n
.param itest  = 10u
.param npoint = {floor(vdd/0.01 + 1e-6) + 1}
.csparam vdd_level = {vdd}
.csparam tstep     = {tstep}
.csparam tsweep    = {tsweep}
.csparam itest     = {itest}
.csparam npoint    = {npoint}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Macro and converter load
* ----------------------------------------------------------------------------

Xmacro     pad ain vdd 0 pd en trig sw_ok well 0 0 ready seq_clk seq_pd vseq lavis_analog
Xconverter ain top vdd 0 sample clear_low clear_high lavis_converter

* The detector's hold and its pull-down on trig_b form a latch, whose
* operating point with VDD already at its level can sit half way, holding
* trig high for the first 150 ns at slow. The hold starts empty, as after
* a clean power-up.
.ic v(xmacro.xdetector.hold)=0

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------

* The sampler stays open and the CDAC cleared, so ain carries only the
* switch, the sampler junction and the test current.
Ven_in     en_in     0 PWL(0 0 20n 0 21n {vdd})
Vpd_in     pd_in     0 0
Vsample_in sample_in 0 0
Vlow_in    low_in    0 {vdd}
Vhigh_in   high_in   0 0

Xbuf_en     en         en_in     vbench 0 sg13g2_buf_1
Xbuf_pd     pd         pd_in     vbench 0 sg13g2_buf_1
Xbuf_sample sample     sample_in vbench 0 sg13g2_buf_1
Xbuf_low    clear_low  low_in    vbench 0 sg13g2_buf_1
Xbuf_high   clear_high high_in   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and test current
* ----------------------------------------------------------------------------

* The source ramps 10 mV per period while the test current alternates each
* half period, so each period gives one dV/dI point. The source resistance
* does not enter dV/dI across the switch, so it is 100 ohm here. With the
* application's 1 kOhm the pad moved 20 mV at each reversal and was still
* settling when each half was read, and Ron read 9 to 12 percent low (446
* against 509 ohm at slow).
Vsource source 0 PWL(0 0 {tsweep} 0 {tsweep + npoint*tstep} {npoint*0.01})
Rsource source pad 100

Itest 0 ain PULSE({-itest} {itest} {tsweep} 0.5n 0.5n {tstep/2 - 0.5n} {tstep})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(pad) v(ain) v(sw_ok)
let tstop = tsweep + npoint*tstep
* A step limit of 5 ns: Ron at tt read 51.47 ohm with 0.5 ns, 51.62 ohm
* with 2 ns and 51.67 ohm with 5 ns, and 446.4 and 446.3 ohm at slow with
* 2 and 5 ns; 5 ns takes 15 percent less CPU time than 2 ns.
tran 0.5n $&tstop 0 5n

let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* sw_ok must be high over the whole sweep
let swok_min = -1
meas tran swok_min min v(sw_ok) from=$&tsweep to=$&tstop
if swok_min < 0.9*vdd_level
  echo "sw_ok low during the sweep ($&swok_min V)"
  quit 1
end

linearize v(pad) v(ain)
let across = v(ain) - v(pad)
let grid = 0.5n
let count = npoint
let index = 0
let ron_max = 0
let ron_at = 0
echo "pad_v ron_ohm" > ron_curve.txt
while index < count - 0.5
  let high = floor((tsweep + index*tstep + tstep/2 - 1n)/grid + 0.5)
  let low = floor((tsweep + (index + 1)*tstep - 1n)/grid + 0.5)
  let ron = (across[high] - across[low])/(2*itest)
  let pad_point = v(pad)[high]
  echo "$&pad_point $&ron" >> ron_curve.txt
  if ron > ron_max
    let ron_max = ron
    let ron_at = v(pad)[high]
  end
  let index = index + 1
end

echo "ron_max_ohm = $&ron_max"
echo "ron_max_at_v = $&ron_at"
echo "ron_points = $&index"
.endc

.end
