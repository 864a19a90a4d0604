Lavis model bench, switch turn-on, capacitance, mid-rail Ron and leakage
* ============================================================================
* switch.sp  Switch block run at the corner's supply
* ============================================================================

* scripts/model_bench.py places the includes and the run's parameters after
* the title line, and names the data file in @DATA@.

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The macro sits in power-down with the source at 0.57 VDD, as in the wake
* bench, until trelease, and en rises at ton. The source returns to VDD at
* treturn, and the sampler closes onto the CDAC at tsample. The source steps
* down and back by step at tload and tload + 100 ns, and goes to mid-rail at
* topen, where the test current runs from tmid. The source returns to VDD
* after the test current, pd rises again at tpd, and the source steps at
* tpad with the switch open. Leakage is read in power-down before
* trelease, at VDD before tsample and at mid-rail before tmid. It is not
* read after tpd, where ain, kicked above VDD as the switch opens, still
* discharges into the pad.
.csparam tstop  = {tpad + 150n}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Every supply ramps up from 0 V in 50 ns, as in the wake bench, since the
* powered macro has no operating point at slow.
Vdd    vdd    0 pwl(0 0 50n {supply})
Vbench vbench 0 pwl(0 0 50n {supply})

* ----------------------------------------------------------------------------
* Macro and converter load
* ----------------------------------------------------------------------------

* Vload carries the converter's current, so the macro's share of each
* charge is the source's less the load's.
Xmacro     pad ain vdd 0 pd en trig sw_ok well 0 0 ready seq_clk seq_pd vseq lavis_analog
Vload      ain ain_load 0
Xconverter ain_load top vdd 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* en comes from a buffer in place of the sequencer, whose clear holds it
* low until the gating releases seq_pd.
Vpd_in     pd_in     0 pwl(0 0 50n {supply} {trelease} {supply} {trelease + 1n} 0 {tpd} 0 {tpd + 1n} {supply})
Ven_in     en_in     0 pwl(0 0 {ton} 0 {ton + 1n} {supply})
Vsample_in sample_in 0 pwl(0 0 {tsample} 0 {tsample + 1n} {supply} {topen} {supply} {topen + 1n} 0)
Vlow_in    low_in    0 pwl(0 0 50n {supply} {tsample - 10n} {supply} {tsample - 9n} 0
+                          {topen + 10n} 0 {topen + 11n} {supply})
Vhigh_in   high_in   0 0

Xbuf_pd     pd         pd_in     vbench 0 sg13g2_buf_1
Xbuf_en     en         en_in     vbench 0 sg13g2_buf_1
Xbuf_sample sample     sample_in vbench 0 sg13g2_buf_1
Xbuf_low    clear_low  low_in    vbench 0 sg13g2_buf_1
Xbuf_high   clear_high high_in   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and test current
* ----------------------------------------------------------------------------

Vsource source 0 pwl(0 0 50n {0.57*supply}
+                    {treturn} {0.57*supply} {treturn + 1n} {supply}
+                    {tload} {supply} {tload + 1n} {supply - step}
+                    {tload + 100n} {supply - step} {tload + 101n} {supply}
+                    {topen} {supply} {topen + 1n} {supply/2}
+                    {tmid + 2*thalf} {supply/2} {tmid + 2*thalf + 1n} {supply}
+                    {tpad} {supply} {tpad + 1n} {supply - step})
Rsource source pad 1k

Itest 0 ain pwl(0 0 {tmid} 0 {tmid + 0.5n} {itest} {tmid + thalf} {itest} {tmid + thalf + 0.5n} {-itest}
+                {tmid + 2*thalf} {-itest} {tmid + 2*thalf + 0.5n} 0)

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(ain) v(top) v(pd) v(seq_pd) v(en) v(sw_ok) i(vsource) i(vload)
tran 0.2n $&tstop 0 2n
wrdata @DATA@ v(pad) v(ain) v(top) v(pd) v(seq_pd) v(en) v(sw_ok) i(vsource) i(vload)
.endc

.end
