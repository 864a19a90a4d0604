Lavis power-up from VDD = 0 on one supply ramp
* ============================================================================
* power_up.sp  Clamp current and trig over one supply ramp
* ============================================================================

.include startup_network.sp
.csparam tramp = {tramp}

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1

* Run of the same length and step limit as each start-up case
let tstop = tramp + 100n + 2*62.5n + 2n + 1.5u
save v(vdd) v(x1.trig)
+ @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids]
+ @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
tran 2n $&tstop 0 5n
let tend = time[length(time) - 1]
if tend < tstop - 1n
  echo "error: the transient stopped at $&tend s"
  quit 1
end

* Clamp channel current and trig
let iclamp = @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids]
+ + @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
let clamp_peak_ua = -1
let trig_peak_v = -1e3
let clamp_peak_ua = vecmax(abs(iclamp))*1e6
let trig_peak_v = vecmax(v(x1.trig))
let clamp_end_ua = abs(iclamp[length(time) - 1])*1e6
if clamp_peak_ua < 0 or trig_peak_v < -100
  echo "error: no clamp current or trig waveform"
  quit 1
end

* Time over 10 uA
let count = length(time)
let over = abs(iclamp) gt 10u
let step = time[1,count - 1] - time[0,count - 2]
let clamp_on_ns = mean(over[1,count - 1]*step)*(count - 1)*1e9

let ramp_ns = tramp*1e9
let vdd_end = v(vdd)[count - 1]
echo "ramp $&ramp_ns ns: vdd $&vdd_end V at the end"
echo "clamp_peak_ua = $&clamp_peak_ua"
echo "clamp_on_ns = $&clamp_on_ns"
echo "clamp_end_ua = $&clamp_end_ua"
echo "trig_peak_v = $&trig_peak_v"
.endc

.end
