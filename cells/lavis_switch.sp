* ============================================================================
* lavis_switch.sp  Isolation switch, well selector and gate drivers
* ============================================================================

.subckt lavis_switch pad ain vdd vss en_sw trig well sw_ok

* ----------------------------------------------------------------------------
* Transmission gate
* ----------------------------------------------------------------------------

* ain sits on the inner (drain) diffusions, so it carries the smaller junction.
XMn     ain  gn   pad  vss   sg13_lv_nmos w=100u l=0.13u ng=20  $ 5 um fingers, carries the low half of the range
XMp     ain  gp   pad  well  sg13_lv_pmos w=400u l=0.13u ng=80  $ 5 um fingers, keeps Ron under 650 ohm at 0.57 V, slow

* ----------------------------------------------------------------------------
* Well selector, highest of vdd, pad and ain
* ----------------------------------------------------------------------------

* Below this point a device is sg13_hv when the pad can reach its gate, or
* can lie across its gate from vss or from a powered vdd. The rest see at
* most one pad diode drop, or vdd itself. Thick oxide also cuts the
* subthreshold leakage that the pad and ain would otherwise draw.

XMwv    well nx   vdd  well  sg13_lv_pmos w=40u  l=0.13u ng=8   $ supplies the gp turn-off charge with little sag
XMwp    well vdd  pad  well  sg13_hv_pmos w=20u  l=0.45u ng=4   $ follows a fast pad edge under stress
XMwa    well vdd  ain  well  sg13_hv_pmos w=4u   l=0.45u ng=1   $ follows ain, light load on ain

* nx rises to the higher of pad and ain once one is a threshold above vdd.
* It turns the vdd leg off and forces the pMOS off. The pull-down is long so
* that it loses.
XMxp    nx   vdd  pad  well  sg13_hv_pmos w=40u  l=0.45u ng=8   $ pad above vdd, fast enough for the gn pull-down
XMxa    nx   vdd  ain  well  sg13_hv_pmos w=2u   l=0.45u ng=1   $ ain above vdd
XMxn    nx   vdd  vss  vss   sg13_lv_nmos w=0.15u l=6u  ng=1    $ weak, holds nx at vss in operation

* ----------------------------------------------------------------------------
* Enable logic
* ----------------------------------------------------------------------------

XMeip   en_b en_sw vdd vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1   $ minimum drive, a few fF of load
XMein   en_b en_sw vss vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* on = not en_b and not trig
XMop1   on_t en_b vdd  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1   $ series pair, twice the nMOS width
XMop2   on   trig on_t vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
XMon1   on   en_b vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1   $ fast fall, starts the turn-off
XMon2   on   trig vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1

XMfip   off  on   vdd  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1
XMfin   off  on   vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1   $ rises fast to start the gn turn-off

* Overvoltage flag from nx, on vdd. Its first stage is thick oxide because
* nx carries the pad onto the gates while the output sits at vss.
XMvip   ov_b nx   vdd  vdd   sg13_hv_pmos w=0.3u l=0.45u ng=1
XMvin   ov_b nx   vss  vss   sg13_hv_nmos w=0.3u l=0.45u ng=1
XMvop   ov   ov_b vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMvon   ov   ov_b vss  vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* on_p = not off and not ov, which enables the pMOS side
XMqp1   q_t  off  vdd  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1   $ series pair, rise is not critical
XMqp2   on_p ov   q_t  vdd   sg13_lv_pmos w=2u   l=0.13u ng=1
XMqn1   on_p off  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1   $ drives Mpoff, a fast fall matters most
XMqn2   on_p ov   vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* nMOS gate driver
* ----------------------------------------------------------------------------

