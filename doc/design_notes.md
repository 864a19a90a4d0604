# Lavis design notes

Design failures met while building the first cut, with their cause and fix.
Figures come from `signoff sim` runs on the schematic unless a note says
otherwise.

## 1 Isolation switch

1. **Low-side sense inverted.** The pMOS finishing stage fired at enable and
   sw_ok never rose. Cause: the skewed sense inverter was followed by a
   second inverter that flipped its sense. Fix: the skewed inverter's output
   drives the finishing gate directly.
2. **Sense inverter skews reversed.** The nMOS sense tripped low and the pMOS
   sense high, so both finishing stages fired early. Fix: skews swapped.
3. **Charge left on ain at turn-off.** With the sampler open, the pMOS
   channel charge put 0.25 to 0.28 V of forward bias on the ain junction at
   slow. Fix: 1 pF of cap_cmim on ain and a moderate turn-off drive.
4. **Kick lifts the pMOS gate above the well.** With pd asserted and the
   sampler closing onto a CDAC held at VDD, the gate rose 0.19 to 0.21 V
   above the well. Fix: the off-level pull-up widened from 1.5 to 4 um,
   0.135 V left at fast.
5. **Pad above vdd in operation.** The pad diodes hold a driven pad near
   vdd + 0.45 V, where the ratioed pull-up lost to the finishing stage and the
   vdd leg of the well selector stayed partly on. Fix: the pad-above-vdd
   sense (nx) forces the pMOS side off and turns the vdd leg off; its input
   devices widened from 2 to 6 um and its pull-down weakened (L from 4 to 6 um).
6. **ain follows a fast pad edge.** Under a 7.5 uH HBM edge ain reached
   8.2 V, because the well lagged the pad and the wide pMOS conducted. Fix: a
   wider pad leg in the selector (5 to 20 um) and a 40 um shunt from ain to
   vss driven by nx, which acts before the detector does.
7. **Longer shunts leak more.** Shunts at L = 0.2 um leaked more than at
   0.13 um at fast and 85 C (0.51 LSB of settling error through the 1 kOhm
   source). Fix: reverted to 0.13 um.
8. **No operating point at slow with a floating CDAC.** The CDAC top plate
   floats while the sampler is open, and the operating point does not
   converge at slow. Fix: every bench holds clear_low at the start.

9. **The closed switch passes a zap edge to ain.** With the macro awake and
   no inductance in the tester, the pad rises by about 2.5 V in 10 to 15 ps.
   ain follows through an Ron C of about 50 ps, and the channel capacitance
   lifts both gates with the pad (gn from 1.2 to 2.4 V, gp from 0 to 1.9 V
   within 20 ps), so both devices stay on while trig is still low. ain
   peaked at 3.26 V. Fix: a 1.5 pF cap_cmim from pad to gp carries the pMOS
   gate up with the edge, a 40 um pMOS from the pad then holds it there while
   the pad is a threshold above vdd, nx pulls gn off through a 10 um nMOS, and
   the nx sense input widened from 6 to 24 um. The gp drivers grew for the
   extra load. The price is margin in normal operation: the capacitor kicks
   gp on every pad edge, which raised the settling error at fast from 0.28 to
   0.43 LSB and the kickback forward bias at tt from 0.115 to 0.252 V.

## 2 Detector and clamp

1. **Trigger spread too wide.** Four diodes at 1 uA a square gave 1.82 to
   2.78 V over the corners. Cause: each subthreshold drop spreads by about
   0.18 V over the corners, and the first inverter's trip adds 0.25 V. Fix:
   three diodes at 2 to 4 uA a square (W/L of 1/8) into 1 MOhm.
2. **Release too low at fast.** Shorting a diode or tripling the resistor
   while triggered gave a release of 1.24 V. Cause: the steep subthreshold
   slope of the lv pMOS, and a first-stage trip that falls with VDD. Fix: only
   0.1 MOhm is added while triggered.
3. **Clamp fired on the 100 ns power-up ramp.** The peak was 34.6 mA at fast.
   Cause: the first stage's weak pull-up lags VDD, so trig followed VDD
   between 0.5 and 0.8 V. Fix: 24 fF of cap_cmim from that output to vdd,
   which leaves a peak of 0.15 uA.
4. **Pad diodes read as resistors.** One 200 um device dropped 9 to 12 V at
   1.33 A. Cause: the kit's junction model turns linear above 2 mA a device.
   Fix: 400 units of 10 um each.

5. **VDD overshoots before the clamp conducts.** In the first cut the HBM
   zap lifted VDD to 8 to 9 V and the pad to 9 to 11 V within 0.5 ns, and ain
   peaked at 5.3 V. Cause: VDD carries only a few pF, so 1.33 A (or 0.27 A/ns
   with 7.5 uH) lifts it by volts in 100 ps, while the static string, at
   microamperes into 1 MOhm, and the inverter chain take nanoseconds to raise
   trig and charge the 8 pF clamp gate. Fix, in steps: an edge trigger of
   about 10 ns (0.38 pF of cap_cmim and 18 kOhm of rppd driving a 40 um nMOS
   on trig_b), a 400 um last-stage pMOS, and 60 pF of cap_cmim decoupling
   beside the clamp. Short runs at tt then gave VDD peaks of 3.0 to 3.3 V.
   Thick-oxide MOS decoupling was tried first and gave under 1 pF of its 10 pF
   within the first 50 ps, so MIM was used instead.
6. **Edge trigger fired on the power-up ramp.** With a longer time constant,
   or a pull-down on the first stage, the edge node sat near 0.3 V while the
   chain's pull-ups were still below threshold, and the clamp drew 120 to
   174 mA on the 100 ns ramp. Fix: a 10 ns time constant, and the edge
   trigger acts on trig_b only.

7. **Clamp relaxes in the tail of a zap.** With a strong pull-down on the
   clamp gate the clamp cycled between trigger and release every few ns as
   the zap current decayed, and the edge trigger sustained a ringing of about
   1.8 ns. Fix: the last-stage nMOS cut from 40 to 1 um, so the 8 pF clamp
   gate decays over about 40 ns after a release. It costs about 30 mV of
   release on the 1 V/us ramp.

## 3 Benches

