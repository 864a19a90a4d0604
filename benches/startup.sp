Lavis start-up from VDD = 0 on a fast and a slow supply ramp
* ============================================================================
* startup.sp  Whole-macro start-up on 10 ns and 10 us ramps
* ============================================================================

.include startup_network.sp

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
set worst_ready = 0
set worst_trig = -1
set worst_well = -1
set worst_clamp = -1
* The step limit is 5 ns in both cases. With 20 ns on the 10 us ramp the
* transient stopped at fast with 'timestep too small' at the bench clock
* buffer, on the first step after a clock edge's breakpoint during the
* wake-up, as in the pulses bench. With 5 ns every corner runs through and
* gives the figures of a 1 ns limit to 0.1 ns, at about half the CPU time.
set ramp = 10n
set maxstep = 5n
set case = 0
while $case < 2
  if $case > 0
    set ramp = 10u
    alterparam tramp = $ramp
    reset
  end
  let tstop = $ramp + 100n + 2*62.5n + 2n + 1.5u
  set stop_value = $&tstop

  * Run and state at the end. The save list goes again after each reset.
  save v(vdd) v(ready) v(x1.trig) v(x1.well) v(x1.vseq) v(x1.en) v(rst_n) v(vbench)
  + v(x1.xanalog.en_sw)
  + @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids] @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids]
  + @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
  tran 2n $stop_value 0 $maxstep
  let tend = time[length(time) - 1]
  let tstop = $stop_value
  let supply = v(vbench)[0]
  let half = supply/2
  if tend < tstop - 1n
    echo "error: the transient stopped at $&tend s"
    quit 1
  end
  let iclamp = @n.x1.xanalog.xclamp.xm0.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm1.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm2.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm3.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm4.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm5.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm6.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm7.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm8.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm9.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm10.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm11.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm12.nsg13_hv_nmos[ids]
  + + @n.x1.xanalog.xclamp.xm13.nsg13_hv_nmos[ids] + @n.x1.xanalog.xclamp.xm14.nsg13_hv_nmos[ids]
  let trig_end = v(x1.trig)[length(time) - 1]
  let well_end = v(vdd)[length(time) - 1] - v(x1.well)[length(time) - 1]
  let clamp_end = abs(iclamp[length(time) - 1])*1e6

  * Whole-run peaks, since a fast ramp can fire the clamp for a while and
  * release it well before the end
  let clamp_peak = -1
  let trig_peak = -1e3
  let clamp_peak = vecmax(abs(iclamp))*1e6
  let trig_peak = vecmax(v(x1.trig))
  if clamp_peak < 0 or trig_peak < -100
    echo "error: no clamp current or trig waveform"
    quit 1
  end
  if $case = 0
    set short_clamp_peak = $&clamp_peak
    set short_trig_peak = $&trig_peak
  else
    set long_clamp_peak = $&clamp_peak
    set long_trig_peak = $&trig_peak
  end

  * Reset release and ready
  let trelease = -1
  let tready = -1
  meas tran trelease when v(rst_n)=$&half rise=1
  if trelease < 0
    echo "error: rst_n was never released"
    quit 1
  end
  meas tran tready when v(ready)=$&half rise=1 from=$&trelease
  if tready <= trelease
    echo "error: ready did not rise after the reset release"
    quit 1
  end

  * ready and en_sw below half of the final VDD before the release, and
  * ready rising exactly once. While VDD is still under the thresholds,
  * both sit near half of it.
  meas tran early_ready max v(ready) from=0 to=$&trelease
  meas tran early_en max v(x1.xanalog.en_sw) from=0 to=$&trelease
  let above = v(ready) gt half
  let count = length(above)
  let rises = mean((above[1,count-1] - above[0,count-2]) gt 0.5)*(count-1)
  if early_ready > half or early_en > half
    echo "error: ready or en_sw passed half of VDD before rst_n was released"
    quit 1
  end
  if rises > 1.5
    echo "error: ready rose $&rises times"
    quit 1
  end
  if rises < 0.5
    echo "error: ready never rose"
    quit 1
  end

  let ready_ns = (tready - trelease)*1e9
  echo "ramp $ramp: ready and en_sw at most $&early_ready and $&early_en V before the release"
  echo "ramp $ramp: ready $&ready_ns ns after the release, trig $&trig_end V, vdd - well $&well_end V, clamp $&clamp_end uA"
  echo "ramp $ramp: peaks over the run, trig $&trig_peak V, clamp $&clamp_peak uA"
  if ready_ns > $worst_ready
    set worst_ready = $&ready_ns
  end
  if trig_end > $worst_trig
    set worst_trig = $&trig_end
  end
  if well_end > $worst_well
    set worst_well = $&well_end
  end
  if clamp_end > $worst_clamp
    set worst_clamp = $&clamp_end
  end
  let next = $case + 1
  set case = $&next
end

echo "ready_ns = $worst_ready"
echo "trig_v = $worst_trig"
echo "well_v = $worst_well"
echo "clamp_ua = $worst_clamp"
echo "trig_peak_short_ramp_v = $short_trig_peak"
echo "trig_peak_long_ramp_v = $long_trig_peak"
echo "clamp_peak_short_ramp_ua = $short_clamp_peak"
echo "clamp_peak_long_ramp_ua = $long_clamp_peak"
.endc

.end
