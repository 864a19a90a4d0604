Lavis human-body model, 2 kV into the pad, power-down and unpowered
* ============================================================================
* hbm_idle.sp  Positive HBM zap, power-down and unpowered
* ============================================================================

.param vzap        = 2000
.param mode_first  = 2
.param mode_second = 4

* The clamp switches in the decaying current of the zap's tail, and the
* wake-up runs with the pad held just below vdd. With the default
* truncation error tolerance, or with 3, both stopped with 'timestep too
* small' at some corner. 2 would be faster, but at slow it moved the VDD
* peak of the awake cases from 3.393 to 3.339 V and the protected-node peak
* of the power-down cases from 2.154 to 2.390 V, so the stricter 1 stays.
* `make convergence` reruns both positive benches at slow with 0.5 and a
* 1 ns step limit in place of 5 ns.
.param truncation_tolerance = 1
.param step_limit           = 5n

* Newton's current test at vdd sums the leakage of the clamp and the pad
* diodes, 9 mm of device width, and could not be met to the default 1 pA
* in the tail of a zap. 100 pA is far below every current measured here.
* A charge tolerance of 1e-16, once tried here, stopped the 10 ps zap at
* fast on its first time point and made the slow corner five times slower,
* so none is set.
.option abstol=1e-10

.include hbm_network.sp
.include hbm_cases.sp

.end