1. **Short trig pulses from the detector.** Lifting the detector's sense node
   for 20 ns gave a trig pulse of about 280 ns, because the detector's own
   release takes about 250 ns. Fix: the wake bench overpowers the trig_b
   driver with a bench nMOS for the length of the pulse.
2. **HBM tester relays.** The operating point did not converge with a tester
   relay off at 1e12 ohm and 2 kV on the capacitor, a relay off at 1e9 ohm fed
   the pad about 2 uA before the zap, and a relay in series with a resistor
   left a node without capacitance that stalled the time step. Fix: the
   charged 100 pF is replaced by its equivalent, an uncharged 100 pF in series
   with a step of the zap voltage, and the supply relay is one conductance
   that falls to zero in 1 ns.
3. **Time step too small in the zap's tail.** With the kit's MOS models the
   transient stopped 1.4 us after the zap, while the clamp switched in the
   decaying current. Fix: the HBM decks tighten the truncation error
   tolerance of their own transients.
4. **Time step too small in the wake bench.** At fast the transient stopped
   at the start of the 150 ns pd pulse, whatever the truncation tolerance,
   relative tolerance, gmin or integration order, once the CDAC was held
   cleared. Fix: the wake bench raises the iteration limit of a time point to
   100 and tightens the charge tolerance to 1e-16, which doubles its CPU
   time.
5. **Floating CDAC at slow.** The wake bench left the CDAC top plate floating
   behind the open sampler, and its operating point failed at slow. Fix: the
   wake and supply benches hold the CDAC cleared.
6. **A failed measure keeps its old value.** A wake run whose transient
   stopped early reported a negative wake-up time for its last release,
   because the measure kept the previous instant. Fix: every long bench
   checks that its transient reached its stop time, and the wake bench
   checks each instant against its release.

## 4 Open rows

The HBM row (ain at most 2.5 V) is not met yet. Each attempt below was run
at tt, and the figure is the ain peak in the case that starts awake with no
inductance in the tester, the worst of the four. Attempt 1 comes from the
whole HBM bench, whose tail aborted after the peak. Attempt 2 comes from a
copy of the bench that covered only the first 30 to 60 ns after the zap.
Attempt 3 comes from the sign-off run of the whole bench.

| Attempt | Change | ain peak |
|---|---|---|
| 1 | First cut, static detector only | 5.32 V |
| 2 | Edge trigger, 400 um last stage, 60 pF of decoupling | 3.26 V |
| 3 | Switch opens on the pad edge (pad-to-gp capacitor, nx pulls gn off) | 2.72 V |

Attempt 3 gives 2.05 V at slow and 3.08 V at fast in the same case, and the
cases with the standard's 7.5 uH stay under 2.0 V at every corner. The pad
rises by volts in about 10 ps in that case, faster than the closed switch
can open, so ain follows it through the switch for about 60 ps. A larger
hold capacitor on ain (2 pF) was tried once and stopped the bench with
'timestep too small' during the wake-up, so its figure is not known.

Attempts 1 to 3 ran with the pad left where a failed operating point put
it. Since then the pad sits at VDD before a powered zap, the switch's
pad-facing devices are thick oxide and the core runs extracted, and the
awake 1 pH case read 4.26 to 4.70 V over the corners in the CI run of
29c2741, with the 7.5 uH case at 2.5 to 3.1 V. Attempts 4 to 6 each
changed the switch's stress path. The figures are the ain peaks of the
awake and mid-wake cases behind each network.

| Attempt | Commit | Change | Netlist | 7.5 uH, awake / mid-wake | 1 pH, awake / mid-wake |
|---|---|---|---|---|---|
| 4 | 9876f0c | Thin pad-over-vdd sense (XMhs) that pulls XMpx's gate to vss, releases XMpfin and takes gn off, independent of trig and ov; XCpg removed | extracted, old detector | tt 2.304 / 2.303, slow 2.238 / 2.195, fast 2.372 / 2.370 V | tt 4.429 / 4.430, slow 4.235 / 4.072, fast 4.587 / 4.589 V |
| 5 | not kept | Attempt 4 with an edge shunt: 1.5 pF of MIM from the pad to a node kick, about 60 ohm of rppd from kick to vss, and a 200 um thick nMOS from ain to vss on kick | schematic, tt only | 2.21 / 2.21 V | 4.00 / 4.00 V |
| 6 | not kept | As 5 with 3 pF, about 26 ohm and 300 um | schematic, tt only | 2.22 / 2.22 V | 3.87 / 3.87 V |

Attempts 5 and 6 ran in scratch copies of the hbm deck at tt only, and
were not run at slow or fast. Neither was kept: each added 1.5 to 3 pF on
the pad and the junction of a 200 to 300 um shunt on ain for 0.4 to
0.55 V of gain, and kick reached only 1.56 and 1.59 V, because the shunt's
own gate, with its Miller capacitance, takes most of the coupled charge.
The final switch is attempt 4 with XCpg kept beside the sense (section 8,
note 22), and its figures with the final detector are in the README.

Turning the pMOS off before ain passes 2.5 V behind 1 pH is out of reach
for this switch, for the following reasons, worked from the drawn sizes.
The pad passes vdd + 0.3 V 4 ps after the step and ain passes 2.5 V at
18 ps (attempt 4, extracted, tt). To stop the pMOS in time its gate must
rise by about 1 V with respect to the pad within about 15 ps. The gate
holds about 1 pF (2.5 pF with XCpg), so that is 1 pC, or about 67 mA for
15 ps (170 mA with XCpg). A thin pMOS gives 0.76 mA/um at 1.5 V of drive
and 1.5 V across it, and a thick one 29 uA/um (DC, tt), so the pull-up
would need about 90 um of thin pMOS with its source on the pad, already
conducting when the step arrives. Such a device leaks 4.3 nA/um at fast
and 85 C (1.0 nA/um at L = 0.2 um), 90 to 390 nA into the pad against the
input_leakage row's 100 nA, of which 80 nA are already used, and its own
gate of about 0.2 pF would need 40 mA within 5 ps. The zap's 1.33 A flows
into the pad diodes and the clamp, and the switch carries only
(pad - ain)/Ron of it, so no stress current is at hand to move the gate.
A shunt that divides ain against the switch's Ron (30 to 50 ohm under
stress) must hold about that resistance for 150 ps, which takes 200 to
300 um of thick nMOS, and attempts 5 and 6 show that a capacitor from the
pad cannot turn such a shunt on hard enough. The drawn chain now reaches
its end in about 140 ps: hs passes 1 V at 48 ps, ovf rises at 79 ps, gx
is low at 137 ps and ain peaks at 162 ps. The cases behind the
standard's 7.5 uH, whose edge takes nanoseconds, are met.

