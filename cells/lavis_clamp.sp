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
* by 2 V in 10 ps. 360 pF slows that to 3.7 V/ns while the detector fires
* and the clamp gate charges (about 0.2 ns), which keeps the edge of a zap
* without series inductance near 2.35 V, under the 2.5 V of the thin gates
* on vdd. 240 pF left 2.47 V at fast. MIM responds within the zap edge,
* whereas a thick-oxide MOS capacitor of 10 um length showed under 1 pF of
* its 10 pF in the first 50 ps in simulation, so MIM is used. The 24 plates
* of 100 um x 100 um take 0.24 mm2 beside the clamp.
XCd0  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd1  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd2  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd3  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd4  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd5  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd6  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd7  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd8  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd9  vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd10 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd11 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd12 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd13 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd14 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd15 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd16 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd17 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd18 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd19 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd20 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd21 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd22 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd23 vdd vss cap_cmim w=100u l=100u  $ 15 pF
.ends lavis_clamp
