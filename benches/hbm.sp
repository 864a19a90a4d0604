Lavis human-body model, 2 kV into the pad, VDD floating
* ============================================================================
* hbm.sp  Positive HBM zap into the pad, VDD floating
* ============================================================================

.param vzap = 2000

* The clamp switches in the decaying current of the zap's tail, where the
* default truncation error tolerance stops the transient with 'timestep
* too small'.
.option trtol=3

.include hbm_network.sp
.include hbm_cases.sp

.end
