Lavis settling of a full-scale source step at the CDAC
* ============================================================================
* settle.sp  CDAC error 100 ns after a 0-to-VDD step
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.param tstep = 600n
.csparam vdd_level = {vdd}
.csparam tstep     = {tstep}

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
* Logic inputs
* ----------------------------------------------------------------------------

* The sampler is closed throughout. clear_low holds the CDAC at 0 V while
* the switch wakes and is released 50 ns before the step.
Ven_in     en_in     0 PWL(0 0 20n 0 21n {vdd})
Vpd_in     pd_in     0 0
Vsample_in sample_in 0 {vdd}
Vlow_in    low_in    0 PWL(0 {vdd} {tstep - 50n} {vdd} {tstep - 49n} 0)
Vhigh_in   high_in   0 0

Xbuf_en     en         en_in     vbench 0 sg13g2_buf_1
Xbuf_pd     pd         pd_in     vbench 0 sg13g2_buf_1
Xbuf_sample sample     sample_in vbench 0 sg13g2_buf_1
Xbuf_low    clear_low  low_in    vbench 0 sg13g2_buf_1
Xbuf_high   clear_high high_in   vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source step
* ----------------------------------------------------------------------------

Vsource source 0 PWL(0 0 {tstep} 0 {tstep + 1n} {vdd})
Rsource source pad 1k

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(top) v(source) v(sw_ok)
let tend = tstep + 110n
let tmeasure = tstep + 0.5n + 100n
tran 0.1n $&tend

let tfinal = time[length(time) - 1]
if tfinal < tend - 0.1n
  echo "error: the transient stopped at $&tfinal s"
  quit 1
end

* Waveforms for the plots
set wr_singlescale
set wr_vecnames
wrdata settle_wave.txt v(source) v(top)

let swok_at_step = -1
meas tran swok_at_step find v(sw_ok) at=$&tstep
if swok_at_step < 0.9*vdd_level
  echo "sw_ok low at the step ($&swok_at_step V)"
  quit 1
end

meas tran top_start find v(top) at=$&tstep
let top_end = -1
meas tran top_end find v(top) at=$&tmeasure
let lsb = vdd_level/1024
let error_lsb = abs(vdd_level - top_end)/lsb
echo "top_start_v = $&top_start"
echo "error_lsb = $&error_lsb"
.endc

.end
