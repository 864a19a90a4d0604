Lavis well forward bias under CDAC kickback and power-down
* ============================================================================
* kickback.sp  Junction-to-well forward bias of the switch pMOS
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.csparam vdd_level = {vdd}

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
* Sequence
* ----------------------------------------------------------------------------

* 0 to 600 ns     wake with pad at 0 V and the CDAC cleared to 0 V
* 600 ns          sampler closes onto the CDAC held at VDD, pad at 0 V
* 1000 ns         source steps to VDD with the sampler open
* 1200 ns         sampler closes onto the CDAC held at 0 V, pad at VDD
* 1500 ns         pd asserted, sampler closed, pad = ain = VDD
* 2500 ns         pd asserted, sampler open, pad = ain = VDD
* 2700 ns         pd released, source back to 0 V
* 3400 ns         sampler closes onto the CDAC held at VDD, pd asserted
*                 since 3350 ns, pad = ain = 0 V

* The wake after 2700 ns takes up to 500 ns at slow, so the last case
* starts 700 ns later.
Ven_in     en_in     0 PWL(0 0 20n 0 21n {vdd})
Vpd_in     pd_in     0 PWL(0 0 1500n 0 1501n {vdd} 1800n {vdd} 1801n 0
+                          2500n 0 2501n {vdd} 2700n {vdd} 2701n 0
+                          3350n 0 3351n {vdd})
Vsample_in sample_in 0 PWL(0 0 600n 0 601n {vdd} 900n {vdd} 901n 0
+                          1200n 0 1201n {vdd} 2300n {vdd} 2301n 0
+                          3400n 0 3401n {vdd})
Vlow_in    low_in    0 PWL(0 {vdd} 400n {vdd} 401n 0 950n 0 951n {vdd}
+                          1150n {vdd} 1151n 0)
Vhigh_in   high_in   0 PWL(0 0 450n 0 451n {vdd} 550n {vdd} 551n 0
+                          3200n 0 3201n {vdd} 3300n {vdd} 3301n 0)

Xbuf_en     en         en_in     vbench 0 sg13g2_buf_1
Xbuf_pd     pd         pd_in     vbench 0 sg13g2_buf_1
Xbuf_sample sample     sample_in vbench 0 sg13g2_buf_1
Xbuf_low    clear_low  low_in    vbench 0 sg13g2_buf_1
Xbuf_high   clear_high high_in   vbench 0 sg13g2_buf_1

Vsource source 0 PWL(0 0 1000n 0 1001n {vdd} 2700n {vdd} 2701n 0)
Rsource source pad 1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* At fast the transient stopped with 'timestep too small' at the pad as the
* sampler opened after the first kick. A stricter truncation-error
* tolerance keeps the steps short over that edge, as in the clocked benches.
.option trtol=1

.control
set num_threads=1
save v(pad) v(ain) v(vdd) v(well) v(sw_ok)
+    v(xmacro.xswitch.gp) v(xmacro.xswitch.nx)
tran 0.5n 3600n

let tend = time[length(time) - 1]
if tend < 3599n
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Each case must start from a finished switch
meas tran swok_first find v(sw_ok) at=590n
meas tran swok_pd find v(sw_ok) at=1490n
meas tran swok_open find v(sw_ok) at=2490n
meas tran swok_last find v(sw_ok) at=3340n
if swok_first < 0.9*vdd_level
  echo "sw_ok low before the first kick"
  quit 1
end
if swok_pd < 0.9*vdd_level
  echo "sw_ok low before the first pd case"
  quit 1
end
if swok_open < 0.9*vdd_level
  echo "sw_ok low before the second pd case"
  quit 1
end
if swok_last < 0.9*vdd_level
  echo "sw_ok low before the last case"
  quit 1
end

* p+ diffusions in the switch well: pad and ain (switch and selector legs),
* vdd (selector vdd leg), gp (gate drivers) and nx (pad-above-vdd sense)
let forward_pad  = v(pad) - v(well)
let forward_ain  = v(ain) - v(well)
let forward_vdd  = v(vdd) - v(well)
let forward_gate = v(xmacro.xswitch.gp) - v(well)
let forward_nx   = v(xmacro.xswitch.nx) - v(well)
let pad_forward_v  = -1e3
let ain_forward_v  = -1e3
let vdd_forward_v  = -1e3
let gate_forward_v = -1e3
let nx_forward_v   = -1e3
meas tran pad_forward_v  max forward_pad
meas tran ain_forward_v  max forward_ain
meas tran vdd_forward_v  max forward_vdd
meas tran gate_forward_v max forward_gate
meas tran nx_forward_v   max forward_nx
let lowest = min(min(pad_forward_v, ain_forward_v), min(vdd_forward_v, min(gate_forward_v, nx_forward_v)))
if lowest < -100
  echo "error: a forward-bias measure found no value"
  quit 1
end
let well_forward_v = pad_forward_v
if ain_forward_v > well_forward_v
  let well_forward_v = ain_forward_v
end
if vdd_forward_v > well_forward_v
  let well_forward_v = vdd_forward_v
end
if gate_forward_v > well_forward_v
  let well_forward_v = gate_forward_v
end
if nx_forward_v > well_forward_v
  let well_forward_v = nx_forward_v
end
echo "well_forward_v = $&well_forward_v"
.endc

.end
