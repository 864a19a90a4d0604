* ============================================================================
* oxide_macro.sp  Small hierarchy for the thin-oxide device list
* ============================================================================

.subckt macro p q vdd vss
Xa mid q vss     outer
Xb p q vdd vss   wrap
Rmid mid vss 1k
.ends macro

.subckt outer g d vss
XM1 d g vss vss sg13_lv_nmos w=1u l=0.13u
.ends outer

.subckt wrap p q vdd vss
Xdeep p q vdd vss inner
.ends wrap

* A thick device, a wire load and a continuation line
.subckt inner p q vdd vss
XM2  vdd g p vdd sg13_lv_pmos w=1u
+ l=0.13u                                 $ continued
XM3  q   g vss vss sg13_hv_nmos w=1u l=0.45u
XSW  p   q vdd vdd sg13_lv_pmos w=4u l=0.13u
Cg   g   vss 1f
.ends inner
