* ============================================================================
* lavis_clamp.sp  Rail clamp, wide thick-oxide nMOS
* ============================================================================

* 3600 um at L = 0.45 um. At slow the device carries 0.51 mA/um with gate and
* drain at 3.3 V, so 1.33 A needs 2600 um at VDD = 3.3 V. The extra width
* covers the metal drop of the vdd and vss rails (about 0.3 ohm, estimated
* for 150 um of 20 um wide Metal5 each way), 0.4 V at 1.33 A.
* Ten instances with 10 um fingers share the current. Each is repeated
* rather than multiplied, so every instance keeps its own mismatch draw.

.subckt lavis_clamp vdd vss gate
XM0 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM1 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM2 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM3 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM4 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM5 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM6 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM7 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM8 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp
XM9 vdd gate vss vss sg13_hv_nmos w=360u l=0.45u ng=36  $ 1/10 of the clamp

Cgate gate vss 150f  $ estimated wire load, gate bus across ten instances

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

* VDD floats under a zap with only a few pF on it, so 1.33 A would lift it
* by 2 V in 10 ps. 60 pF slows that to 20 V/ns while the detector fires
* (about 0.1 ns). MIM responds within the zap edge, whereas a thick-oxide
* MOS capacitor of 10 um length showed under 1 pF of its 10 pF in the first
* 50 ps in simulation, so MIM is used. The four plates of 100 um x 100 um
* take 0.04 mm2 beside the clamp.
XCd0 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd1 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd2 vdd vss cap_cmim w=100u l=100u  $ 15 pF
XCd3 vdd vss cap_cmim w=100u l=100u  $ 15 pF
.ends lavis_clamp
