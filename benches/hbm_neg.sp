Lavis human-body model, -2 kV into the pad, VDD floating
* ============================================================================
* hbm_neg.sp  Negative HBM zap into the pad, VDD floating
* ============================================================================

.include ../cells/lavis.sp
.include converter.sp

.param vzap    = -2000
.param powered = 1
.param lhbm    = 7.5u
.param tzap    = 1u

.csparam vdd_level = {vdd}

* The clamp switches in the decaying current of the zap's tail, where the
* default truncation error tolerance stops the transient with 'timestep
* too small'.
.option trtol=3

* ----------------------------------------------------------------------------
* Supply, disconnected before the zap
* ----------------------------------------------------------------------------

* In the unpowered case the supply relay never closes, so the macro and
* the sequencer start from zero. The relay and its 1 ohm are one tester
* conductance, a behavioural element outside the macro, that falls to zero
* in 1 ns. A hard switch in series with a resistor left a node without
* capacitance, and a 0.1 ohm switch alone stalled the time step on a clock
* edge during the wake-up.
Vsup     sup     0 {vdd}
Bsup     sup     vdd i = v(sup_on)*v(sup, vdd)
Rsup_off sup     vdd 1e9
Vsup_on  sup_on  0 pwl(0 {powered} {tzap-50n} {powered} {tzap-49n} 0)
Vbench   vbench  0 {vdd}

* ----------------------------------------------------------------------------
* Logic inputs through kit buffers
* ----------------------------------------------------------------------------

* The clock runs only while the sequencer wakes and stops low once ready
* rises. Every edge costs the simulator about a second, and the macro
* ignores its clock in READY anyway.
Vlow     tie_low  0 0
Vrst     rst_in   0 pwl(0 0 20n 0 21n {powered*vdd})
Vclk     clk_raw  0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
Vclk_on  clk_on   0 pwl(0 0 50n 0 51n {powered*vdd} {tzap-100n} {powered*vdd} {tzap-99n} 0)
Xready_b ready_b  ready vbench 0 sg13g2_inv_1
Xclkg    clk_in   clk_raw clk_on ready_b vbench 0 sg13g2_and3_1
Xclk     clk      clk_in  vbench 0 sg13g2_buf_1
Xrst     rst_n    rst_in  vbench 0 sg13g2_buf_1
Xpd      pd       tie_low vbench 0 sg13g2_buf_1

Xsample  sample     tie_low vbench 0 sg13g2_buf_1
Xclrlow  clear_low  tie_low vbench 0 sg13g2_buf_1
Xclrhi   clear_high tie_low vbench 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Tester network
* ----------------------------------------------------------------------------

* The 100 pF charged to the zap voltage is replaced by its equivalent, an
* uncharged 100 pF in series with a step of the zap voltage. It passes the
* same current into the pad, and needs no tester relay, whose off
* resistance fed the pad about 2 uA before the zap. The case without the
* standard's 7.5 uH keeps 1 pH, and the step takes 10 ps.
Vzap     charge   0 pwl(0 0 {tzap} 0 {tzap+10p} {vzap})
Chbm     charge   zap 100p
Lhbm     zap      zap_l {lhbm}
Rhbm     zap_l    pad 1.5k

* ----------------------------------------------------------------------------
* Macro and converter load
* ----------------------------------------------------------------------------

X1       pad ain vdd 0 pd clk rst_n ready lavis
Xconv    ain top vdd 0 sample clear_low clear_high lavis_converter

* ----------------------------------------------------------------------------
* Four cases, lowest protected-node voltage
* ----------------------------------------------------------------------------

.control
let node_min_v = 1e3

foreach state 1 0
  foreach inductance 7.5u 1p
    alterparam powered = $state
    alterparam lhbm = $inductance
    reset
    save v(ain) v(pad) v(ready)
    tran 1n 6u 0 5n

    let last = length(time) - 1
    let tend = time[last]
    if tend < 5.999u
      echo "error: the transient stopped at $&tend s"
      quit 1
    end

    meas tran ready_at find v(ready) at=0.95u
    if $state = 1
      if ready_at < 0.5*vdd_level
        echo "error: the macro was not ready before the zap"
        quit 1
      end
    end

    let ain_min = 1e3
    let pad_min = 1e3
    meas tran ain_min min v(ain) from=1u to=6u
    meas tran pad_min min v(pad) from=1u to=6u
    if pad_min > -0.3
      echo "error: the zap did not reach the pad"
      quit 1
    end
    echo "case enabled=$state L=$inductance: ain $&ain_min V, pad $&pad_min V"

    if ain_min < node_min_v
      let node_min_v = ain_min
    end
    destroy all
  end
end

echo "node_min_v = $&node_min_v"
.endc

.end