## 5 Second round

1. **Bench pad level.** The HBM benches had no DC path on the pad, so the
   pad started wherever the transient fallback left it. Fix: 1 MOhm to VDD
   before a powered zap and to 0 V before an unpowered one.
2. **Oxide probes as behavioural sources.** Nested abs and max sources
   stopped the HBM transient with 'timestep too small' on their own nodes.
   Fix: the benches write waveforms and scripts/oxide_peak.py computes the
   figure afterwards.
3. **HBM wake-up with the pad at VDD.** The awake cases stopped at 420 to
   460 ns with the default and with trtol=3. Fix: trtol=1, at about 1.7
   times the CPU time.
4. **Thick-oxide pad sense is late.** With the pad-facing devices on
   sg13_hv, the awake 10 ps case gave 4.5 to 5.0 V on ain at tt; wider hv
   devices, a coupled shunt and a filtered gate supply did not help.
5. **VDD plateau under the zap.** The edge trigger ended 34 ns before the
   static string fired. Fix: an edge hold of 100 to 200 ns. A MOS hold
   capacitor fired the clamp on the power-up ramp, so it is MIM.
6. **Drawn detector release.** Wiring on node a lowered the extracted
   release at fast to 1.43 V, under the 1.45 V row, so the detector runs as
   its schematic in the macro benches.
7. **Leakage bench clock.** Gating the clock with ready raced the edge that
   raises ready. Fix: a fixed clock enable in the low phase.

## 6 Third round

1. **VDD at the edge of a zap.** With 60 pF and 3600 um of clamp, VDD
   reached 3.25 to 3.41 V over the corners at the edge of the zap without
   inductance. Fix: 5400 um of clamp and 120 pF of MIM. On the schematic
   that edge now peaks at 2.85 to 2.99 V.
2. **VDD in the tail of a zap.** Once the detector releases, with VDD near
   0.8 V, the rest of the zap's current charges the floating VDD again
   until the string fires at its static trigger (2.6 V at slow), and the
   string reacts late to a ramp of 0.05 to 0.1 V/ns. VDD then overshoots
   to 3.44 to 3.48 V at slow in the idle and awake cases. A copy of the
   pad diodes, clamp and detector with 240 pF of decoupling still gave
   3.1 V at tt in the tail. Not fixed. It also bounds the thin-oxide rows,
   because every thin device on vdd sees this peak, and the detector's
   static trigger may lie anywhere up to 3.0 V.
3. **Clock source in the HBM tail.** Two thirds of the time points of the
   5 us after a zap were spent restarting the time step at the corners of
   the clock source, which ran on while the gate held clk low. Fix: the
   source stops after its last cycle before the zap. An HBM case takes 30
   to 60 s instead of about 130 s.
4. **Floating VDD in the negative zap.** With the decoupling doubled,
   hbm_neg stopped with 'timestep too small' at vdd, 1.2 to 1.3 us after
   the zap, at every corner. Plain capacitors in place of the MIM instances
   (whose model holds a 55 mOhm series resistor) ran through, and so did
   an absolute current tolerance of 100 pA, while a shunt on every node,
   a larger gmin, a smaller trtol and the MIM turned round did not. The
   HBM benches use abstol=1e-10. After the power-up change below, hbm_neg
   gave figures at every corner.
5. **Extracted switch without an operating point.** Extraction gives XMp
   and XMn as 100 separate fingers, and at slow the powered macro had no
   operating point (leakage, wake, pulses, the HBM benches). Fix: every
   bench that starts powered ramps its supplies up from 0 V. In the HBM
   benches the tester's step rides on the pad's level through the ramp,
   so that the 100 pF holds no charge before the zap.
6. **Well-on-pad fault with the extracted switch.** The fault patched only
   the switch's schematic, which the macro no longer simulates. Fix: it
   patches the layout as well, and LVS of the patched copy matches.
7. **Drawn detector release.** See 5.6. The devices on node a went to the
   first row, the string was reversed, the sense track fell from 76 to
   24 um, and XMp1 went from 0.15 to 0.2 um. The extracted release is now
   at least 1.526 V over 20 samples at fast. Dropping the 5 fF string-well
   capacitors moved the trigger by 5 mV, so the string wells are ports and
   cells/lavis.sp carries 17 fF on each, sized from the drawn wells.
8. **Detector trig on a slow ramp at low supply.** At fast and 85 C the
   leakage of XMe and the 2 um XMa pulled node a down below 0.5 V of
   supply, and trig rose with the ramp (detector_trigger 0.307 V on the
   schematic). Fix: a skewed hold stage (XMhp 0.3 um, XMhn 1 um) and a
   0.5 um XMa.
9. **Switch wiring on the weak gp sense.** The first switch drawing put
   67 fF on sp, and sw_ok rose at 724 ns at slow instead of 443 ns. Fix:
   placement, with the logic in one row and the sense nodes on the top
   tracks (sp 6 fF, sw_ok at 512 ns).
10. **Sequencer header.** The rail sense first pulsed hold_n when pd fell,
    the floating rail had no operating point at slow, and clock edges
    stopped the transient with 'timestep too small' at the default charge
    tolerance. Fixes: rail_low is a NAND with pd_b, a discharge device
    holds the rail at vss in power-down, and the clocked benches set
    chgtol=1e-16. ready followed a 10 ns power-up ramp through a NOR, so it
    is now a NAND3 and an inverter. The drawn clock tracks took 1.6 uA in
    READY until the gating also stopped the clock there.
11. **Stop delay after the gating was drawn.** trig_b to en_sw took 1.13 ns
    at tt through the NAND3 and its wiring. Fix: wider en_n pull-ups.
12. **Gate strap notch.** The lower strap of XMp and XMn stopped 0.04 um
    short of the last finger (Gat.b). Fix: the strap runs to the last
    finger.
13. **Kickback bench's last case.** It allowed 440 ns of wake-up after the
    release, and at slow with the drawn switch sw_ok was still low. Fix:
    the case starts 700 ns after the release.