* Lower of vss and pad. The vss leg is wide, so that nlow stays at vss while
* a zap pulls gn down through it. Its gate lg sits at vdd and falls to the
* pad once the pad goes a threshold below vss, so that the pad leg alone
* sets nlow then, powered or not.
XMlv    nlow lg   vss  vss   sg13_lv_nmos w=20u  l=0.13u ng=4   $ sinks the gn discharge with little rise
XMlp    nlow vss  pad  vss   sg13_hv_nmos w=10u  l=0.45u ng=2   $ nlow to a negative pad
XMgu    lg   vss  vdd  vdd   sg13_lv_pmos w=0.5u l=0.5u  ng=1   $ lg to vdd, loses to XMgd
XMgd    lg   vss  pad  vss   sg13_hv_nmos w=8u   l=0.45u ng=2   $ lg to a negative pad in under 1 ns
XMnh    gn   vss  nlow vss   sg13_lv_nmos w=4u   l=0.13u ng=1   $ gn to a negative nlow, beats XMnfin

XMnoff  gn   off  nlow vss   sg13_lv_nmos w=2u   l=0.13u ng=1   $ turn-off in about 1 ns
XMnslow gn   off  vdd  vdd   sg13_lv_pmos w=0.3u l=11u  ng=1    $ 0.55 to 1.2 uA, outruns ain's fall coupled in through XMn
XMnfin  gn   fn_b vdd  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1   $ finishes gn at vdd
XMnx    gn   nx   nlow vss   sg13_hv_nmos w=20u  l=0.45u ng=4   $ beats the channel coupling that lifts gn under a zap

* gn high sense, tripping near 0.75 vdd
XMsnp   sn_b gn   vdd  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsnn   sn_b gn   vss  vss   sg13_lv_nmos w=0.15u l=4u  ng=1    $ weak, pushes the trip point up
XMsnip  sn   sn_b vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMsnin  sn   sn_b vss  vss   sg13_lv_nmos w=0.15u l=0.13u ng=1

* fn_b = not (on and sn)
XMfnp1  fn_b on   vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfnp2  fn_b sn   vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfnn1  fn_b on   fn_t vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMfnn2  fn_t sn   vss  vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* pMOS gate driver
* ----------------------------------------------------------------------------

* The off level is the well, so a pad above vdd still turns the pMOS off.
XMpoff  gp   on_p well well  sg13_hv_pmos w=8u   l=0.45u ng=2   $ turn-off in 5 ns, slow enough for the 1 kOhm source to absorb the kick
XMpslow gp   on_p vss  vss   sg13_hv_nmos w=0.6u l=1.4u ng=1    $ 4 to 11 uA, outruns ain's rise coupled in through XMp
XMpfin  gp   fp   vss  vss   sg13_hv_nmos w=8u   l=0.45u ng=2   $ holds gp against pad edges through XCpg

* Stress pull-up, gp to the pad once the sense below fires. Its gate gx sits
* at vdd in operation and falls to vss under stress, so the thick device
* sees the whole pad as overdrive instead of the pad's excess over vdd.
XMpx    gp   gx   pad  well  sg13_hv_pmos w=60u  l=0.45u ng=12  $ 1 V of gp in about 0.1 ns behind a 7.5 uH zap

* In power-down gp sits at the well, a threshold below a pad that a 10 ps
* zap lifts by 3 V before the sense above can act, and the open pMOS
* would pass that edge to ain. XCpg carries gp up with the pad edge until
* XMpx takes over.
XCpg    pad  gp   cap_cmim w=32u l=32u                          $ 1.5 pF, twice the gate's coupling to ain

* gp low sense
XMspp   sp   gp   vdd  vdd   sg13_hv_pmos w=0.3u l=1u   ng=1    $ weak, pulls the trip point down
XMspn   sp   gp   vss  vss   sg13_hv_nmos w=0.6u l=0.45u ng=1

* fp = on_p and sp
XMfpp1  fp_b on_p vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfpp2  fp_b sp   vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfpn1  fp_b on_p fp_t vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMfpn2  fp_t sp   vss  vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMfpip  fp   fp_b vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1
XMfpin  fp   fp_b vss  vss   sg13_lv_nmos w=0.15u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Finished flag
* ----------------------------------------------------------------------------

