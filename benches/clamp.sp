Lavis clamp current on a 100 ns VDD ramp and in DC
* ============================================================================
* clamp.sp  Clamp current during power-up and in DC
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vramp  ramp   0 pwl(0 0 100n {vdd} 2.1u {vdd})
Rramp  ramp   vdd 1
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
* The macro starts from zero, as after a supply that was off.
.control
save v(vdd)
+ @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
tran 0.2n 2.1u 0 1n

let iclamp = @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]

let ramp_peak = -1
let dc = -1
meas tran ramp_peak max iclamp from=0 to=100n
meas tran dc avg iclamp from=2u to=2.1u
if ramp_peak < 0
  echo "error: no clamp current during the ramp"
  quit 1
end
if dc < 0
  echo "error: no clamp current at the end"
  quit 1
end

let ramp_peak_ua = ramp_peak*1e6
let dc_ua = dc*1e6
echo "dc_ua = $&dc_ua"
echo "ramp_peak_ua = $&ramp_peak_ua"
.endc

.end
