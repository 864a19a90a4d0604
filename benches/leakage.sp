Lavis input leakage of the awake macro
* ============================================================================
* leakage.sp  Input current of the ready macro at three pad levels
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.param tlevel = 2u
.csparam vdd_level = {vdd}
.csparam tlevel    = {tlevel}

* The truncation-error test reads each charge as at least chgtol, 10 fC by
* default, more than the whole swing of a logic node of a few fF, so the
* test does not see a logic edge. Across sw_ok's edge into the synchroniser
* the step grew to 0.7 ns until Newton failed and the transient stopped
* with 'timestep too small'. A stricter truncation-error tolerance keeps
* the steps short over every edge. At the default
* tolerance the run stopped at tt and at slow.
* 2 gives the figures of 1 at every corner.
.option trtol=2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* The macro powers up from VDD = 0. With VDD up at the start, the operating
* point failed at slow once the switch ran as its extracted netlist.
Vdd    vdd    0 pwl(0 0 100n 0 200n {vdd})
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* The clock runs 23 cycles and stops low at 1.44 us, well after ready, so
* the macro sits in READY with its clock still, as in use. The source itself
* counts the cycles. A bench AND gate that stopped the clock before had a
* stack node held only by leakage, and the time step stalled there.
Vlow     tie_low  0 0
Vhigh    tie_high 0 {vdd}
Vrst     rst_in   0 pwl(0 0 300n 0 301n {vdd})
Vclk     clk_in   0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n 23)
Xclk     clk      clk_in  vbench 0 sg13g2_buf_1
Xrst     rst_n    rst_in  vbench 0 sg13g2_buf_1
Xpd      pd       tie_low vbench 0 sg13g2_buf_1

* Sampler open and CDAC cleared, so the converter draws only its own leakage
Xsample  sample     tie_low  vbench 0 sg13g2_buf_1
Xclrlow  clear_low  tie_high vbench 0 sg13g2_buf_1
Xclrhi   clear_high tie_low  vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Source through its 1 kOhm
* ----------------------------------------------------------------------------

* 0 V, VDD/2 and VDD, each held for tlevel
Vsource source 0 pwl(0 0 {tlevel} 0 {tlevel + 1n} {vdd/2}
+                    {2*tlevel} {vdd/2} {2*tlevel + 1n} {vdd})
Rsource source pad 1k

* ----------------------------------------------------------------------------
* Macro and converter
* ----------------------------------------------------------------------------

* Vload carries the converter's own leakage, which is not the macro's.
X1     pad ain vdd 0 pd clk rst_n ready lavis
Vload  ain ain_load 0
Xconv  ain_load top vdd 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Each level is averaged over the last 400 ns of its hold. The current drawn
* from the source is -i(Vsource).
.control
set num_threads=1
save v(ready) v(pad) i(vsource) i(vload)
let tend = 3*tlevel
tran 1n $&tend 0 10n
let last = length(time) - 1
if time[last] < 0.999*tend
  echo "error: the transient stopped early"
  quit 1
end

let half = vdd_level/2
let ready_first = -1
meas tran ready_first find v(ready) at=1.5u
if ready_first < half
  echo "error: the macro was not ready before the first level"
  quit 1
end
let ready_low = -1
meas tran ready_low min v(ready) from=1.5u to=$&tend
if ready_low < half
  echo "error: ready fell during the measurement"
  quit 1
end

let input_leakage_na = 0
let load_worst_na = 0
let level = 1
while level <= 3
  let t_stop  = level*tlevel - 10n
  let t_start = t_stop - 400n
  let source_avg = 1
  let load_avg = 1
  meas tran source_avg avg i(vsource) from=$&t_start to=$&t_stop
  meas tran load_avg avg i(vload) from=$&t_start to=$&t_stop
  meas tran pad_level avg v(pad) from=$&t_start to=$&t_stop
  if abs(source_avg) > 1e-3
    echo "error: no source current measured at level $&level"
    quit 1
  end
  if abs(load_avg) > 1e-3
    echo "error: no load current measured at level $&level"
    quit 1
  end
  let macro_na = (-source_avg - load_avg)*1e9
  let load_na  = load_avg*1e9
  echo "level $&level pad $&pad_level V: macro $&macro_na nA, converter $&load_na nA"
  if abs(macro_na) > input_leakage_na
    let input_leakage_na = abs(macro_na)
  end
  if abs(load_na) > load_worst_na
    let load_worst_na = abs(load_na)
  end
  let level = level + 1
end

echo "input_leakage_na = $&input_leakage_na"
echo "load_leakage_na = $&load_worst_na"
.endc

.end