14. **Leakage bench clock gate.** The bench's AND gate that stopped the
    clock had a stack node held only by leakage, where the time step
    stalled at fast. Fix: the clock source counts its own cycles.
15. **Start-up bench cost.** The slow ramp of 100 us ran at the 2 ns
    default step limit, about 19 minutes at fast, and summed ten of the
    clamp's fifteen instances. Fix: a 10 us ramp with a 20 ns step limit,
    and every instance in the sum.
16. **Frozen copy in the wake bench.** Once the bench ramped its supplies
    from 0 V, the DC sweep of the frozen switch copy took the copy's supply
    at its time-zero value of 0 V. The copy's selector then drove the ain
    shunt, and the CI run read 998 to 64280 ohm. Fix: the copy's supply
    keeps VDD as its DC value (502 ohm at slow, 11.7 ohm at fast).
17. **HBM edge and tolerances after the header.** With chgtol=1e-16 the
    10 ps zap stopped on its first time point at fast, and the slow corner
    ran five times longer. Behind 7.5 uH, steps of 10 and 100 ps stopped
    the unpowered case at fast as well. Fix: no charge tolerance in the HBM
    benches, and a 1 ns step behind 7.5 uH, where the current rises with a
    time constant of 5 ns anyway. In power-down the sequencer's en floats
    once its rail is cut (0.15 V), so the bench checks en_sw instead.
18. **Clamp current in the trigger and clamp benches.** Both benches
    summed the drain currents of XM0 to XM9, ten of the clamp's fifteen
    devices (the start-up bench had the same fault, note 15). The clamp
    figures read two thirds of the true current, and the trigger was read
    where the clamp drew 1.5 mA instead of 1 mA. Fix: both benches sum all
    fifteen, and tests/test_bench_probes.py checks that every bench that
    sums the clamp names each of its devices.
19. **Trigger bench under mismatch.** In the CI run of 6d5fc60, samples 1
    and 2 at slow stopped with 'timestep too small' at vdd, 0.92 us into
    the ramp, at the same instant whatever the relative and absolute
    tolerances, gmin or rshunt. There VDD is near 0.92 V and the
    sequencer's release synchroniser settles as its clear falls with the
    supply. Fix: the bench sets trtol=1, as the HBM benches do (about 46 s
    a run); samples 1 and 2 at slow then give 2.663 to 2.680 V and release
    at 2.406 to 2.424 V (signoff sim --samples 3, extracted core).
20. **Charge tolerance removed from the clocked benches.** The wake,
    pulses, leakage, start-up and supply benches set chgtol=1e-16, which
    made the wake bench take 6 minutes a corner. Without it the wake bench
    gave the same figures at tt (626.2 ns, 29.8 ohm) in 2.6 minutes, but
    the pulses bench then stopped at every corner. The truncation-error
    test reads each charge as at least chgtol, 10 fC by default, which is
    more than the whole swing of a logic node of a few fF, so the step
    grew across sw_ok's edge into the synchroniser to 0.7 ns until Newton
    failed. Fix: trtol=1 in the five benches, as in the HBM benches. A
    looser relative tolerance (1e-3) would have cut the wake bench to a
    third of its time, but it stopped at the first clock edge after the
    release, so the global 1e-4 stays.
21. **Stops at a clock edge at fast.** With trtol=1 the pulses bench at
    fast and the start-up bench's 10 us ramp at fast still stopped with
    'timestep too small' on the first step after a clock edge's
    breakpoint, during a wake-up. ngspice names the first node of the
    netlist that failed its convergence test, the bench clock buffer's
    inner node, and the buffer alone with the same source and corner runs
    through, so the failing device is not known. The stop came at the
    same instant with gmin at 1e-15, vntol at 1e-5, reltol at 1e-3 and the
    integration order at 2; with a step limit of 1 or 5 ns the run went
    through. Fix: a 1 ns step limit in the pulses bench and in both
    start-up cases. The pulses bench is also split by the input it
    pulses (pd or trig, a parameter of the rows), so its two halves run
    side by side and each is 7 us long.
22. **CI time.** The CI run of 6d5fc60 took 67 minutes against the 30
    planned. Timed one bench at a time with `signoff sim` at tt, eight
    side by side, a whole-macro run costs about a minute a simulated
    microsecond, and the step count, not the step limit, sets it in the
    clocked benches: the sequencer's edges take a few hundred steps a
    clock period. Where a step limit ruled, it was raised and the figure
    compared: trigger from 2 to 10 ns (trigger and release moved by less
    than 1 mV, all 63 runs gave both figures), system from 0.2 to 1 ns
    (worst error moved by less than 0.002 LSB at each corner; at 2 ns the
    run at slow stopped with 'timestep too small' as sw_ok rose, the same
    edge as in note 20), ron from
    0.5 to 2 ns (51.47 to 51.62 ohm at tt, 444.9 to 446.4 ohm at slow).
    The pulses bench's pulses come 20 clock periods apart instead of 24,
    which cuts each run from 7 to 6 us. The frozen switch copy in the wake
    and pulses benches costs a quarter of their time (3676 against 2792
    equations) and stays, since the frozen-gate Ron needs it.
23. **CI time, second cut.** Timed by hand at tt on the pulses bench with
    pd pulses (ngspice alone, one thread, five runs side by side): 660 s
    as it stood, 502 s without the frozen switch copy and 534 s with a
    truncation-error tolerance of 3. With 3 the trig pulses stopped with
    'timestep too small' at slow and at fast (signoff sim), so the
    tolerance stays at 1. The first wake-up now starts 4 clock periods in
    instead of 16, which cuts each run from 6 to 5.25 us (pd pulses at
    slow and fast gave the figures of the longer run, 840.8 and 669.7 ns).
    The start-up bench's step limit went from 1 to 5 ns, where note 21
    found it runs through: all three corners gave the figures of the 1 ns
    limit to 0.1 ns (816.5 ns at slow) and tt and fast ran in 3 to 4.5
    minutes instead of about 8. The project's tests run beside the
    sign-off instead of before it.
