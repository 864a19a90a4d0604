Lavis human-body model, -2 kV into the pad, VDD floating
* ============================================================================
* hbm_neg.sp  Negative HBM zap into the pad, VDD floating
* ============================================================================

.param vzap    = -2000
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
