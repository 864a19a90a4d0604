* ============================================================================
* startup_clamp.sp  Ideal macro with a forced clamp current and trig pulse
* ============================================================================

* trig pulses to trig_short, and the clamp carries clamp_short, on a ramp
* under 1 us, and trig_long and clamp_long on a longer one. Both end
* 600 ns into the run. The current source forces the clamp's channel
* current, with the clamp held on by trig. ready rises 300 ns after the
* reset release. Past stall_time the node stall has no solution, and the
* transient stops.
.subckt lavis pad ain vdd vss pd clk rst_n ready
Vready  ready  vss pwl(0 0 {trst+300n} 0 {trst+301n} {vdd})
Vtrig   trig   vss pwl(0 0 100n 0 150n {tramp < 1u ? trig_short : trig_long}
+                      550n {tramp < 1u ? trig_short : trig_long} 600n 0)
Rwell   well   vdd 1k
Rvseq   vseq   vss 1k
Ren     en     vss 1k
Rpad    pad    ain 1k
Rstall  stall  vss 1k
Bstall  stall  vss i = time > {stall_time} ? -v(stall)/1k - 1m : 0
Xanalog vdd vss trig lavis_analog
.ends lavis

.subckt lavis_analog vdd vss trig
Ren_sw  en_sw  vss 1k
Xclamp  vdd vss trig lavis_clamp
.ends lavis_analog

.subckt lavis_clamp vdd vss gate
Iforce  vdd    drain pwl(0 0 200n 0 250n {tramp < 1u ? clamp_short : clamp_long}
+                      450n {tramp < 1u ? clamp_short : clamp_long} 500n 0)
XM0   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM1   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM2   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM3   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM4   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM5   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM6   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM7   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM8   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM9   drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM10  drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM11  drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM12  drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM13  drain gate vss vss sg13_hv_nmos w=10u l=0.45u
XM14  drain gate vss vss sg13_hv_nmos w=10u l=0.45u
.ends lavis_clamp

.subckt lavis_converter ain top vdd vss sample clear_low clear_high
Rtop    top    vss 1meg
Cain    ain    vss 1p
.ends lavis_converter
