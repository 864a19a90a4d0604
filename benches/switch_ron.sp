Lavis isolation switch alone, on-resistance over the input range
* ============================================================================
* switch_ron.sp  Ron of the switch alone, 0 V to VDD
* ============================================================================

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
* Switch and its loads
* ----------------------------------------------------------------------------

Xswitch pad ain vdd 0 en_sw trig well sw_ok lavis_switch

* The n-well capacitance sits at the level above, so the bench adds it.
Cwell   well 0 200f

* sw_ok goes to the sequencer's synchroniser.
Xok     sw_ok_buf sw_ok vdd 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Logic inputs
* ----------------------------------------------------------------------------

Ven_in   en_in   0 PWL(0 0 20n 0 21n {vdd})
Vtrig_in trig_in 0 0

Xbuf_en   en_sw en_in   vbench 0 sg13g2_buf_1
Xbuf_trig trig  trig_in vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and test current
* ----------------------------------------------------------------------------

* The source ramps 10 mV per period while the test current alternates each
* half period, so each period gives one dV/dI point. The source resistance
* does not enter dV/dI across the switch, so it is 100 ohm here. With the
* application's 1 kOhm the pad moved 20 mV at each reversal, and Ron read 6
* to 12 percent low (446.5 against 504.5 ohm at slow).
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
tran 0.5n $&tstop

let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* sw_ok must be high over the whole sweep
let swok_min = -1
meas tran swok_min min v(sw_ok) from=$&tsweep to=$&tstop
if swok_min < 0.9*vdd_level
  echo "error: sw_ok low during the sweep ($&swok_min V)"
  quit 1
end

linearize v(pad) v(ain)
let across = v(ain) - v(pad)
let grid = 0.5n
let count = npoint
let index = 0
let ron_max = 0
let ron_at = 0
while index < count - 0.5
  let high = floor((tsweep + index*tstep + tstep/2 - 1n)/grid + 0.5)
  let low = floor((tsweep + (index + 1)*tstep - 1n)/grid + 0.5)
  let ron = (across[high] - across[low])/(2*itest)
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