* sw_ok = not fn_b and not fp_b
XMokp1  ok_t fn_b vdd  vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1
XMokp2  sw_ok fp_b ok_t vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1
XMokn1  sw_ok fn_b vss vss   sg13_lv_nmos w=0.3u l=0.13u ng=1
XMokn2  sw_ok fp_b vss vss   sg13_lv_nmos w=0.3u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Pad over vdd sense
* ----------------------------------------------------------------------------

* A thin pMOS with its gate on vdd trips a threshold above vdd, where a
* thick one needs nearly twice that. Its source and well ps follow the pad
* through XRps, and XMpc holds ps near -0.9 V under a negative zap, so that
* the oxide sees at most about 2.2 V there. hs is clamped near 1.5 V
* because it drives thin gates. The stages below are on vdd and act
* independently of trig and ov.
XRps    pad  ps   vss  rppd w=1u l=2u b=0                        $ about 600 ohm, fast enough for a 10 ps edge
XMpc    ps   vss  vss  vss   sg13_hv_nmos w=20u  l=0.45u ng=4   $ takes the negative-zap current through XRps
XMhs    hs   vdd  ps   ps    sg13_lv_pmos w=8u   l=0.2u  ng=2   $ L = 0.2 um keeps its leakage into hs near 8 nA at fast
XMhn    hs   vdd  vss  vss   sg13_hv_nmos w=0.3u l=4u   ng=1    $ weak, holds hs at vss in operation
XMhc    hs   hs   vss  vss   sg13_hv_nmos w=10u  l=0.45u ng=2   $ holds hs under 2.2 V with the sense fully on

* ovf_b = not hs, ovf = not ovf_b, gx = not ovf
XMfbp   ovf_b hs  vdd  vdd   sg13_lv_pmos w=0.3u l=0.13u ng=1   $ weak, trips with hs near 0.5 V
XMfbn   ovf_b hs  vss  vss   sg13_lv_nmos w=1.5u l=0.13u ng=1
XMfop   ovf  ovf_b vdd vdd   sg13_lv_pmos w=6u   l=0.13u ng=1   $ drives the gx stage, XMfpf and XMnf
XMfon   ovf  ovf_b vss vss   sg13_lv_nmos w=0.5u l=0.13u ng=1
XMgxp   gx   ovf  vdd  vdd   sg13_lv_pmos w=1u   l=0.13u ng=1   $ holds XMpx off in operation
XMgxn   gx   ovf  vss  vss   sg13_lv_nmos w=8u   l=0.13u ng=2   $ pulls the 0.15 pF of XMpx's gate down in 50 ps

* Release of the finishing stages
XMfpf   fp   ovf  vss  vss   sg13_lv_nmos w=1u   l=0.13u ng=1   $ releases XMpfin, beats XMfpip
XMnf    gn   ovf  nlow vss   sg13_lv_nmos w=4u   l=0.13u ng=1   $ gn off in about 50 ps

* ----------------------------------------------------------------------------
* Stress shunt
* ----------------------------------------------------------------------------

XMsh    ain  trig vss  vss   sg13_hv_nmos w=10u  l=0.45u ng=2   $ holds ain low against the coupling of the open switch

* nx follows a pad edge within a threshold while vdd is still down, so this
* shunt acts before the detector has fired.
XMsx    ain  nx   vss  vss   sg13_hv_nmos w=40u  l=0.45u ng=8   $ sinks the switch current while the well lags the pad

* ----------------------------------------------------------------------------
* Hold capacitor
* ----------------------------------------------------------------------------

* Charge left on ain when the pMOS turns off with the sampler open would
* forward-bias its junction to the well by 0.25 V at slow. 1 pF on ain
* holds that near 0.1 V and also divides down the pad coupling under stress.
XCain   ain  vss  cap_cmim w=26u l=26u                          $ 1 pF

* ----------------------------------------------------------------------------
* Parasitics
* ----------------------------------------------------------------------------

* The wiring of the drawn switch comes from its extraction, so the cell holds
* no wire loads. The n-well-to-substrate capacitance of the well port is in
* the level above, because neither the pMOS model nor the extraction has it.

.ends lavis_switch
