Lavis detector alone, trigger and release on a VDD ramp
* ============================================================================
* detector.sp  Detector trigger and release, clamp gate load
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp
* ----------------------------------------------------------------------------

Vramp  ramp 0 pwl(0 0 4u 4 8u 0)
Rramp  ramp vdd 1

* ----------------------------------------------------------------------------
* Detector and loads
* ----------------------------------------------------------------------------

Xdet   vdd 0 trig trig_b n1 n2 lavis_detector

* String wells to the substrate, as the macro adds them
Cw1    n1 0 17f
Cw2    n2 0 17f

* The clamp gate is about 8 pF, so trig drives 73 um x 73 um of MIM.
Xclamp trig 0 cap_cmim w=73u l=73u

* trig_b drives the gating's first gate pair.
Xgate  gate_out trig_b vdd 0 sg13g2_inv_1

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(trig)
tran 1n 8u 0 2n

let tend = time[length(time) - 1]
if tend < 7.99e-6
  echo "error: the transient stopped at $&tend s"
  quit 1
end

let excess = v(trig) - 0.5*v(vdd)
let trigger_v = -1
let release_v = -1
meas tran trigger_v find v(vdd) when excess=0 rise=1 td=100n
meas tran release_v find v(vdd) when excess=0 fall=1 td=4u
if trigger_v < 0
  echo "error: trig never rose above VDD/2"
  quit 1
end
if release_v < 0
  echo "error: trig never released on the way down"
  quit 1
end

echo "trigger_v = $&trigger_v"
echo "release_v = $&release_v"
.endc

.end
