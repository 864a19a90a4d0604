* ============================================================================
* lavis_detector.sp  Diode-string supply detector with hysteresis
* ============================================================================

.subckt lavis_detector vdd vss trig trig_b n1 n2

* ----------------------------------------------------------------------------
* Diode string
* ----------------------------------------------------------------------------

* Three devices at 2 to 4 uA a square at trigger, where the corner spread
* of each drop is about 0.1 V. At 1.2 V (tt) the string carries about
* 40 nA, so the sense node sits near 40 mV.
XMs1 n1    n1    vdd vdd sg13_lv_pmos w=0.5u l=4u  $ W/L of 1/8 sets the standing current
XMs2 n2    n2    n1  n1  sg13_lv_pmos w=0.5u l=4u  $ equal to XMs1, one row
XMs3 sense sense n2  n2  sg13_lv_pmos w=0.5u l=4u  $ equal to XMs1, one row

XRs  sense tap vss rppd w=0.5u l=97u b=19  $ 1 MOhm, 0.3 to 0.5 uA at trip
XRh  tap   vss vss rppd w=0.5u l=97u b=1   $ 0.1 MOhm, added while triggered

* n1 and n2 are ports only for their well capacitance to the substrate,
* which the macro adds as plain capacitors because LVS cannot match them.

* ----------------------------------------------------------------------------
* Hysteresis
* ----------------------------------------------------------------------------

XMh  tap trig_b vss vss sg13_lv_nmos w=1u l=0.13u  $ a few kOhm against 0.1 MOhm

* ----------------------------------------------------------------------------
* Inverter chain
* ----------------------------------------------------------------------------

* At the trigger the first stage trips at 0.33 V (fast) to 0.55 V (slow).
* Its pull-up weakens as VDD falls, which adds most of the hysteresis. XMp1
* is widened to 0.2 um, because at 0.15 um the wire load of the drawn block
* on a and sense took the release at fast under 1.45 V.
XMn1 a sense vss vss sg13_lv_nmos w=0.5u l=2u   $ long, keeps the trip near 0.4 V
XMp1 a sense vdd vdd sg13_lv_pmos w=0.2u l=10u  $ weak, so that the trip sits low

* The weak pull-up cannot follow a fast supply ramp, so a capacitor holds
* the first stage's output at vdd while the supply comes up.
XCa  a vdd cap_cmim w=4u l=4u  $ 24 fF, ten times the node

XMn2 b a vss vss sg13_lv_nmos w=0.5u l=0.13u  $ drives XMn3 and XMp3 only
XMp2 b a vdd vdd sg13_lv_pmos w=1u l=0.13u

XMn3 trig_b b vss vss sg13_lv_nmos w=12u l=0.13u ng=2  $ about 0.6 pF of output-stage gate in 0.1 ns
XMp3 trig_b b vdd vdd sg13_lv_pmos w=4u l=0.13u        $ weak, so that XMq wins on an edge

* Thin-oxide stages see VDD up to the clamp voltage under stress. The
* models hold no oxide breakdown, so this is not checked in simulation.
* The pull-down is weak, so the clamp gate decays over tens of ns after a
* release. A strong one let the clamp relax between trigger and release
* every few ns as the zap current decayed.
XMn4 trig trig_b vss vss sg13_lv_nmos w=1u l=0.13u         $ about 40 ns on the 8 pF clamp gate
XMp4 trig trig_b vdd vdd sg13_lv_pmos w=400u l=0.13u ng=40 $ 8 pF of clamp gate to 2 V in about 0.1 ns at 3 V

* ----------------------------------------------------------------------------
* Edge trigger
* ----------------------------------------------------------------------------

* A zap lifts VDD by volts in 100 ps, far faster than the string can follow
* through its 1 MOhm node. edge is coupled up with VDD and decays in about
* 10 ns. The 100 ns power-up ramp to 1.32 V leaves edge near 0.13 V, and
* the 1 V/us trigger ramp near 10 mV. A longer time constant, or a second
* device pulling the first stage low, fired the clamp during power-up
* while the pull-ups of the chain were still below threshold.
XCy  vdd  edge cap_cmim w=16u l=16u                   $ 0.38 pF, 0.75 of edge against the XMq gates
XRy  edge vss  vss rppd w=0.5u l=35u b=0              $ 18 kOhm, 10 ns with the node capacitance
XMq  trig_b edge vss vss sg13_lv_nmos w=40u l=0.13u ng=8  $ ten times XMp3, fires at edge near 1 V

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

* The string's sense node settles in about 40 ns, longer than the edge
* pulse, and in that gap the clamp gate fell behind VDD. The edge pulse
* therefore also empties hold_b, which refills through 1 MOhm and keeps the
* first stage low for about 100 ns. hold_b sits on a capacitor to vdd, so it
* follows any supply ramp and never fires on power-up. The capacitor must be
* MIM, because a MOS gate near zero bias has too little capacitance to carry
* hold_b up a 100 ns supply ramp.
XCh  vdd    hold_b cap_cmim w=10u l=10u                  $ 150 fF, 150 ns with XRh2
XRh2 vdd    hold_b vss rppd w=0.5u l=97u b=19            $ 1 MOhm
XMe  hold_b edge   vss vss sg13_lv_nmos w=4u l=0.13u ng=1   $ empties XCh within the edge pulse
XMhp hold   hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ skewed low with XMhn
XMhn hold   hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* At fast and 85 C, XMe leaks enough to hold hold_b about 0.1 V under VDD.
* The hold stage is skewed low and XMa kept narrow, so that their leakage
* cannot pull a to half of VDD below 0.5 V of supply, where trig would pass
* VDD/2 on a slow ramp.
XMa  a      hold   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ beats XCa while VDD still rises
.ends lavis_detector
