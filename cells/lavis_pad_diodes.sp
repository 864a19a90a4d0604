* ============================================================================
* lavis_pad_diodes.sp  Primary pad diodes, gate-off thick-oxide MOS
* ============================================================================

* The kit's junction model turns linear above 2 mA a device (imax), which
* would read as about 9 ohm for one 200 um device. Each diode is therefore
* 400 units of 10 um, so that the model stays exponential up to 1.33 A,
* and m is used because the units share one draw on purpose.
* The simulated drop at 1.33 A (tt) is 1.9 V up and 1.8 V down and holds
* no spreading or metal resistance. Estimated by hand: 0.2 ohm of diffusion
* and well spreading for 4000 um of junction edge, and 0.3 ohm of pad and
* rail metal, add about 0.7 V at 1.33 A.

.subckt lavis_pad_diodes pad vdd vss
XMup pad vdd vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2 m=400  $ p+ drain to vdd well, positive zap
XMdn pad vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=400  $ n+ drain to substrate, negative zap

Cwell vdd vss 400f  $ n-well to substrate of the pMOS, about 4000 um2
.ends lavis_pad_diodes
