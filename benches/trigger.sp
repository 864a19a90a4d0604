Lavis detector trigger and release on a slow VDD ramp
* ============================================================================
* trigger.sp  Detector trigger and release on a VDD ramp
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* The sequencer is held in reset while VDD rises from 0 V, and its release
* synchroniser settles as its clear falls with the supply near 0.9 V. With
* a looser truncation-error tolerance some mismatch samples took a step
* across that settling that Newton could not follow, and the transient
* stopped with 'timestep too small' at vdd: at the default, and at 2 in two
* samples at slow once the switch's gate ramps were strengthened. 1 keeps
* the steps short there.
.option trtol=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The clamp draws about 1 A once it fires. The series resistance is kept
* well under the detector hysteresis divided by that current, so the clamp
* cannot pull VDD back through the release point and start a relaxation.
Vramp  ramp   0 pwl(0 0 4u 4 8u 0)
Rramp  ramp   vdd 0.05
Vconv  vconv  0 {vdd}
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers, macro held in reset
* ----------------------------------------------------------------------------

Vlow   tie_low 0 0
Xpd    pd     tie_low vbench 0 sg13g2_buf_1
Xclk   clk    tie_low vbench 0 sg13g2_buf_1
Xrst   rst_n  tie_low vbench 0 sg13g2_buf_1

Xsample sample     tie_low vconv 0 sg13g2_buf_1
Xclrlow clear_low  tie_low vconv 0 sg13g2_buf_1
Xclrhi  clear_high tie_low vconv 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and macro
* ----------------------------------------------------------------------------

Vsrc   src 0 0
Rsrc   src pad 1k

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vconv 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* The clamp channel current is the sum of the drain currents of its fifteen
* kit devices, read by hierarchical name, so no probe enters the product.
.control
save v(vdd) v(x1.trig)
+ @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
* The macro starts with every node at 0 V, as after a long time without
* supply. With VDD at zero no device conducts and most internal nodes have
* no DC path, so an operating point would rest on gmin alone.
* A step limit of 50 ns moves the ramp by 50 mV a step; the trigger and
* release are interpolated between steps and moved by less than 1 mV against
* a 2 ns limit and by less than 0.2 mV against 10 ns, at each corner.
tran 1n 8u 0 50n uic

let iclamp = @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
let trig_excess = v(x1.trig) - 0.5*v(vdd)

* State before the trigger, with VDD at the top of its operating range
meas tran t_supply when v(vdd)=1.32 rise=1
meas tran pre_trig find v(x1.trig) at=$&t_supply
echo "at VDD = 1.32 V on the way up: trig $&pre_trig V"
if pre_trig > 0.66
  echo "error: trig was high at VDD = 1.32 V before the trigger"
  quit 1
end

let trigger_v = -1
let release_v = -1
meas tran trigger_v find v(vdd) when iclamp=1m rise=1
meas tran release_v find v(vdd) when trig_excess=0 fall=1 td=4u
if trigger_v < 0
  echo "error: the clamp never reached 1 mA"
  quit 1
end
if release_v < 0
  echo "error: trig never released on the way down"
  quit 1
end

echo "trigger_v = $&trigger_v"
echo "release_v = $&release_v"
.endc

.end