24. **CI time, third cut.** The CI run of feee3b7 took 2437 s (41
    minutes). From the times of its run folders, its benches took 304
    CPU-minutes on 8 cores: pulses 90, trigger 33, hbm 31, ron 30, hbm_neg
    26, startup 21, supply 16, system 16, wake 13, hbm_idle 11, leakage 8,
    hbm_neg_idle 6, the rest 6. signoff starts the runs in the order of the
    rows that need them, the specification's first, so pulses started at
    22 minutes and ended the run. ngspice's own count for the wake bench at
    tt gives 89 percent of the time to device evaluation, over 667
    transistors in the macro, half of them in the sequencer. An awake HBM
    case at tt took 112 s when stopped 0.3 us after the zap and 119 s over
    the whole 5 us after it, so its time goes to the wake-up before the
    zap, while the sequencer is clocked. Changes, each
    compared bench by bench with `signoff sim` on the extracted core:
    - The frozen switch copy of the wake and pulses benches is a second
      circuit of the same deck, selected by a parameter and loaded after
      the transient, so the transient no longer evaluates it and the DC
      sweeps no longer evaluate the macro (24 percent of the pulses bench's
      time). The wake figures at every corner are unchanged to the last
      printed digit.
    - The pulses end 18 and 19 clock periods apart instead of 20, the first
      3 periods earlier, and the run ends 18 periods after the last pulse
      (4.75 us instead of 5.25 us); each pulse still starts 40 ns or more
      after a wake-up of the whole 1000 ns would end.
    - Truncation-error tolerance: 2 instead of 1 in the pulses bench (17
      percent fewer Newton iterations at tt, the same figures at every
      corner). The wake bench at the default took 37 percent fewer and gave
      the same figures at tt, slow and fast to 0.01 ns and 0.01 ohm, but
      `make crossings` on 1c67310 stopped it with 'timestep too small' at
      slow_high and slow_rc_fast, where 1 runs through, so it keeps 1. At
      the default the start-up bench stopped at slow and the leakage bench
      at tt and slow, and the supply bench's power-down current read 5
      percent lower, so they keep a stricter one as well: 2 in start-up,
      leakage, trigger (all 63 runs) and the
      two negative HBM benches, which gave their figures of 1 to 0.2 mV, and
      1 in the supply bench. In the two positive HBM benches 2 moved the
      VDD peak at slow from 3.393 to 3.339 V and the power-down cases'
      protected-node peak at slow from 2.154 to 2.390 V: the tail of the
      zap, where the detector releases and fires again, depends on the step
      control, so they keep 1.
    - The supply bench averages 1 us windows, power-down from 1 us and
      active 1 us after the pd release, instead of 2 us windows from 2 us,
      and stops at 4 us instead of 8 us. At tt the power-down current reads
      58.1 nA instead of 56.4 nA and the active current 0.0641 uA instead of
      0.0638 uA, as the leakage still settles; 85 C reads 319.7 nA against
      318.1 nA.
    - The trigger bench's step limit went from 10 to 50 ns. Over the 63
      nominal and mismatch runs every run gave both figures, and the worst
      were 2.6850 V (trigger, slow, sample 19) and 1.5379 V (release, fast,
      sample 4), as before.
    - The ron bench's step limit went from 2 to 5 ns (15 percent less CPU
      time; 51.67 against 51.62 ohm at tt, 446.3 against 446.4 ohm at
      slow). All 63 runs gave a figure, the worst 454.7 ohm (slow, sample
      4).
    - The project's rows that need the longest runs, pulses and start-up,
      come first among the project's rows.
    Tried and not kept: gating the pulses bench's clock with ready (5
    percent less time, as the source's breakpoints stay), a clock from a
    behavioural source without breakpoints (no faster), stopping the HBM
    clock source at 1.25 us in the awake case (no faster), the KLU solver
    (5 percent), a ron bench test current of 10 ns per point instead of 20
    ns (Ron read 7 percent low, as ain had not settled), a relative
    tolerance of 3e-4 (the trig pulses at slow and three HBM runs stopped
    with 'timestep too small'; the wake bench ran through with the same
    figures) and a truncation-error tolerance of 3 in the pulses bench (the
    trig pulses stopped at slow and at fast).

## 7 Model, sequencer flow and plots

1. **Detector release at the crossing fast_rc_slow.** `make crossings` on
   1c67310 gave 1.42 V against 1.45 V. Two changes were tried with
   `signoff sim crossings/lavis.toml trigger` on the drawn detector. The
   hysteresis resistor XRh at 0.05 instead of 0.1 MOhm raised the release
   there to 1.452 V (trigger 1.86 to 2.75 V over the crossings), and with
   XMp1 at 0.3 instead of 0.2 um as well to 1.599 V (trigger 1.96 to 2.83
   V). Both moved the power-down HBM cases at slow (`signoff sim
   signoff/lavis.toml hbm_idle --corner slow`): the protected-node peak
   went from 2.15 V to 3.46 V with XRh alone and to 2.69 V with both, and
   the VDD peak to 3.06 and 3.55 V. The cause in the zap's tail was not
   traced. Neither change was kept, and the crossing stays listed.
2. **Power grid on a small core.** The platform's grid stopped with
   PDN-0185 on a sequencer core of 50 or 55 um. Fix: a 60 um core in a
   100 um die.
3. **Kept clock gate without supplies.** global_connect skips a
   do-not-touch instance (ODB-0383), so the clock gate lost VDD and VSS.
   Fix: it is released while the grid connects the supplies, then held
   again.
4. **Slack per corner.** This OpenROAD's report_worst_slack takes no
   corner. Fix: report_checks with -scenes for each corner, and the worst
   of the two is printed.
5. **Stale flow stage.** A failed stage leaves its log, and a rerun in
   place skipped that stage. Fix: route.sh starts from an empty
   build/flow.
6. **Kit cell models in Icarus.** Icarus 13 rejects the models' ifnone
   edge-sensitive paths, and its $isunknown of a concatenation is wrong.
   Fix: the logic bench writes a copy of the models without those paths
   (every path delay in them is zero) into its run folder, and the
   testbenches test for unknowns by parity.
7. **Plot outputs.** The ron bench kept only the highest dV/dI, and the
   wake bench saved no sw_ok. Fix: the ron bench writes each point to
   ron_curve.txt and the wake bench saves sw_ok, and their figures at
   every corner are unchanged (`signoff sim`, extracted core).
