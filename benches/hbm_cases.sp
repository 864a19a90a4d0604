* ============================================================================
* hbm_cases.sp  HBM cases and figures, shared by both polarities
* ============================================================================

* Modes, each with the standard's 7.5 uH and with 1 pH in the tester:
*   1  awake        ready before the zap
*   2  power-down   pd asserted from the start, sequencer cleared
*   3  mid-wake     zap 150 ns after en rises, ready still low
*   4  unpowered    supply at 0 V, reset never released
* A deck runs two of them, mode_first then mode_second. The mid-wake zap
* time comes from the en rise of the awake case run before it, since both
* run the same stimulus up to the zap. Each figure is the worst of the
* four runs, and the protected node's also the worst behind each network.
* The deck sets the truncation-error tolerance and the step limit.

.csparam vzap                 = {vzap}
.csparam mode_first           = {mode_first}
.csparam mode_second          = {mode_second}
.csparam vdd_level            = {vdd}
.csparam truncation_tolerance = {truncation_tolerance}
.csparam step_limit           = {step_limit}

.control
let node_peak_v          = -1e3
let node_min_v           = 1e3
let node_peak_inductor_v = -1e3
let node_peak_step_v     = -1e3
let node_min_inductor_v  = 1e3
let node_min_step_v      = 1e3
let pad_peak_v           = -1e3
let pad_min_v            = 1e3
let vdd_peak_v           = -1e3
let gn_rise_v            = -1e3
let en_rise              = -1
let case_number          = 0
let half                 = 0.5*vdd_level
echo "step control: trtol $&truncation_tolerance, step limit $&step_limit s"

