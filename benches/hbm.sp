Lavis human-body model, 2 kV into the pad, VDD floating
* ============================================================================
* hbm.sp  Positive HBM zap into the pad, VDD floating
* ============================================================================

.param vzap    = 2000
.param powered = 1
.param lhbm    = 7.5u
.param tzap    = 1u

.csparam vdd_level = {vdd}

* The clamp switches in the decaying current of the zap's tail, where the
* default truncation error tolerance stops the transient with 'timestep
* too small'.
.option trtol=3

.include hbm_network.sp

* ----------------------------------------------------------------------------
* Four cases, worst of each figure
* ----------------------------------------------------------------------------

.control
let node_peak_v = -1e3
let pad_peak_v  = -1e3
let vdd_peak_v  = -1e3

foreach state 1 0
  foreach inductance 7.5u 1p
    alterparam powered = $state
    alterparam lhbm = $inductance
    reset
    save v(ain) v(pad) v(vdd) v(ready)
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

    let ain_max = -1e3
    let pad_max = -1e3
    let vdd_max = -1e3
    meas tran ain_max max v(ain) from=1u to=6u
    meas tran pad_max max v(pad) from=1u to=6u
    meas tran vdd_max max v(vdd) from=1u to=6u
    if pad_max < 1
      echo "error: the zap did not reach the pad"
      quit 1
    end
    echo "case enabled=$state L=$inductance: ain $&ain_max V, pad $&pad_max V, vdd $&vdd_max V"

    if ain_max > node_peak_v
      let node_peak_v = ain_max
    end
    if pad_max > pad_peak_v
      let pad_peak_v = pad_max
    end
    if vdd_max > vdd_peak_v
      let vdd_peak_v = vdd_max
    end
    destroy all
  end
end

echo "node_peak_v = $&node_peak_v"
echo "pad_peak_v = $&pad_peak_v"
echo "vdd_peak_v = $&vdd_peak_v"
.endc

.end
