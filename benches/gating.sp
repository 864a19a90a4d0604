Lavis power-down gating alone, stop delay from trig_b and pd
* ============================================================================
* gating.sp  Gating delay from trig_b and pd to en_sw
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vbench vbench 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* en stays high and the clock low. trig_b falls at 20 ns, pd rises at
* 60 ns, each for 20 ns.
Ven    en_in    0 {vdd}
Vclk   clk_in   0 0
Vready ready_in 0 0
Vtrig  trig_in  0 pwl(0 {vdd} 20n {vdd} 21n 0 40n 0 41n {vdd})
Vpd    pd_in    0 pwl(0 0 60n 0 61n {vdd} 80n {vdd} 81n 0)
Xen    en     en_in   vbench 0 sg13g2_buf_1
Xtrig  trig_b trig_in vbench 0 sg13g2_buf_1
Xpd    pd     pd_in   vbench 0 sg13g2_buf_1
Xclk   clk    clk_in  vbench 0 sg13g2_buf_1
Xready seq_ready ready_in vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Gating and load
* ----------------------------------------------------------------------------

Xgate  vdd 0 pd trig_b clk en seq_ready en_sw ready seq_clk seq_pd vseq lavis_gating

* en_sw drives the switch's enable inverter, and the sequencer's inputs are
* kit gates on the switched rail.
Xload  en_b    en_sw   vdd  0 sg13g2_inv_1
Xclkl  clk_b   seq_clk vseq 0 sg13g2_inv_1
Xpdl   pd_b    seq_pd  vseq 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(trig_b) v(pd) v(en_sw)
tran 10p 100n

let tend = time[length(time) - 1]
if tend < 99.9e-9
  echo "error: the transient stopped at $&tend s"
  quit 1
end

let half = 0.5*v(vdd)[0]
let trig_at = -1
let trig_stop = -1
let pd_at = -1
let pd_stop = -1
let high_before = -1
meas tran high_before find v(en_sw) at=19n
meas tran trig_at find time when v(trig_b)=$&half fall=1
meas tran trig_stop find time when v(en_sw)=$&half fall=1
meas tran pd_at find time when v(pd)=$&half rise=1
meas tran pd_stop find time when v(en_sw)=$&half fall=2
if high_before < 1.8*half
  echo "error: en_sw was not high before trig_b fell ($&high_before V)"
  quit 1
end
if trig_at < 0 or trig_stop < 0 or pd_at < 0 or pd_stop < 0
  echo "error: an edge of trig_b, pd or en_sw was not found"
  quit 1
end

let trig_delay_ns = (trig_stop - trig_at)*1e9
let pd_delay_ns = (pd_stop - pd_at)*1e9
let stop_delay_ns = trig_delay_ns
if pd_delay_ns > stop_delay_ns
  let stop_delay_ns = pd_delay_ns
end
echo "trig_delay_ns = $&trig_delay_ns"
echo "pd_delay_ns = $&pd_delay_ns"
echo "stop_delay_ns = $&stop_delay_ns"
.endc

.end