8. **Ron bench read low.** The model bench's table, with each level held
   for 60 ns, gave 56.3 ohm at tt and 1.08 V against 51.7 ohm from the ron
   bench. Cause: the ron bench's 1 kOhm source let the pad move 20 mV at
   each reversal of the test current, still settling into the pad and ain
   capacitance (about 6.7 pF, 7 ns) when each 10 ns half was read. Fix: a
   100 ohm source in the ron bench, the switch's own Ron bench and the
   model's table run, since the source does not enter dV/dI across the
   switch. The ron bench then read 57.0, 509 and 22.2 ohm at tt, slow and
   fast (`signoff sim`, VDD = 1.08 V, extracted core) against 51.7, 446
   and 20.3 ohm, and the drawn switch alone 504.5 ohm at slow against
   446.5 ohm. 509 ohm agrees with the frozen-gate Ron at ready at slow
   (502 ohm), which is a DC sweep.
9. **Wake bench not at the worst phase.** The gating releases the
   sequencer's clear 30, 59 and 22 ns after pd at tt, slow and fast, once
   the header has brought up its rail. A clear released while clk is high
   gives an early edge, which the synchroniser counts, and one released
   just after clk falls loses it. The model bench sweeps 64 phases: 623,
   901 and 615 ns at worst, against 626, 879 and 563 ns from the wake
   bench's single phase. Fix: the project row model_wake_time holds the
   model's worst phase to 1000 ns at every corner, and the wake bench says
   which phase it takes.
10. **Model's capacitance split at fast.** In power-down the pad leakage
    changes with the pad's level (0.9 uA at VDD, 0.49 uA 20 mV lower), so
    one baseline gave a negative ain capacitance. Fix: each step's charge
    is taken against the current at the end of its own window.
11. **en to sw_ok depends on the pad's history.** At fast it took 267 ns
    with the pad at VDD, 309 ns with the pad stepped to 0.57 VDD at the pd
    release, and 285 ns with the pad at 0.57 VDD from power-up. Fix: the
    model's block run follows the wake bench's conditions.
12. **Early gated-clock edge in the model.** The first model read one
    period long at fast. Fix: the model clocks its sequencer from clk and
    the clear and not READY, as the RTL's gate does.
13. **Icarus 13 and the model.** Icarus cannot pass a value into an
    instance's string-typed parameter, and its case statement on strings
    misbehaves, so TABLE is an untyped parameter and the keys are compared
    with if and else. With a fixed 10 ps step the model's run took 7.6
    minutes, and with updates at every input event and every STEP_NS while
    ain moves it takes about 9 s.
14. **One pole under-reads settling at fast.** The model gives 0.111 LSB at
    fast against 0.178 LSB from the settle bench. The pad-to-gp capacitor
    (design review FR-2) kicks gp at the step and adds a slower tail that
    one pole does not have. Not fixed, and stated in the datasheet as a
    limit of the model.
15. **Fault builds at once.** With three planted faults that redraw the
    core, a fault's `make layout` stopped with 'the kit has no PCell pmos'.
    Cause: the kit's PCell library writes a preprocessed module into the
    temporary folder under a fixed name and deletes it once loaded, so
    concurrent layout runs raced on that file. Fix: each layout run gets a
    temporary folder of its own (TMPDIR).

## 8 Isolation while powered

Figures in this section come from `signoff sim` runs on the extracted core
unless a note says schematic or scratch. A scratch run is a copy of a
bench deck, kept outside the project, that runs one HBM case with plain
ngspice.

1. **Detector hold relaxed in the zap's tail.** The old hold refilled in
   about 55 ns at slow, so the clamp released, VDD jumped, the edge trigger
   fired again, and the cycle repeated until the last release left the
   static string to catch VDD at 2.88 V. Fix: a hold capacitor to vss
   (XCh, 1.5 pF), charged once the chain has fired and drained through
   1 MOhm, which keeps the clamp on for about 3 us.
2. **Edge-gated hold charge too weak.** With the hold charged through a
   device gated by edge, even in a stack with trig, a 1 to 3 pF hold node
   was never charged at slow behind 1 pH, and VDD reached 4 to 5 V
   (schematic, scratch). Fix: the hold charges through a pMOS pair gated
   by trig_b and by the qualifier q.
3. **Qualifier coupled up on the zap edge.** q rose to 1.3 V through the
   gate of XMt and stopped the charge. Fix: XCq, 150 fF to vss.
4. **Static release glitch.** For about 1 ns at a static release b is low
   while trig_b is still low, which would charge the hold. Fix: q falls
   only through a weak nMOS gated by trig_b, and rises fast with a, so a
   static trigger or release never charges the hold.
5. **Release at fast.** XMt leaks with up to 4 V across it while a static
   trigger holds, and the hold crept to 0.1 V, which cut the release at
   fast to 1.37 to 1.40 V. Fix: XMt at L = 0.3 um and a skewed inverter
   pair (hold_b, holding) between the hold and XMa, so that a creeping
   hold no longer reaches XMa. Release at fast is 1.523 V, and 1.484 V in
   the lowest of 20 mismatch samples.
6. **Drawn detector triggered at 0.31 V of a ramp at fast.** Below about
   0.5 V of a 1 V/us ramp the chain's nodes follow their capacitance more
   than their devices. b rode at a third of VDD through its wiring to
   trig_b, and at 0.3 V XMn3 and XMq sank 290 nA against 220 nA from XMp3,
   so trig followed the supply. Pull-down width alone did not mend it
   (XMq at 40 um gave 0.330 V, XMq removed 0.382 V). Fix: XCb, 8 x 8 um of
   MIM from b to vss, which holds b low on a ramp. detector_trigger is
   2.367, 2.660 and 1.956 V on the extracted detector.
7. **Edge relaxed behind 7.5 uH at slow.** XMq pulled trig_b only to
   about 1.2 V against XMp3, the hold took a small charge in each short
   pulse, and VDD reached 2.93 V 17 ns after the zap. Fix: XMk, the hold's
   pull-down on trig_b, at 12 um.
8. **Clamp held on a held supply.** With the first hold inverter tripping
   near VDD/2, XMa let a rise while XMk still held trig_b low, q sagged and
   XMt topped the hold up again, so after a 1 ns power-up at fast the
   clamp still drew 0.42 A 6 us later. Fix: the first hold inverter trips
   near a third of VDD, and the clamp releases about 1.7 us after the ramp.
