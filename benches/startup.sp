Lavis start-up from VDD = 0 on a fast and a slow supply ramp
* ============================================================================
* startup.sp  Whole-macro start-up on 10 ns and 10 us ramps
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* VDD ramps from 0 over tramp. The clock starts 100 ns after the ramp and
* rst_n is released 200 ns after it, 2 ns past a rising clk edge.
.param tperiod = 62.5n
.param tramp   = 10n
.param tclock  = {tramp + 100n}
.param trst    = {tclock + 2*tperiod + 2n}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. Across sw_ok's edge into the synchroniser
* the step grew to 0.7 ns until Newton failed and the transient stopped
* with 'timestep too small'. A stricter truncation-error tolerance keeps
* the steps short over every edge. At the default
* tolerance the 10 us ramp stopped at slow.
* 2 gives the figures of 1 at every corner.
.option trtol=2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The bench drivers keep a supply of their own at the corner's VDD, so pd,
* rst_n and clk sit low into the unpowered macro.
Vdd    vdd    0 pwl(0 0 {tramp} {vdd})
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

Vclk   clk_in 0 pulse(0 {vdd} {tclock} 1n 1n {tperiod/2-1n} {tperiod})
Vrst   rst_in 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
Vpd    pd_in  0 0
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

Vsrc   src 0 pwl(0 0 {tramp} {0.57*vdd})
Rsrc   src pad 1k

X1     pad ain vdd 0 pd clk rst_n ready lavis
Xconv  ain top vdd 0 sample clear_low clear_high lavis_converter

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
.endc

.end
