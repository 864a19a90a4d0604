Lavis model bench, switch on-resistance over a pad staircase at one supply
* ============================================================================
* ron_table.sp  Switch Ron against pad voltage, one supply
* ============================================================================

* scripts/model_bench.py places the includes, the run's parameters and the
* staircase source Vsource after the title line, and names the data file
* in @DATA@.

.csparam tstop = {tstart + 2*levels*thalf}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {supply}
Vbench vbench 0 {supply}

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
* Logic inputs
* ----------------------------------------------------------------------------

* The sampler stays open and the CDAC cleared, as in the ron bench.
Ven_in     en_in     0 PWL(0 0 20n 0 21n {supply})
Vpd_in     pd_in     0 0
Vsample_in sample_in 0 0
Vlow_in    low_in    0 {supply}
Vhigh_in   high_in   0 0

Xbuf_en     en         en_in     vbench 0 sg13g2_buf_1
Xbuf_pd     pd         pd_in     vbench 0 sg13g2_buf_1
Xbuf_sample sample     sample_in vbench 0 sg13g2_buf_1
Xbuf_low    clear_low  low_in    vbench 0 sg13g2_buf_1
Xbuf_high   clear_high high_in   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source and test current
* ----------------------------------------------------------------------------

* Each source level is held for one period, +itest in its first half and
* -itest in its second, and each half is read 1 ns before its end. As in
* the ron bench, the source is 100 ohm, so the pad moves 2 mV at each
* reversal and settles within 1 ns.
Rsource source pad 100
Itest   0 ain PULSE({-itest} {itest} {tstart} 0.5n 0.5n {thalf - 0.5n} {2*thalf})

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pad) v(ain) v(sw_ok)
tran 0.5n $&tstop 0 5n
wrdata @DATA@ v(pad) v(ain) v(sw_ok)
.endc

.end
