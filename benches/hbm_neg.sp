Lavis human-body model, -2 kV into the pad, awake and mid-wake
* ============================================================================
* hbm_neg.sp  Negative HBM zap, awake and mid-wake, VDD floating
* ============================================================================

.param vzap        = -2000
.param mode_first  = 1
.param mode_second = 3

* The clamp switches in the decaying current of the zap's tail, and the
* wake-up runs with the pad held just below vdd. With the default
* truncation error tolerance, or with 3, both stopped with 'timestep too
* small' at some corner, and with 2 the awake case at slow stopped 200 ns
* into its wake-up once the switch's gate ramps were strengthened. 1 runs
* through, and gives ain at slow within 1 mV of the figure that 2 gave
* before that change.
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
