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

* Below about 0.5 V of supply the chain is ratioed, and on a 1 V/us ramp
* its nodes follow their capacitance more than their devices. Coupling
* through the gates of XMn3 and XMp3 and their wiring carried b to a third
* of VDD, so XMn3 pulled trig_b to half of VDD and trig passed VDD/2 near
* 0.3 V at fast. A capacitor holds b at vss while the supply comes up.
XCb  b vss cap_cmim w=12u l=12u  $ 0.22 pF, nine times the coupling onto b, for mismatch at fast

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

* A zap lifts VDD faster than the string can follow through its 1 MOhm
* node, so edge is coupled up with VDD and fires the chain through XMq.
* edge reaches about 3 ns times the slope of VDD. A 100 ns power-up ramp
* leaves it near 40 mV, while a zap behind 7.5 uH (about 1 V/ns) takes it
* past the XMq threshold within 0.7 V of its rise. A 10 ns ramp still fires
* it, because a larger time constant was needed to catch that zap at slow.
XCy  vdd  edge cap_cmim w=37u l=37u                      $ 2 pF, 0.9 of edge against the XMq gates
XRy  edge vss  vss rppd w=0.5u l=2.7u b=0                $ 1.5 kOhm, 3 ns with XCy
XMq  trig_b edge vss vss sg13_lv_nmos w=60u l=0.13u ng=12   $ 200 um took trig above VDD/2 at 0.23 V of a slow ramp at fast

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------

* The tester's current decays with 150 ns, and a release within the first
* microsecond lets the rest of the zap recharge the floating VDD past the
* static trigger. Once the edge has fired the chain, hold is charged to
* VDD and keeps trig_b and a low while it decays through XRh2, about
* 1.7 us on a supply held at 1.32 V at fast. hold sits on a capacitor to
* vss, so a supply ramp that does not fire the chain leaves it at zero.
* The charging pair conducts only with trig_b low and q low. q rises with
* a as the string fires, so a static trigger never charges hold, and it
* falls only once trig_b is high again, so the short overlap of b low and
* trig_b low at a static release does not charge it either.
XMup q      a      vdd    vdd sg13_lv_pmos w=1u l=0.13u ng=1     $ blocks the charge within 2 ns of a static trigger
XMun q      trig_b vss    vss sg13_lv_nmos w=0.15u l=4u ng=1     $ weak, q falls over about 100 ns
XCq  q      vss    cap_cmim w=10u l=10u                          $ 150 fF, holds q low against the XMt gate on a zap
XMe  hold_s trig_b vdd    vdd sg13_lv_pmos w=20u l=0.13u ng=4    $ charges XCh to VDD within a few ns
XMt  hold   q      hold_s vdd sg13_lv_pmos w=40u l=0.3u ng=8    $ long, its leakage on a static trigger held hold at 0.5 V
XCh  hold   vss    cap_cmim w=32u l=32u                          $ 1.5 pF, 1.5 us with XRh2
XRh2 hold   vss    vss rppd w=0.5u l=97u b=19                    $ 1 MOhm
XMk  trig_b hold   vss    vss sg13_lv_nmos w=12u l=0.13u ng=2    $ beats XMp3 with hold half charged, or the edge relaxes behind 7.5 uH

* XMa ends the charge, since a low raises q. It is slow, so that hold
* reaches VDD first. On a static trigger XMt leaks with VDD up to 4 V
* across it, and hold creeps to 0.1 to 0.2 V at fast, where XMa alone cut
* the release by 0.1 V. XMa is therefore driven through two inverters,
* so that holding stays at vss with hold that low. The first stage must
* trip below the hold level at which XMp3 overcomes XMk. Otherwise a rises
* while XMk still holds trig_b part way down, q sags, XMt tops hold up
* again, and on a held supply the clamp cycles without end.
XMhp hold_b  hold   vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1    $ weak, trips near a third of VDD
XMhn hold_b  hold   vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMgp holding hold_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XMgn holding hold_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMa  a       holding vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
.ends lavis_detector
