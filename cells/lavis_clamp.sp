* ============================================================================
* lavis_clamp.sp  Rail clamp, wide thick-oxide nMOS
* ============================================================================

* 5400 um at L = 0.45 um. At slow the device carries 0.51 mA/um with gate and
* drain at 3.3 V, so 2600 um would hold 1.33 A at 3.3 V. The clamp is half
* as wide again, so that the plateau of a 2 kV zap stays near 2 V (1.9 to
* 2.0 V over the corners with the pad diodes, no metal), which leaves room
* for the metal drop of the vdd and vss rails (about 0.3 ohm, estimated for
* 150 um of 20 um wide Metal5 each way, 0.4 V at 1.33 A).
* Fifteen instances with 10 um fingers share the current. Each is repeated
* rather than multiplied, so every instance keeps its own mismatch draw.

.subckt lavis_clamp vdd vss gate
XM0  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM1  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM2  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM3  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM4  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM5  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM6  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM7  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM8  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM9  vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM10 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM11 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM12 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM13 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp
XM14 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/15 of the clamp

Cgate gate vss 220f  $ estimated wire load, gate bus across fifteen instances

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* VDD floats under a zap with only a few pF on it, so 1.33 A would lift it
* by 2 V in 10 ps. 120 pF slows that to 11 V/ns while the detector fires and
* the clamp gate charges (about 0.1 ns), which keeps the edge of a zap
* without series inductance under 3 V. MIM responds within the zap edge,
* whereas a thick-oxide MOS capacitor of 10 um length showed under 1 pF of
* its 10 pF in the first 50 ps in simulation, so MIM is used. The eight
* plates of 100 um x 100 um take 0.08 mm2 beside the clamp.
XCd0 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd1 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd2 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd3 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd4 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd5 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd6 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd7 vdd vss cap_cmim w=100u l=100u  $ 15 pF
.ends lavis_clamp