9. **Contact bars in the grown detector.** Some tie contact centres fell
   on the half grid, were drawn 0.160 x 0.165 um and read as contact bars
   (CntB.a1, CntB.b2). Fix: the layout script snaps each contact's centre
   before it draws the contact.
10. **Edge of a 1 pH zap.** With 120 pF of decoupling VDD reached 2.85 to
    2.99 V at the edge, and with 240 pF still 2.47 V at fast; a 7920 um
    clamp with 240 pF gave 2.45 V (schematic, scratch). Fix: 360 pF of
    MIM (24 plates, 0.24 mm2), and an edge coupling of 2 pF through
    1.5 kOhm, which makes edge follow 0.9 of the zap's step. The edge
    needs about 0.6 V of VDD rise before XMq turns on, and VDD peaks at
    2.35 to 2.45 V over the corners.
11. **Power-up against the zap.** An edge time constant of about 1 ns
    kept a 10 ns power-up ramp at fast to 30 uA but let the 7.5 uH zap at
    slow, whose VDD slope starts near zero, reach 3.43 V before the static
    string fired. About 3 ns catches the zap and keeps ramps of 10 ns at tt
    and slow and of 30 ns at fast under 10 uA, while 1 and 3 ns ramps fire
    the clamp at every corner (scratch runs of the whole macro through
    1 mOhm). No edge time constant was found that serves both, so the
    datasheet states the fastest clean ramp.
12. **Step control in ngspice.** `reset` puts back the deck's `.option`
    values, so an option set before a reset is lost. The HBM decks set
    their truncation-error tolerance after each reset.
13. **Rows read as unfinished.** `signoff sim` exits non-zero when a row
    is missed, so `make crossings` reported benches that had finished as
    unfinished. The crossing, convergence and ramp targets now judge a run
    by whether it printed its figures.
14. **Bench targets on a fresh clone.** The bench targets depended on the
    sequencer netlist only, while the benches simulate the extracted core,
    so `make` stopped for want of build/lvs/lavis_detector.sp. Fix: every
    bench target draws the core and writes its LVS netlists first, and
    tests/test_make_targets.py checks the order with `make -n` on a fresh
    copy.
15. **Pad-over-vdd sense from the well.** A thin pMOS sense with its
    source on the well did not move: XMwv (40 um, gate nx) pins the well
    to vdd until nx rises, and 0.5 ns into the 7.5 uH zap the pad was
    0.63 V above vdd and the well 0.04 V (schematic, scratch). Fix: the
    sense's source and well (ps) follow the pad through about 600 ohm of
    rppd, and a thick nMOS diode (XMpc) holds ps near -0.9 V under a
    negative zap, so the sense's oxide sees at most about 2.2 V there.
16. **Sense gated from lg.** With the sense's gate on lg (vdd, or a
    negative pad) its own gate capacitance lifted lg, and behind 1 pH lg
    lagged vdd, which left 2.8 V across the thin oxide. Fix: gate on vdd.
17. **Thin diode stack on hs.** Two thin diodes in series as the clamp of
    hs left a middle node held only by leakage, and runs stopped with
    'timestep too small' at vdd after clock edges. Fix: one thick diode
    (XMhc). The same stop came with some other sizings at 504 to 646 ns
    and moved with small size changes (scratch runs), so the HBM benches
    may be sensitive to it.
18. **Wiring on hs.** 48 fF of extracted wiring on hs raised the awake
    7.5 uH peak at tt from 2.18 to 2.50 V. Fix: the sense devices sit
    together in the logic row and their tracks at the top of the channel
    (23 fF).
19. **hs clamp too small.** With the sense at 8 um a 2 um thick diode let
    hs reach 3.2 V. Fix: 10 um, which holds hs at 1.53 V.
20. **gp above the well without XCpg.** With XCpg gone, a CDAC kick in
    power-down lifted gp 0.21 V above the well at fast. Fix: XMpoff at
    24 um (0.137 V on the extracted switch).
21. **Where the 7.5 uH peak stops.** The sense moves once the pad is 0.55
    to 0.6 V above vdd, and the chain takes about 0.5 ns more: at tt the
    pad passes vdd + 0.3 V at 338 ps, ovf rises at 772 ps, gx is low at
    843 ps, gp is within 0.4 V of the pad at 947 ps and ain peaks at
    954 ps (extracted switch, old detector).
22. **Power-down behind 1 pH without XCpg.** With XCpg removed, the
    whole macro's CI run of 03968a1 gave 3.05 V on ain in the power-down
    1 pH case at fast, against 1.24 V with the old switch: gp sits at the
    well, a threshold below a pad that rises 3 V in 10 ps, so the open
    pMOS conducted until the pad sense took over. Fix: XCpg back beside the
    sense, and XMpoff back at 8 um, since at 24 um it raised
    kickback_forward at fast to 0.221 V. The power-down case then read
    1.44 V at fast and kickback_forward 0.132 V (`signoff sim`, fast).
23. **Mismatch at fast triggered on the ramp.** In the same CI run one
    of 20 mismatch samples at fast gave a trigger of 0.479 V: with XCb at
    8 um, b still coupled up on the 1 V/us ramp in that sample, and the
    hold then kept the clamp on. Fix: XCb at 12 um (0.22 pF); the 20
    samples at fast gave 1.934 to 1.991 V, release at least 1.481 V.
24. **Trig pulses held by the detector.** The pulses bench makes its trig
    pulses by pulling trig_b low with a bench nMOS. With the string quiet
    that is what a zap's edge does, so the new hold kept trig high for
    microseconds and the bench found no end of its pulses. Fix: a second
    bench nMOS keeps the hold empty from the start of each pulse to 20 ns
    after it, so trig pulses for the bench's length (592 and 839 ns to
    ready at tt and slow).
