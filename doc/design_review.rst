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
     - hbm bench on the schematic now; the drawn switch is not built yet and
       stands in the pending list

2 Checked and found sound
=========================

The same data gave closing figures for the clamp leakage (about 28 nA for
4000 um at fast and 85 C against 10 uA), the standard-cell leakage (0.47 nA a
flip-flop), the settle row's own case (a time constant of about 6 ns near
VDD), the switch resistance with the pMOS well on its source, and the CPU
time of a whole sign-off run.
