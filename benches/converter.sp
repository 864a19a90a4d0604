* ============================================================================
* converter.sp  SAR converter input load, bootstrapped sampler and CDAC
* ============================================================================

.subckt lavis_converter ain top vdd vss sample clear_low clear_high

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

XMsbp    sample_b  sample   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ drives three 4 um gates in 1 ns
XMsbn    sample_b  sample   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMsop    sample_on sample_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMson    sample_on sample_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Bootstrap
* ----------------------------------------------------------------------------

* The boost pMOS have their wells on boost_top, the highest node of the
* circuit in the on phase, so no junction to the well is forward biased.
XMtop    vdd boost_gate boost_top  boost_top sg13_lv_pmos w=8u l=0.13u ng=2  $ recharges 0.7 pF in under 2 ns at slow
XMpass   boost_gate pass_gate boost_top boost_top sg13_lv_pmos w=8u l=0.13u ng=2  $ lifts the sampler gate in under 1 ns
XMhold   pass_gate boost_gate boost_top boost_top sg13_lv_pmos w=1u l=0.13u ng=1  $ keeps the pass device off in the off phase
XMstart  pass_gate sample_on boost_bottom vss sg13_lv_nmos w=2u l=0.13u ng=1  $ starts the pass device, then tracks the input
XMtrack  ain boost_gate boost_bottom vss sg13_lv_nmos w=4u l=0.13u ng=1  $ puts the bottom plate on the input
XMbottom boost_bottom sample_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1  $ grounds the bottom plate for recharge

* The cascode keeps the off device below vdd when the sampler gate sits at
* vdd plus the input. Its gate is the higher of vdd and the unpowered flag.
XMcasc   boost_gate cascode gate_off vss sg13_lv_nmos w=4u l=0.13u ng=1  $ fast turn-off, under 1 ns
XMoff    gate_off sample_b vss vss sg13_lv_nmos w=4u l=0.13u ng=1

XCboot   boost_top boost_bottom cap_cmim w=21u l=21u  $ 0.66 pF, ten times the sampler gate node
Cgate    boost_gate vss 10f  $ estimated wire load, gate net across the sampler fingers

* ----------------------------------------------------------------------------
* Unpowered hold
* ----------------------------------------------------------------------------

* With vdd at 0 the whole bootstrap floats and an input edge couples a fifth
* of itself onto the sampler gate. The input itself then powers a pull-down.
XMflag   unpowered vdd ain ain sg13_lv_pmos w=1u l=0.13u ng=1  $ raises the flag from the input once vdd is down
XMclear  unpowered vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMcvdd   cascode unpowered vdd cascode sg13_lv_pmos w=1u l=0.13u ng=1
XMcflag  cascode vdd unpowered cascode sg13_lv_pmos w=1u l=0.13u ng=1
XMunp    gate_off unpowered vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------

XMsample ain boost_gate top vss sg13_lv_nmos w=16u l=0.13u ng=8  $ about 100 ohm at slow, half the limit for mismatch

* ----------------------------------------------------------------------------
* CDAC clear
* ----------------------------------------------------------------------------

XMclp    clear_high_b clear_high vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ 1 ns edge on the 16 um pull-up
XMcln    clear_high_b clear_high vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMlow    top clear_low vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 4 pF to vss in under 5 ns
XMhigh   top clear_high_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ 4 pF to vdd in under 5 ns

* ----------------------------------------------------------------------------
* CDAC
* ----------------------------------------------------------------------------

* 16 units of 250 fF at typical, bottom plate on vss
XC0  top vss cap_cmim w=12.85u l=12.85u
XC1  top vss cap_cmim w=12.85u l=12.85u
XC2  top vss cap_cmim w=12.85u l=12.85u
XC3  top vss cap_cmim w=12.85u l=12.85u
XC4  top vss cap_cmim w=12.85u l=12.85u
XC5  top vss cap_cmim w=12.85u l=12.85u
XC6  top vss cap_cmim w=12.85u l=12.85u
XC7  top vss cap_cmim w=12.85u l=12.85u
XC8  top vss cap_cmim w=12.85u l=12.85u
XC9  top vss cap_cmim w=12.85u l=12.85u
XC10 top vss cap_cmim w=12.85u l=12.85u
XC11 top vss cap_cmim w=12.85u l=12.85u
XC12 top vss cap_cmim w=12.85u l=12.85u
XC13 top vss cap_cmim w=12.85u l=12.85u
XC14 top vss cap_cmim w=12.85u l=12.85u
XC15 top vss cap_cmim w=12.85u l=12.85u

Ctop     top vss 20f  $ estimated wire load, top-plate bus

.ends lavis_converter