25. **Hold latch at the operating point.** The hold and XMk form a latch.
    In the benches that start with VDD at its level (ron, settle, kickback
    and the model's Ron table), the operating point at slow sat half way,
    with trig_b at 0.57 V and trig high, and trig released only after
    about 150 ns, so sw_ok rose after the benches' windows and all four
    stopped in the CI run of 5164604. Fix: those benches start the hold at
    0 V with .ic, as after a clean power-up. The benches that ramp VDD from
    0 V need none.
26. **Step control.** In the CI run of 5164604 the whole-circuit bench at
    tt stopped with 'timestep too small' at the bench clock buffer 5.56 us
    in, and the kickback bench at fast at the pad 0.9 us in. Both decks
    now set trtol=1, as the clocked benches do; the whole-circuit bench
    then took about 7 minutes a corner on one core and gave 0.019, 0.030
    and 0.292 LSB.
27. **Convergence of the HBM figures.** `make convergence` on 539f219
    reran hbm and hbm_idle at slow with a truncation-error tolerance of
    0.5 and a 1 ns step limit. Every figure agreed with the CI run of
    539f219 at slow to 1 mV: ain 3.528 V (2.143 V behind 7.5 uH) awake and
    mid-wake, 0.497 V (0.316 V) in power-down and unpowered, VDD 2.353 and
    2.354 V, thin oxide 2.703 and 2.460 V. With the clamp now held through
    the zap's tail, the step control no longer moves the figures, so the
    signed-off figures are those of the CI run. On the earlier detector
    (c0f7b17) the same target had given 2.019 V in power-down at slow
    against 2.154 V at trtol=1 and 2.390 V at trtol=2.

## 9 Wake-up from a held ain

Figures in this section come from `signoff sim` runs on the extracted core
unless a note says scratch. A scratch run here is a block run of the
extracted switch alone, outside the project: en_sw through a kit buffer,
the pad through 1 kOhm from a fixed source, the pad diodes, the well
capacitance and the converter's load on ain, with ain started by .ic.

1. **Wake-up slowed by ain's history.** At slow transistors and 85 C
   (ss, 1.08 V, resistors and capacitors wcs), with ain holding VDD from
   its last sample and the pad at 0 V, the wake_held bench gave 1090 ns
   from the pd release to ready on 0b1f9df, 1028 ns with ain at VDD/2 and
   965 ns with ain at 0 V and the pad at VDD, against the wake row's
   1000 ns. The release came 40 ns after a rising clk edge, so the
   sequencer's clear released just after clk fell. sw_ok followed en_sw
   after 743 ns with ain at VDD. Cause: XMnslow gave gn 0.27 uA at that
   corner, against 0.51 uA at tt, and ain's fall to the pad through the
   opening pMOS coupled into gn through XMn, so gn's high sense tripped
   about 170 ns late. The mirror case is the pMOS side's: ain rising to a
   pad at VDD couples into gp against XMpslow's 2.9 uA. The wake bench
   starts ain at the pad's level and runs at -40 C at slow, and the model
   takes its en_sw to sw_ok delay from a block run with the same history,
   so neither saw it.
2. **Attempt 1, kept.** XMnslow from 0.15 to 0.3 um (0.55 to 1.2 uA over
   the corners) and XMpslow from L = 2 to 1.4 um (4.1 to 11 uA). The
   wake_held bench gives 778, 778 and 840 ns with ain at VDD, VDD/2 and
   0 V, and the wake bench 564, 754 and 438 ns at tt, slow and fast, in
   `signoff sim` runs and again in the CI run of 9571a9a. The HBM
   bench's figures behind both networks, kickback_forward at every
   corner, input_leakage at fast, settle at slow and the model at slow
   were within one unit of the last digit that the README gave for the CI
   run of 539f219, and the switch's own configuration passed its DRC, LVS
   and rows. The en_sw to sw_ok delays of the scratch
   runs are listed below, in ns, with ain and the pad given as a share of
   VDD at en_sw.

   | ain, pad | tt before / after | slow before / after | fast before / after | slow at 85 C before / after |
   |---|---|---|---|---|
   | 0, 0 | 354 / 197 | 498 / 361 | 413 / 224 | 567 / 400 |
   | 1, 0 | 463 / 255 | 461 / 334 | 511 / 276 | 741 / 374 |
   | 0.5, 0 | 410 / 227 | 480 / 348 | 464 / 251 | 651 / 383 |
   | 0, 1 | 298 / 218 | 550 / 398 | 260 / 154 | 598 / 444 |

3. **A fast pad edge in power-down reopens the pMOS.** A pad that falls
   within a few nanoseconds pulls gp down through XCpg faster than XMpoff
   can hold it at the well, and the pMOS conducts for a few nanoseconds.
   With ain held at VDD and a 1 ns fall of the source, ain dropped to
   0.99 V at tt, 0.79 V at slow and 85 C and 0.87 V at fast (scratch, the
   source falling 200 ns after the switch opened; a 100 ns fall gave
   1.03 V at slow and 85 C, the charge shared through the off devices'
   overlap). In the first wake_held runs the source fell in 1 ns 40 ns
   after pd, while gp was still rising at slow and 85 C, and ain fell to
   0.66 V. No row judges it. The bench therefore moves the source over
   200 ns once gp has reached the well, and the behaviour stands in
   signoff/pending as an open item.
4. **Two benches stopped on the new switch.** The CI run of 1c9af47
   stopped the trigger bench in mismatch samples 15 and 18 at slow, with
   'timestep too small' at vdd near 0.92 V of the ramp, where the
   sequencer's release synchroniser settles, and the hbm_neg bench at slow
   200 ns into the awake case's wake-up. The switch's new sizes moved the
   steps, and both decks had sat at a truncation-error tolerance of 2. At
   1 both runs went through (plain ngspice on that run's decks): the two
   samples gave triggers of 2.683 and 2.700 V, and hbm_neg gave ain at
   -1.019 V, as 539f219 had at 2. Both decks now run at 1.
5. **A trigger sample that the step control hid.** At a tolerance of 1 the
   trigger bench's mismatch sample 12 at fast reads 0.542 V: on the 1 V/us
   ramp trig follows VDD below the chain's threshold, and the clamp passes
   1 mA at about 0.53 V. With the earlier 2 and the 50 ns step limit the
   same sample read 1.973 V in the CI run of 1c9af47, because its steps
   passed over that pulse. The figure is converged: 0.529, 0.536 and
   0.542 V at tolerances of 0.5, 1 and 2 with a 10 ns limit, and 0.531 V
   at 0.5 with 50 ns (plain ngspice on that sample's deck). The
   switch before this change gives 0.540 V in the same sample at 1, so
   the miss lies in the detector, and it is the power-up clamp current of
   section 8 (signoff/pending, power-up-clamp) in one mismatch sample.
   No change was made for it, and trigger_mismatch stands in
   signoff/pending.