foreach slot 1 2
  foreach inductance 7.5u 1p
    let mode = mode_first
    if $slot = 2
      let mode = mode_second
    end

    * Case set-up
    let tz = 1.5u
    if mode = 1
      alterparam powered = 1
      alterparam pd_high = 0
      alterparam clocked = 1
    end
    if mode = 2
      alterparam powered = 1
      alterparam pd_high = 1
      alterparam clocked = 0
    end
    if mode = 3
      if en_rise < 0
        echo "error: no en rise from the awake case"
        quit 1
      end
      let tz = en_rise + 150n
      alterparam powered = 1
      alterparam pd_high = 0
      alterparam clocked = 1
    end
    if mode = 4
      alterparam powered = 0
      alterparam pd_high = 0
      alterparam clocked = 0
    end
    alterparam tzap = $&tz
    alterparam lhbm = $inductance
    reset

    * The tolerance goes after the reset, which restores the deck's options.
    option trtol=$&truncation_tolerance
    save v(ain) v(pad) v(vdd) v(ready) v(x1.en) v(x1.xanalog.en_sw) v(x1.xanalog.xswitch.gn)
    let tstop = tz + 5u
    tran 1n $&tstop 0 $&step_limit

    let tend = time[length(time) - 1]
    if tend < tstop - 1n
      echo "error: the transient stopped at $&tend s"
      quit 1
    end

    * State before the zap, taken before the supply relay opens
    let tbefore = tz - 60n
    meas tran vdd_before   find v(vdd)                    at=$&tbefore
    meas tran ready_before find v(ready)                  at=$&tbefore
    meas tran en_before    find v(x1.en)                  at=$&tbefore
    meas tran en_sw_before find v(x1.xanalog.en_sw)       at=$&tbefore
    meas tran pad_before   find v(pad)                    at=$&tbefore
    meas tran ain_before   find v(ain)                    at=$&tbefore
    meas tran gn_before    find v(x1.xanalog.xswitch.gn)  at=$&tbefore
    echo "case mode=$&mode L=$inductance before the zap: vdd $&vdd_before V, ready $&ready_before V, en $&en_before V, pad $&pad_before V, ain $&ain_before V, gn $&gn_before V"

    if mode = 1
      if ready_before < half
        echo "error: the macro was not ready before the zap"
        quit 1
      end
      if en_rise < 0
        let en_rise = -1
        meas tran en_rise when v(x1.en)=$&half rise=1
        if en_rise <= 0
          echo "error: en never rose in the awake case"
          quit 1
        end
      end
    end
    * In power-down the sequencer's rail is cut, so its en floats low and
    * the gating's en_sw is the enable that counts.
    if mode = 2
      if en_sw_before > 0.1*vdd_level
        echo "error: en_sw was high in power-down"
        quit 1
      end
      if ready_before > 0.1*vdd_level
        echo "error: ready was high in power-down"
        quit 1
      end
    end
    if mode = 3
      if en_before < half
        echo "error: en was low before the mid-wake zap"
        quit 1
      end
      if ready_before > half
        echo "error: ready was already high before the mid-wake zap"
        quit 1
      end
    end
    if mode = 4
      if vdd_before > 0.1
        echo "error: the unpowered macro had $&vdd_before V on vdd"
        quit 1
      end
    end

    * Stress figures, from the zap to the end
    let ain_max = -1e3
    let ain_min = 1e3
    let pad_max = -1e3
    let pad_min = 1e3
    let vdd_max = -1e3
    let gn_max = -1e3
    meas tran ain_max max v(ain)                   from=$&tz to=$&tstop
    meas tran ain_min min v(ain)                   from=$&tz to=$&tstop
    meas tran pad_max max v(pad)                   from=$&tz to=$&tstop
    meas tran pad_min min v(pad)                   from=$&tz to=$&tstop
    meas tran vdd_max max v(vdd)                   from=$&tz to=$&tstop
    meas tran gn_max  max v(x1.xanalog.xswitch.gn) from=$&tz to=$&tstop
    if vzap > 0
      if pad_max < 1
        echo "error: the zap did not reach the pad"
        quit 1
      end
    else
      if pad_min > -0.3
        echo "error: the zap did not reach the pad"
        quit 1
      end
    end
    let gn_rise = gn_max - gn_before

    echo "case mode=$&mode L=$inductance: ain $&ain_min to $&ain_max V, pad $&pad_min to $&pad_max V, vdd peak $&vdd_max V, gn rise $&gn_rise V"

    * Waveforms of every thin device for the oxide figures
    let case_number = case_number + 1
    set raw_name = "oxide_case$&case_number"
    echo "$raw_name is mode=$&mode L=$inductance"
    write $raw_name

    let node_peak_v    = max(node_peak_v, ain_max)
    let node_min_v     = min(node_min_v, ain_min)
    let series = $inductance
    if series > 1n
      let node_peak_inductor_v = max(node_peak_inductor_v, ain_max)
      let node_min_inductor_v  = min(node_min_inductor_v, ain_min)
    else
      let node_peak_step_v     = max(node_peak_step_v, ain_max)
      let node_min_step_v      = min(node_min_step_v, ain_min)
    end
    let pad_peak_v     = max(pad_peak_v, pad_max)
    let pad_min_v      = min(pad_min_v, pad_min)
    let vdd_peak_v     = max(vdd_peak_v, vdd_max)
    let gn_rise_v      = max(gn_rise_v, gn_rise)
    destroy all
  end
end

if vzap > 0
  echo "node_peak_v = $&node_peak_v"
  echo "node_peak_inductor_v = $&node_peak_inductor_v"
  echo "node_peak_step_v = $&node_peak_step_v"
  echo "pad_peak_v = $&pad_peak_v"
else
  echo "node_min_v = $&node_min_v"
  echo "node_min_inductor_v = $&node_min_inductor_v"
  echo "node_min_step_v = $&node_min_step_v"
  echo "pad_min_v = $&pad_min_v"
end
echo "vdd_peak_v = $&vdd_peak_v"
echo "gn_rise_v = $&gn_rise_v"
.endc
