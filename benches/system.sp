Lavis whole macro from power-up through eight conversions
* ============================================================================
* system.sp  Whole macro, power-up, wake-up and conversions
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Each conversion slot is eight 16 MHz cycles: one to clear the CDAC to the
* rail opposite the coming level, two of sampling, five of conversion. The
* source steps as the sampler closes, so the step and the kickback add up.
.param tperiod = 62.5n
.param ts      = {40*tperiod}
.param tslot   = {8*tperiod}
.param tclear  = {tperiod}
.param tsample = {2*tperiod}
.param tpd_low = {6*tperiod + 2n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 pwl(0 0 100n 0 200n {vdd})
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} 0 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 300n 0 301n {vdd})
Vpd    pd_in  0 pwl(0 {vdd} {tpd_low} {vdd} {tpd_low+1n} 0)
Xclk   clk   clk_in vbench 0 sg13g2_buf_1
Xrst   rst_n rst_in vbench 0 sg13g2_buf_1
Xpd    pd    pd_in  vbench 0 sg13g2_buf_1

Vsample sample_in 0 pulse(0 {vdd} {ts+tclear} 1n 1n {tsample-1n} {tslot})
Vclrlow low_in    0 pwl(0 0
+ {ts+0*tslot} 0 {ts+0*tslot+1n} {vdd} {ts+0*tslot+tclear-2n} {vdd} {ts+0*tslot+tclear-1n} 0
+ {ts+2*tslot} 0 {ts+2*tslot+1n} {vdd} {ts+2*tslot+tclear-2n} {vdd} {ts+2*tslot+tclear-1n} 0
+ {ts+3*tslot} 0 {ts+3*tslot+1n} {vdd} {ts+3*tslot+tclear-2n} {vdd} {ts+3*tslot+tclear-1n} 0
+ {ts+5*tslot} 0 {ts+5*tslot+1n} {vdd} {ts+5*tslot+tclear-2n} {vdd} {ts+5*tslot+tclear-1n} 0
+ {ts+7*tslot} 0 {ts+7*tslot+1n} {vdd} {ts+7*tslot+tclear-2n} {vdd} {ts+7*tslot+tclear-1n} 0)
Vclrhi  high_in   0 pwl(0 0
+ {ts+1*tslot} 0 {ts+1*tslot+1n} {vdd} {ts+1*tslot+tclear-2n} {vdd} {ts+1*tslot+tclear-1n} 0
+ {ts+4*tslot} 0 {ts+4*tslot+1n} {vdd} {ts+4*tslot+tclear-2n} {vdd} {ts+4*tslot+tclear-1n} 0
+ {ts+6*tslot} 0 {ts+6*tslot+1n} {vdd} {ts+6*tslot+tclear-2n} {vdd} {ts+6*tslot+tclear-1n} 0)
Xsample sample     sample_in vbench 0 sg13g2_buf_1
Xclrlow clear_low  low_in    vbench 0 sg13g2_buf_1
Xclrhi  clear_high high_in   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source through its 1 kOhm
* ----------------------------------------------------------------------------

* Levels as a fraction of VDD: 0.9 0.1 0.57 1.0 0.0 0.57 0.3 0.75. Both
* visits to 0.57 VDD, where the switch devices are weakest, start from the
* opposite rail.
Vsrc   src 0 pwl(0 {0.5*vdd}
+ {ts+0*tslot+tclear} {0.5*vdd}  {ts+0*tslot+tclear+1n} {0.9*vdd}
+ {ts+1*tslot+tclear} {0.9*vdd}  {ts+1*tslot+tclear+1n} {0.1*vdd}
+ {ts+2*tslot+tclear} {0.1*vdd}  {ts+2*tslot+tclear+1n} {0.57*vdd}
+ {ts+3*tslot+tclear} {0.57*vdd} {ts+3*tslot+tclear+1n} {1.0*vdd}
+ {ts+4*tslot+tclear} {1.0*vdd}  {ts+4*tslot+tclear+1n} {0.0*vdd}
+ {ts+5*tslot+tclear} {0.0*vdd}  {ts+5*tslot+tclear+1n} {0.57*vdd}
+ {ts+6*tslot+tclear} {0.57*vdd} {ts+6*tslot+tclear+1n} {0.3*vdd}
+ {ts+7*tslot+tclear} {0.3*vdd}  {ts+7*tslot+tclear+1n} {0.75*vdd})
Rsrc   src pad 1k

* ----------------------------------------------------------------------------
* Macro and converter
* ----------------------------------------------------------------------------

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The error is taken between the CDAC top plate and the source's own level at
* each sampling instant, where the sample control falls through half supply.
* The converter's charge injection after that instant is its own and is left
* out.

* At tt the transient stopped with 'timestep too small' at the bench clock
* buffer during the last conversion, as the clocked benches did before
* they took a stricter truncation-error tolerance.
.option trtol=1

.control
save v(src) v(top) v(pad) v(ain) v(x1.well) v(ready) v(sample) v(vbench)
* A step limit of 1 ns: against 0.2 ns the worst error moved by less than
* 0.002 LSB at tt, slow and fast. With 2 ns the run at slow stopped with
* 'timestep too small' at sw_ok's edge into the synchroniser.
tran 0.2n 6.5u 0 1n
let tend = time[length(time) - 1]
if tend < 6.499u
  echo "error: the transient stopped at $&tend s"
  quit 1
end
let half = v(vbench)[0]/2
let lsb = v(vbench)[0]/1024
let tready = -1
let tfirst = -1
meas tran tready when v(ready)=$&half rise=1
meas tran tfirst when v(sample)=$&half rise=1
if tready < 0
  echo "error: ready never rose"
  quit 1
end
if tfirst < 0
  echo "error: the sampler never closed"
  quit 1
end
if tready > tfirst
  echo "error: ready rose after the first conversion"
  quit 1
end
let worst = 0
let k = 1
while k <= 8
  let tk = -1
  meas tran tk when v(sample)=$&half fall=$&k
  if tk < 0
    echo "error: no sampling instant $&k"
    quit 1
  end
  meas tran vtop find v(top) at=$&tk
  meas tran vsrc find v(src) at=$&tk
  let err = abs(vtop - vsrc)/lsb
  echo "conversion $&k error $&err LSB"
  if err > worst
    let worst = err
  end
  let k = k + 1
end
let high = (v(pad) + v(ain) + abs(v(pad) - v(ain)))/2
let forward = high - v(x1.well)
let well_forward_v = vecmax(forward)
echo "error_lsb = $&worst"
echo "well_forward_v = $&well_forward_v"
.endc

.end
