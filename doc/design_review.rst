.. ===========================================================================
.. design_review.rst  Lavis design review findings
.. ===========================================================================

==========================
Lavis design review record
==========================

1 Findings
==========

The plan was checked against the specification before design work. Each
DR finding below is a concrete case computed from the specification, the plan,
device figures read from the kit's model files, single-device operating points
in ngspice and the standard-cell Liberty files. The fix is in the plan and in
the circuits, and the last column names the bench row or test of this project
that exercises the failing case. A row that is not met yet is listed in the
pending list of the sign-off configuration with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - READY at typical with clk running: ten flip-flops clocked at 16 MHz draw
       3.3 to 4.7 uA against the 2 uA active limit.
     - serious
     - The sequencer's clock runs only in WAKE. rst_n, pd and trig clear the
       state asynchronously, so nothing needs a clock in READY or OFF.
     - supply bench, row idd_active (clk running through the whole window)
   * - DR-2
     - pd high with clk running: a latch clock gate with its enable low burns
       205 nA at 16 MHz, over the 200 nA power-down limit.
     - serious
     - One static gate at the clk port, enabled only while the clear is
       released and the state is not READY.
     - supply bench, row idd_powerdown (clk running)
   * - DR-3
     - A pd pulse of 10 to 190 ns, or a 20 ns trig glitch, restarts the switch
       ramp while the state stays READY, so ready returns with the switch open.
     - serious
     - pd and trig clear the sequencer asynchronously and release through a
       two-flop reset synchroniser, so ready returns only through WAKE and a
       fresh sw_ok.
     - wake bench, pd and trig pulses of 20, 60 and 150 ns (rows wake_time,
       wake_ron)
   * - DR-4
     - HBM at slow with the sequencer enabled: trig releases at the pulse's
       tail, en is still high, and the switch closes onto a pad one diode above
       a floating VDD, so ain reaches about 2.9 V.
     - serious
     - trig clears the sequencer, so the switch closes only after a clocked
       wake-up. The detector has hysteresis with its release above 1.45 V.
     - hbm bench, four 5 us cases from the enabled and the cleared state (row
       hbm_node_peak)
   * - DR-5
     - HBM at slow with the sampler open: the open switch's pMOS junction and
       overlap couple about half the pad swing into ain (2.1 V with a 3000 um
       clamp, 2.7 V with 2000 um).
     - serious
     - A trig-driven sg13_lv shunt from ain to vss, and a clamp of at least
       2700 um.
     - hbm bench, which prints pad_peak_v and vdd_peak_v beside node_peak_v
   * - DR-6
     - A transmission-gate sampler at slow, 1.08 V, -40 C and 0.6 V input has
       both devices below threshold, 17 kOhm in all, so the settling time
       constant is 88 ns.
     - serious
     - The converter's sampler in the benches is a bootstrapped sg13_lv nMOS
       under 200 ohm over the range at slow.
     - system bench with a step to 0.57 VDD (rows function_typical, function);
       settle bench
   * - DR-7
     - Kickback at slow: the sampler closes onto 4 pF held at VDD with pad and
       ain at 0 V, ain jumps 1 V in 0.3 ns, and a selector device fed from ain
       conducts too late, so the junction passes 0.3 V.
     - serious
     - The well is held at the highest of vdd, pad and ain, so it sits at vdd
       in operation, above every pad and CDAC level.
     - kickback bench (row kickback_forward); system bench prints
       well_forward_v
   * - DR-8
     - pd asserted at fast with pad = ain = 1.32 V: the pMOS turn-off charge
       drains a small well node by 0.8 to 2 V and forward-biases the junction.
     - serious
     - The selector's vdd leg supplies the turn-off charge with under 50 mV of
       sag. The n-well-to-substrate capacitance is in the schematic.
     - kickback bench case with pd asserted at pad = ain = VDD (row
       kickback_forward)
   * - DR-9
     - sw_ok taken at a logic threshold at slow: the nMOS gate is 160 mV short,
       so Ron is several kOhm when ready rises. The synchronisers take 187.5 ns
       each at the worst phase.
     - serious
     - Each gate driver ramps slowly and then finishes at its rail. sw_ok comes
       from the finishing stage. The wake-up budget counts 187.5 ns for each
       synchroniser.
     - wake bench, Ron with the gates frozen at the instant ready rises (rows
       wake_ron, wake_time)
   * - DR-10
     - A first detector inverter tripping at VDD/2 leaves 0.15 to 0.26 V on the
       rppd node, so 1 MOhm draws 150 to 260 nA in power-down.
     - moderate
     - The first inverter is skewed to trip near 0.5 V, so the string holds
       most of the trigger voltage and the node sits at a few mV.
     - supply bench (row idd_powerdown); trigger bench over corners and
       mismatch
   * - DR-11
     - -2 kV HBM with VDD near 0: the pad sits at -0.9 V and the nMOS switch,
       its gate on vss, pulls ain to -0.8 V.
     - moderate
     - The nMOS off-state gate is pulled to the lower of vss and pad.
     - hbm_neg bench (stretch row hbm_negative_node_min)
   * - SR-1
     - A fast, hot mismatch sample with trigger at 1.8 V and release at 1.25 V:
       a powered stress fires the clamp, VDD returns to 1.32 V above the
       release, and the clamp stays on across the supply. No row judged the
       release voltage.
     - serious
     - Project rows release and release_mismatch hold trigger.release_v to at
       least 1.45 V at every corner and over the same mismatch samples as the
       trigger.
     - trigger bench (rows release, release_mismatch)
   * - SR-2
     - Once the switch is drawn its wire loads are removed, and extraction
       does not return the n-well-to-substrate junction capacitance, so the
       well of the wide pMOS follows a fast HBM edge too easily and the 2.5 V
       row passes on an optimistic netlist.
     - serious
     - The n-well-to-substrate capacitance is a separate device element of the
       switch, sized from the well area, and stays with the extracted switch.
       It is removed only if a test extraction shows it in the netlist.
     - Cnwell (200 fF, sized from the drawn wells) sits in cells/lavis.sp beside
       the extracted switch, since the kit's extraction holds no n-well
       capacitance. Every bench of signoff/lavis.toml runs the extracted core.
   * - FR-1
     - fast, 85 C: about 0.55 uA leaked out of pad and ain, so settling at fast was 0.49 LSB, mostly static.
     - serious
     - The thin-oxide shunts, selector legs and pad-edge devices of the switch that leaked (XMsx 153 nA, XMpx 134 nA, XMxp 78 nA, XMwp 68 nA, XMsh 29 nA) moved to sg13_hv. Input leakage is now 6.9, 0.98 and 80.6 nA (tt, slow, fast, schematic), settle 0.136, 0.265 and 0.184 LSB.
     - leakage bench (project row input_leakage, at most 100 nA); settle bench
   * - FR-2
     - XCpg raised kickback_forward to 0.27 V at fast.
     - moderate
     - XMpoff is a thick 8 um device, so the gp turn-off is slow enough for the 1 kOhm source to absorb the coupled charge. kickback_forward is 0.095, 0.074 and 0.133 V on the extracted switch (tt, slow, fast).
     - kickback bench (row kickback_forward); tests/test_bench_measures.py checks its measure
   * - FR-3
     - Awake 10 ps zap at tt: nlow rose to 2.09 V with gn, so the nMOS stayed on; negative pad left nlow near -0.84 V.
     - serious
     - XMlv is 20 um with its gate on lg, pulled to vdd while powered and to a negative pad by a thick device. nlow stays under 0.22 V in the awake 10 ps case. The HBM benches print gn_rise_v for every case. The negative row still needs the isolated p-well of DR-11.
     - hbm, hbm_idle, hbm_neg, hbm_neg_idle benches (gn_rise_v)
   * - FR-4
     - Thin gates of the switch's sense and selector devices saw up to 5.8 V under the zap.
     - serious
     - Seventeen pad-facing devices moved to sg13_hv. scripts/oxide_probes.py lists every sg13_lv device of the macro and scripts/oxide_peak.py prints the worst gate-oxide voltage of each block from each case's waveforms. XMn and XMp are the listed exception (oxide_switch_v). The thin devices on vdd still see the VDD peak.
     - project rows hbm_oxide, hbm_idle_oxide, hbm_neg_oxide, hbm_neg_idle_oxide (pending); tests/test_oxide.py
   * - FR-5
     - VDD reached 4.06 V under the awake 7.5 uH zap at tt.
     - serious
     - The peak was on the plateau: the edge trigger ended before the string's static path took over. An edge hold keeps trig up for about 100 ns, and the clamp is 5400 um with 120 pF of MIM, so the edge of the zap peaks at 2.85 to 2.99 V. At slow the tail of the zap recharges the floating VDD once the detector has released, to 3.39 to 3.48 V. Not closed.
     - project rows hbm_vdd_peak, hbm_idle_vdd_peak (pending, three attempts in the design notes)
   * - FR-6
     - No HBM case zapped a powered macro in power-down or mid-wake.
     - moderate
     - Each polarity has an awake and mid-wake bench and a power-down and unpowered bench, each case with and without 7.5 uH. Each checks its state before the zap.
     - hbm, hbm_idle, hbm_neg, hbm_neg_idle benches
   * - FR-7
     - hbm_neg gave no figure at slow.
     - moderate
     - The positive HBM decks use trtol=1 and the negative ones trtol=2 (design note 24), an absolute current tolerance of 100 pA for the floating vdd, a 1 ns step behind 7.5 uH, and a power-up from 0 V. hbm_neg gave figures at every corner in the CI run of 8dc7432 (node_min -0.93 to -1.01 V, oxide 2.0 to 2.07 V). The stalls moved with small netlist changes, so each change is in the design notes. Three more benches stopped with 'timestep too small' in the CI run of 6d5fc60 or after it: trigger in 3 of 60 mismatch runs at slow (fixed with trtol=1, design notes 19), pulses at every corner once the charge tolerance was removed (trtol=1, note 20), and pulses and the start-up bench at fast on the first step after a clock edge (a 1 ns step limit, note 21, whose cause is not found).
     - hbm_neg and hbm_neg_idle benches (row hbm_neg_oxide)
   * - FR-8
     - The wake bench took 11 minutes a corner with itl4=100 chgtol=1e-16.
     - moderate
     - The bench is split into wake (release at the worst phase) and pulses (project rows pulse_wake_time and pulse_wake_ron), which takes its pd pulses and its trig pulses in two runs side by side, chosen by the rows' parameter pulse_input. itl4=100 and chgtol=1e-16 are gone from every bench. The cause the charge tolerance hid: the truncation-error test reads each charge as at least chgtol, 10 fC by default, more than the whole swing of a logic node, so it did not see a logic edge and the step grew across one until Newton failed. The clocked benches set a stricter truncation-error tolerance instead (1 in the wake, positive HBM and supply benches, 2 in pulses, start-up, leakage, trigger and the negative HBM benches), and pulses and start-up set step limits of 1 and 5 ns (design notes 20, 21 and 24). The HBM clock source stops before the zap, which cut an HBM case from about 130 s to 30 to 60 s. The CI run of 6d5fc60 took 67 minutes and that of feee3b7 41 minutes. The frozen switch copy of wake and pulses then became a second circuit of the deck, loaded after the transient; the pulses came closer; the supply bench's windows, the step limits of trigger and ron and the truncation-error tolerances of several benches were loosened where the figures held at every corner; and the project's longest runs start first (design notes 22 to 24). The CI run of 8dc7432 took 25 minutes (1473 s) on 8 cores, its benches 178 CPU-minutes, the longest run 9.6 minutes.
     - wake and pulses benches; CI time in the README
   * - FR-9
     - Power-down current at 85 C is 366 nA, mostly sequencer leakage.
     - moderate
     - A thick-oxide header (20 um, L = 0.45 um) in the gating cuts the sequencer's rail, with 4.1 pF of MIM on the rail and a discharge device in power-down. The clear is held until the rail is up, and en_sw, ready and the clock are isolated on the always-on side. Wake time with the header is 564, 754 and 438 ns (tt, slow, fast, gating extracted). Power-down current at 85 C is now 319 nA at tt, of which the detector draws 288 nA, so the stretch row waits on the detector.
     - wake bench (rail, clear release, en and ready before it); supply bench; startup bench
   * - FR-10
     - The decks' own measurements had no known-answer tests.
     - moderate
     - tests/test_bench_measures.py runs the ron, settle, kickback and system decks on ideal stand-ins in tests/cases/measures. It found that the kickback and system decks printed no figure but exited 0 on a missing node or a missing ready, and both decks now fail. The wake deck's time to ready, header turn-on, clear release and frozen-gate Ron are checked on an ideal macro whose switch conducts in proportion to its gate (1000 ohm expected at ready), and the deck fails when ready never rises. The pulses deck's worst time to ready and worst frozen-gate Ron over its three pulses are checked on two ideal macros, one with the worst delay first and the worst Ron second, the other with the worst Ron first and the worst delay last (500 ns and 2000 ohm expected in both), and the deck fails when ready never rises.
     - make check
   * - FR-11
     - This record described work done by people.
     - minor
     - The introduction says what was read and run.
     - this document
   * - FR-12
     - The hbm and trigger benches reached their operating point only through the transient fallback.
     - moderate
     - Every bench that starts powered ramps its supplies up from 0 V, since the extracted switch has no operating point at slow. The pad is held through 1 MOhm at VDD before a powered zap and at 0 V before an unpowered one, with the tester's step riding on that level. The CDAC is held cleared. Each bench prints its state before the stimulus.
     - hbm, hbm_idle, hbm_neg, hbm_neg_idle and trigger benches
   * - FR-13
     - Fast corner, 85 C, slow VDD ramp: leakage of the edge-hold stage pulled node a down and trig rose with the ramp (detector_trigger 0.307 V on the schematic).
     - serious
     - The hold stage was skewed and XMa narrowed, which gave 2.350, 2.645 and 1.938 V on the extracted detector. The hold was rebuilt for FR-16, and the same fault came back at 0.31 V through the wiring between b and trig_b. b now has 8 x 8 um of MIM to vss, which holds it low on a ramp, and detector_trigger is 2.367, 2.660 and 1.956 V on the extracted detector (design notes, section 8, note 6).
     - lavis_detector configuration (row detector_trigger)
   * - FR-14
     - Awake, tt, 7.5 uH: the pad passed vdd + 0.3 V at 0.34 ns, but XMpfin held gp towards vss until trig and ov turned on_p off at 1.54 ns, and the thick XMpx saw only 1.0 to 1.2 V of pad above vdd. ain peaked at 3.14 V.
     - serious
     - A thin pMOS sense (XMhs, 8 um at L = 0.2 um) with its gate on vdd and its source on a node that follows the pad through 600 ohm drives three inverters on vdd, independent of trig and ov. They pull XMpx's gate to vss, so the thick pull-up sees the whole pad as drive, release XMpfin (XMfpf) and take gn to nlow (XMnf). XCpg stays, so that a 10 ps zap in power-down finds gp carried up with the pad, and the pd turn-off path is unchanged. The 7.5 uH cases gave 2.20 to 2.37 V on the extracted switch with the old detector (design notes, section 4, attempt 4, which had XCpg removed); the figures of the final circuit are in the README.
     - hbm bench, project row hbm_node_peak_inductor; hbm_idle bench, project row hbm_idle_node_peak_inductor
   * - FR-15
     - Awake, tt, 1 pH: ain passed 2.5 V 20 ps after the step and peaked at 4.57 V, long before the switch could open.
     - serious
     - Not closed. The gate charge, the current and the device widths that a turn-off within 15 ps needs are worked out in the design notes (section 4), against the input leakage they would add. Attempts 4 to 6 changed the switch (a thin pad sense; two sizes of a shunt coupled to the pad's edge) and left 3.87 to 4.59 V. The row stays pending with its best figure.
     - hbm bench, project row hbm_node_peak_step and row hbm_node_peak (pending)
   * - FR-16
     - Slow: the detector released while the zap still delivered tens of mA, and the floating VDD charged past the static trigger to 3.39 V (awake) and 3.40 V (idle).
     - serious
     - Once the edge trigger has fired the chain, a 1.5 pF hold capacitor charged to VDD keeps trig_b low for about 3 us while it drains through 1 MOhm. A static trigger or release cannot charge it, so the trigger and release rows are unchanged in kind. The decoupling is 360 pF of MIM, so the edge of a 1 pH zap peaks at 2.35 to 2.45 V. The thin-oxide rows stay open at 2.46 to 2.87 V, because the worst thin devices sit across the full VDD peak or a node that lags it (design notes, section 8).
     - project rows hbm_vdd_peak, hbm_idle_vdd_peak (met), hbm_oxide, hbm_idle_oxide (pending)
   * - RV-1
     - Fast, a 10 ns VDD ramp through 1 mOhm drew 0.42 A through the clamp for about 210 ns, unseen by the start-up bench.
     - serious
     - The start-up bench prints the whole-run peaks of trig and the clamp current for both ramps, and `make ramps` sweeps ramps of 1 to 100 ns. An edge time constant of 1 ns kept the 10 ns ramp clean but let the 7.5 uH zap at slow reach 3.43 V, so the edge stays at about 3 ns and the datasheet states the fastest clean ramp (design notes, section 8, note 11).
     - startup bench (clamp_peak_short_ramp_ua, clamp_peak_long_ramp_ua); `make ramps`
   * - RV-4
     - Slow, power-down and unpowered: hbm_idle_node_peak read 2.154 V with trtol=1 and 2.390 V with trtol=2.
     - moderate
     - `make convergence` reruns the positive HBM benches with trtol=0.5 and a 1 ns step limit, and the worse of the two figures is the one signed off. On 539f219 every figure at slow agreed with the CI run's to 1 mV, since the clamp is now held through the zap's tail (design notes, section 8, note 27).
     - `make convergence`, outside CI
   * - NC-1
     - `make` on a fresh clone stopped after 2 s for want of build/lvs/lavis_detector.sp, because the bench targets depended on the sequencer netlist only.
     - serious
     - Every bench target draws the core and writes its LVS netlists first.
     - tests/test_make_targets.py (`make -n` on a fresh copy must reach the layout and LVS-netlist rules); `make` on a fresh clone
   * - RV-6
     - Slow transistors at 85 C, ain holding VDD, pad at 0 V: ready came 1090 ns after the pd release.
     - serious
     - Stronger gate ramps (XMnslow 0.3 um, XMpslow L = 1.4 um): 778 ns (CI 9571a9a).
     - wake_held bench (wake_held_time, wake_held_ron)

2 Checked and found sound
=========================

The same data gave closing figures for the clamp leakage (about 28 nA for
4000 um at fast and 85 C against 10 uA), the standard-cell leakage (0.47 nA a
flip-flop), the settle row's own case (a time constant of about 6 ns near
VDD), the switch resistance with the pMOS well on its source, and the CPU
time of a whole sign-off run.
