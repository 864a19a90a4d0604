# Lavis protected ADC input, datasheet

## 1 Description

Lavis is the protected analog input of the 10-bit SAR ADC in a 1.2 V
microcontroller on IHP SG13G2, delivered as an analog hard macro. The pad
reaches the converter's sampling switch through an active CMOS isolation
switch instead of a series resistor. With VDD in range the switch is closed
and below 1 kOhm from rail to rail. Under electrostatic stress a
diode-string detector opens the switch, fires a wide rail clamp and shunts
the protected node (ain) to vss, so ain stays low while the pad diodes and
the clamp carry the current. A power-down pin opens the switch and stops
every clock. A wake-up sequencer clocked at 16 MHz closes the switch again
and raises ready once the switch is below 1 kOhm.

The switch is the active switch of Active ESD Protection for Input
Transistors in a 40-nm CMOS Process (F. A. Altolaguirre and M.-D. Ker,
section III). Its pMOS well is held at the highest of vdd, pad and ain, its
pMOS off-state gate is the well, its gate drivers ramp on slowly, finish at
their rails and turn off in nanoseconds, and the detector clears the
sequencer.

The block diagram shows the signal path left to right and control below it.

```
           1 kOhm                +------------------------- lavis ----------------------------+
  source --/\/\/-- pad ---+------|-- lavis_switch: TG, well = max(vdd, pad, ain), drivers -----|-- ain --+-- sampler --> 4 pF
                          |      |      ^ en_sw          | sw_ok                 shunt (trig) --|         |   (bootstrapped
            lavis_pad_diodes     |  lavis_gating: en_sw = en & !trig & !pd                    |       vss     sg13_lv nMOS)
                          |      |      ^ trig_b    ^ en, ready                               |
                         vdd ----|-- lavis_detector --> trig --> lavis_sequencer <-- clk, rst_n, pd
                          |      |      | trig                                                |-- ready
                          +------|-- lavis_clamp (gate = trig)                               |
                         vss     +------------------------------------------------------------+
```

The blocks are listed below.

| Block | Content |
|---|---|
| lavis_pad_diodes | Gate-off sg13_hv nMOS (pad to vss) and pMOS (pad to vdd), 400 units of 10 um each |
| lavis_clamp | sg13_hv nMOS rail clamp, 5400 um at L = 0.45 um in fifteen instances, and 360 pF of MIM decoupling |
| lavis_detector | Three diode-connected sg13_lv pMOS into an rppd resistor, a skewed inverter pair with hysteresis, an edge trigger of about 3 ns, and a hold that keeps the clamp on for 1.5 to 3 us once the edge has fired it |
| lavis_switch | sg13_lv nMOS (100 um) and pMOS (400 um) in parallel, the well selector, slow-on and fast-off gate drivers, a thin-oxide pad-over-vdd sense that turns both devices off under stress without waiting for the detector, sw_ok and the shunts from ain to vss |
| lavis_gating | en_sw = en and not trig and not pd, and a thick-oxide header that cuts the sequencer's rail vseq in power-down |
| lavis_sequencer | Wake-up sequencer in SystemVerilog, mapped to the kit's standard cells |

## 2 Pins

The macro's ports are given in the following table.

| Pin | Direction | Function |
|---|---|---|
| pad | analog | Bond pad, 0 V to VDD through a 1 kOhm source |
| ain | analog | Protected node, to the converter's sampling switch |
| vdd | supply | 1.08 to 1.32 V |
| vss | supply | Ground |
| pd | input | Power-down, high active, asynchronous |
| clk | input | 16 MHz |
| rst_n | input | Reset, low active, asynchronous assertion |
| ready | output | High once the switch is closed and below 1 kOhm |

## 3 Operating conditions

The macro is specified over the conditions below. They are the
specification's, not measured figures.

| Condition | Value |
|---|---|
| Supply VDD | 1.08 to 1.32 V |
| Temperature | -40 to 85 C |
| Pad source | 0 V to VDD through 1 kOhm |
| Clock | 16 MHz |
| Load on ain | sg13_lv sampling switch (bootstrapped nMOS) and 4 pF of cap_cmim standing for the CDAC |
| Stress | Human-body model: 100 pF at 2 kV through 1.5 kOhm into the pad, VSS grounded, VDD floating |

The corners of every table are listed below.

| Corner | Process | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | wcs |
| fast | ff | 1.32 V | 85 C | bcs |

## 4 Electrical characteristics

Every figure names its netlist and the run that made it. The marks are
defined in the next table.

| Mark | Netlist |
|---|---|
| extracted core | The detector, the switch and the gating run as extracted from their layout by Magic. The pad diodes and the clamp run as schematic netlists with their stated resistances, and the sequencer as kit standard cells. signoff labels these figures "on the schematic" because the pad diodes and the clamp are schematic. |
| extracted | One drawn block alone, as extracted from its layout |
| model | The real-number model (section 9) |
| estimate | Estimated by hand, stated in the netlist comments |

The runs are named as follows.

| Run | What was run |
|---|---|
| CI 9571a9a | `bash .ci/run` on a clean clone of commit 9571a9a, which ran `signoff run signoff/lavis.toml` (figures from its values.csv and the run folders of its benches) and the block configurations beside it, then drew the curves of section 7 from its run folders |
| CI 539f219 | `bash .ci/run` on a clean clone of commit 539f219, before the switch's gate ramps were strengthened |
| ramps 539f219 | `make ramps` on commit 539f219, extracted core, before the switch's gate ramps were strengthened |
| convergence 539f219 | `make convergence` on commit 539f219, extracted core, as above |
| crossing 539f219 | `signoff sim crossings/lavis.toml trigger --corner fast_rc_slow --samples 0` on commit 539f219, extracted core, as above |
| crossings 1c67310 | `make crossings` on commit 1c67310, with the extracted core |

The ron bench reads dV/dI across the switch with a 100 ohm source, which
does not enter the figure.

The characteristics of the macro are given below, with the worst mismatch
sample where a row draws samples.

| Parameter | Row | Limit | tt | slow | fast | Mark | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Switch on-resistance, highest over 0 V to VDD, VDD = 1.08 V (ohm) | ron | at most 1000 | 57.0 | 509 | 22.2 | extracted core | CI 9571a9a | met |
| As above, worst of 20 mismatch samples a corner (ohm) | ron_mismatch | at most 1000 | 57.7 | 521 | 22.4 | extracted core | CI 9571a9a | met |
| Error at the CDAC 100 ns after a 0-to-VDD source step, untrimmed (LSB) | settle | at most 0.5 | 0.139 | 0.271 | 0.186 | extracted core | CI 9571a9a | met |
| Largest forward bias of a switch junction to its well under CDAC kickback (V) | kickback_forward | at most 0.3 | 0.095 | 0.074 | 0.132 | extracted core | CI 9571a9a | met |
| DC input current of the ready macro, worst of pad at 0 V, VDD/2 and VDD (nA) | input_leakage | at most 100 | 6.15 | 0.88 | 79.9 | extracted core | CI 9571a9a | met |
| VDD at which the clamp conducts 1 mA on a slow ramp (V) | trigger | 1.5 to 3.0 | 2.38 | 2.69 | 1.96 | extracted core | CI 9571a9a | met |
| VDD at which trig releases on a slow falling ramp (V) | release | at least 1.45 | 2.02 | 2.39 | 1.52 | extracted core | CI 9571a9a | met |
| Trigger and release, worst of 20 mismatch samples a corner (V) | trigger_mismatch, release_mismatch | as above | 2.40, 1.99 | 2.70, 2.36 | 0.54, 1.48 | extracted core | CI 9571a9a | trigger at fast not met (sample 12), release met |
| Clamp current in DC at 1.32 V, 85 C (uA) | clamp_dc | at most 10 | 0.008 | 0.002 | 0.039 | extracted core | CI 9571a9a | met |
| Peak clamp current on a 100 ns ramp to 1.32 V, 85 C (uA) | clamp_ramp | at most 10 | 0.24 | 0.06 | 1.17 | extracted core | CI 9571a9a | met |
| Supply current, active, leakage included (uA) | idd_active | at most 2 | 0.068 | not run | not run | extracted core | CI 9571a9a | met |
| Supply current in power-down (nA) | idd_powerdown | at most 200 | 61.1 | not run | not run | extracted core | CI 9571a9a | met |
| Supply current in power-down at 85 C (nA) | idd_powerdown_hot (stretch) | at most 50 | 359 | not run | not run | extracted core | CI 9571a9a | not met |
| Whole macro from power-up, worst sampled error over a conversion sequence (LSB) | function | at most 0.5 | 0.019 | 0.030 | 0.292 | extracted core | CI 9571a9a | met |

The specification sets supply current at typical only. At the crossings
(run crossings 1c67310, the earlier detector and switch, extracted core)
idd_active read 2.27 uA and idd_powerdown 1923 nA at fast_rc_slow (ff,
1.32 V, 85 C, resistors and capacitors at their slow extreme), and
idd_powerdown 1432 nA at fast_low (ff, 1.08 V, 85 C).

The drawn blocks were also run alone in the same CI run, each against its
own configuration. Their figures are listed below.

| Figure | Value | Mark | Run |
|---|---|---|---|
| Switch on-resistance, worst corner (signoff/lavis_switch.toml) | 504.5 ohm | extracted | CI 9571a9a |
| Detector trigger, lowest and highest corner (signoff/lavis_detector.toml) | 1.959 to 2.663 V | extracted | CI 9571a9a |
| Gating stop delay, trig_b to en_sw, worst corner (signoff/lavis_gating.toml) | 0.77 ns | extracted | CI 9571a9a |

At the crossings (run crossings 1c67310, the earlier detector and switch,
extracted core) settle read 0.312 LSB (fast_rc_slow), kickback_forward
0.138 V, the trigger 1.86 to 2.75 V and the clamp 3.45 uA, all within
their limits. On the present detector the release at fast_rc_slow reads
1.367 V against 1.45 V, with the trigger at 1.88 V (run crossing
539f219), which stands as an open crossing.

## 5 Operating modes and timing

The mode follows from the supply, pd and the detector, as listed below.

| Mode | Condition | Switch | Clamp | Supply current |
|---|---|---|---|---|
| Reset, power-down | rst_n low or pd high | open at once, sequencer cleared and its rail cut | off | leakage |
| Waking | pd falls | gates ramp on, finish at the rails, ready after sw_ok | off | gate charging |
| Active | ready high | closed, sequencer clock stopped | off | leakage |
| Powered stress | VDD in range, pad stressed | the pad-over-vdd sense opens it, trig holds it open and clears the sequencer, a new wake-up follows | on above the trigger, held 1.5 to 3 us after a fast edge | stress current in pad diodes and clamp |
| Unpowered stress | VDD floating, pad stressed | open from the start, held open by trig | as above | as above |

The sequencer has three states. rst_n low, pd high or trig high clear it
to OFF at once. The clear is released through a two-flop synchroniser. In
WAKE the sequencer raises en, and it goes to READY once sw_ok has passed
its own two-flop synchroniser and at least four clock cycles have passed.
Its clock is stopped at the clk port except while it wakes. ready is READY
and not pd and not trig.

The timing figures are given in the next table.

| Parameter | Row | Limit | tt | slow | fast | Mark | Run | Status |
|---|---|---|---|---|---|---|---|---|
| pd release to ready, release 2 ns after a clk edge (ns) | wake_time | at most 1000 | 564 | 754 | 438 | extracted core | CI 9571a9a | met |
| Highest Ron over 0 V to VDD with the gates frozen when ready rises (ohm) | wake_ron | at most 1000 | 29.8 | 502 | 11.7 | extracted core | CI 9571a9a | met |
| End of a pd or trig pulse of 20, 60 or 150 ns to ready, worst (ns) | pulse_wake_time | at most 1000 | 564 | 716 | 545 | extracted core | CI 9571a9a | met |
| Highest Ron when ready rises after such a pulse (ohm) | pulse_wake_ron | at most 1000 | 29.8 | 502 | 11.7 | extracted core | CI 9571a9a | met |
| rst_n release to ready after power-up, worse of a 10 ns and a 10 us ramp (ns) | startup_ready | at most 1000 | 501 | 692 | 438 | extracted core | CI 9571a9a | met |
| pd release to ready, worst of 64 clock phases (ns) | model_wake_time | at most 1000 | 561 | 776 | 490 | model | CI 9571a9a | met |
| pd release to ready, worst case: ain holding 0 V and the pad at VDD, pd 40 ns after a rising clk edge (ns) | wake_held_time | at most 1000 | | 840 at 85 C | | extracted core | CI 9571a9a | met |
| Highest Ron with the gates frozen when ready rises, ain held away from the pad (ohm) | wake_held_ron | at most 1000 | | 86.9 at 85 C | | extracted core | CI 9571a9a | met |

The gating releases the sequencer's clear 22 to 59 ns after pd falls, once
the header has brought up the sequencer's rail. A clear released while clk
is high gives an early clock edge, and one released just after clk falls
waits for the next, so the wake bench's phase (pd 2 ns after a clk edge)
is the worst at tt only. The model bench sweeps 64 phases with the block
runs of the same corner, which gives the model_wake_time row.

The wake-up also depends on the level that ain holds from its last sample
when pd falls. As the switch closes, ain moves to the pad and couples into
the gate that is ramping on, so the switch takes longest to finish when ain
sits at the far rail from the pad. The wake_held bench runs this case at
slow transistors and 85 C (ss, 1.08 V, resistors and capacitors wcs), the
slowest corner for the gate ramps, with pd falling 40 ns after a rising clk
edge, so that the clear releases just after clk falls. Its worst case,
ain at 0 V with the pad at VDD, is the slowest wake-up of the project's
runs and is the wake_held_time row above. ain at VDD or VDD/2 with the pad
at 0 V gives 778 ns (CI 9571a9a).

After power-up trig, the switch well and the clamp current settle at every
corner (rows startup_trig, startup_well and startup_clamp, met in CI
9571a9a). The wake bench ran at all four crossings with 816 ns and 502 ohm
at worst (slow_rc_fast, `signoff sim crossings/lavis.toml wake`, run
crossings 1c67310, the earlier detector and a switch with weaker gate
ramps).

The detector's edge trigger, which a zap behind 7.5 uH must fire at slow,
also fires on a fast power-up, and the hold then keeps the clamp on for
about 1.7 us. The peak clamp current over each power-up is given below;
the specification judges only the 100 ns ramp (clamp_ramp).

| VDD ramp | tt | slow | fast | Run |
|---|---|---|---|---|
| 10 ns | 0.20 uA | 0.0004 uA | 70 uA | CI 9571a9a, startup bench |
| 30 ns | | | 2.8 uA | ramps 539f219, fast only |
| 100 ns | 0.24 uA | 0.06 uA | 1.2 uA | CI 9571a9a (clamp_ramp); ramps 539f219 at fast |
| 1 us | | | 1.1 uA | ramps 539f219, fast only |
| 10 us | 0.002 uA | 0.00000 uA | 350 uA | CI 9571a9a, startup bench |

The fastest ramp that keeps the clamp under 10 uA is 10 ns at tt and slow
and 30 ns at fast. Ramps of 1 and 3 ns fired the clamp at 0.12 to 0.42 A
at every corner in scratch runs of the whole macro on the same detector
before its last two changes (Lavis design notes, section 8, note 11); the
sweep `make ramps` was not completed at tt and slow on 539f219. At fast
the 10 us ramp draws 350 uA: below about 0.5 V of supply trig follows VDD
to 0.43 V and the clamp conducts below its threshold. This is open and
listed in `signoff/pending`.

## 6 ESD behaviour

Compact models have no oxide breakdown, snapback or thermal failure. The
HBM benches therefore show isolation of the converter's gate from the pad,
not a kV rating. Each bench drives the pad from the network of section 3
with VSS grounded and VDD floating, in four cases (awake, mid-wake 150 ns
after en rises, power-down and unpowered), each with the standard's 7.5 uH
in the tester and with 1 pH and a 10 ps edge.

Extraction gives capacitance only, so the resistance of the discharge
paths is estimated by hand. The estimates are listed below.

| Path | Parts | Resistance | Drop at 1.33 A | Mark |
|---|---|---|---|---|
| Pad diodes | Diffusion and well spreading for 4000 um of junction edge (0.2 ohm), pad and rail metal (0.3 ohm) | 0.5 ohm | 0.7 V | estimate |
| Clamp | vdd and vss rails, 150 um of 20 um wide Metal5 each way | 0.3 ohm | 0.4 V | estimate |

The pad diode netlist states a simulated drop at 1.33 A of 1.9 V to vdd
and 1.8 V to vss at tt (schematic), without these resistances. The clamp holds the plateau
of a 2 kV zap near 2 V, which leaves room for the rail drop.

The stress figures are given below. The oxide figures are the highest gate-oxide
voltage of any sg13_lv device but the switch pair (XMn and XMp), taken
from each case's waveforms.

| Parameter | Row | Limit | tt | slow | fast | Mark | Run | Status |
|---|---|---|---|---|---|---|---|---|
| Peak ain, awake and mid-wake, behind 7.5 uH (V) | hbm_node_peak_inductor | at most 2.5 | 2.23 | 2.14 | 2.31 | extracted core | CI 9571a9a | met |
| Peak ain, awake and mid-wake, behind 1 pH (V) | hbm_node_peak_step, hbm_node_peak | at most 2.5 | 3.72 | 3.53 | 3.92 | extracted core | CI 9571a9a | not met |
| Peak ain, power-down and unpowered, 7.5 uH and 1 pH (V) | hbm_idle_node_peak_inductor, hbm_idle_node_peak_step | at most 2.5 | 0.37, 0.60 | 0.32, 0.50 | 1.03, 1.25 | extracted core | CI 9571a9a | met |
| Peak of the floating VDD, awake and mid-wake (V) | hbm_vdd_peak | at most 3.3 | 2.40 | 2.35 | 2.44 | extracted core | CI 9571a9a | met |
| Peak of the floating VDD, power-down and unpowered (V) | hbm_idle_vdd_peak | at most 3.3 | 2.40 | 2.35 | 2.45 | extracted core | CI 9571a9a | met |
| Peak thin-oxide voltage, awake and mid-wake (V) | hbm_oxide | at most 2.5 | 2.79 | 2.70 | 2.87 | extracted core | CI 9571a9a | not met |
| Peak thin-oxide voltage, power-down and unpowered (V) | hbm_idle_oxide | at most 2.5 | 2.51 | 2.46 | 2.57 | extracted core | CI 9571a9a | not met |
| Peak thin-oxide voltage, -2 kV, awake and mid-wake (V) | hbm_neg_oxide | at most 2.5 | 2.09 | 2.01 | 2.17 | extracted core | CI 9571a9a | met |
| Peak thin-oxide voltage, -2 kV, power-down and unpowered (V) | hbm_neg_idle_oxide | at most 2.5 | 2.09 | 2.02 | 2.17 | extracted core | CI 9571a9a | met |
| Lowest ain, -2 kV, awake and mid-wake (V) | hbm_negative_node_min (stretch) | at least -0.5 | -0.98 | -1.02 | -0.93 | extracted core | CI 9571a9a | not met |
| Lowest ain, -2 kV, power-down and unpowered (V) | hbm_neg_idle_node_min (stretch) | at least -0.5 | -0.89 | -0.88 | -0.86 | extracted core | CI 9571a9a | not met |

Under a positive zap into a powered macro, a thin-oxide pMOS in the switch
with its gate on vdd senses the pad passing vdd and, through three
inverters on vdd, pulls the pMOS gate to the pad, releases its pull-down
and takes the nMOS gate low, without waiting for the detector. Behind the
standard's 7.5 uH, whose edge takes nanoseconds, the switch is open before
ain reaches 2.5 V. Behind 1 pH the pad rises by 3 V in 10 ps, and ain
follows it through the closed switch for the 140 ps that the sense chain
takes, so the awake and mid-wake cases stay above 2.5 V. Turning the pMOS
off within 15 ps would need about 90 um of thin pMOS already conducting
from the pad, which would leak more into the pad at 85 C than the 100 nA
that the input leakage row allows (Lavis design notes, section 4).

Once the edge trigger has fired, the detector holds the clamp on for 1.5
to 3 us, until the tester's current has decayed, and 360 pF of MIM
decoupling keeps the floating VDD under 2.45 V through the whole zap. The
thin-oxide rows still read 2.46 to 2.87 V. The worst devices are thin pMOS
on vdd whose gate or drain sits at vss (the gating's ready and clock
drivers and the detector's XMp3), and in the mid-wake 1 pH case the
gating's ready driver sees more than the VDD peak.

The pass devices of the switch are the technique's listed exception: their
gate oxide sees the pad by the nature of the technique, 4.32 to 4.37 V
under positive zaps and 2.21 to 3.44 V under negative ones (oxide_switch_v
of the four HBM benches, CI 9571a9a). The reference paper's switch, of thin oxide alone, passed
2 kV HBM in silicon and failed at its pMOS at 2.75 kV (Active ESD
Protection for Input Transistors in a 40-nm CMOS Process, section IV).

`make convergence` reran the positive HBM benches at slow with a
truncation-error tolerance of 0.5 and a 1 ns step limit (run convergence
539f219). Every figure agreed with those of CI 539f219 at slow to 1 mV
(Lavis design notes, section 8, note 27). The switch's stronger gate
ramps came after that run, and left every positive HBM figure of CI
9571a9a at slow within 1 mV of CI 539f219's.

## 7 Typical curves

The curves are drawn by scripts/plots.py from the run folders that a
sign-off run leaves, and each names the commit it was made on. The copies
here were drawn from the run folders of CI 9571a9a (extracted core).

Switch on-resistance against pad voltage at VDD = 1.08 V, each point one
dV/dI step of the ron bench:

![Switch on-resistance against pad voltage](plots/ron.png)

Settling of a 0-to-VDD source step at the CDAC top plate at tt, with the
error in LSB of VDD/1024:

![Settling at the CDAC](plots/settle.png)

Pad, ain and the floating VDD in the HBM case with the highest ain peak
among the hbm runs of the three corners:

![Worst HBM case](plots/hbm.png)

Wake-up from power-down at tt, pd released 2 ns after a clock edge:

![Wake-up sequence](plots/wake.png)

## 8 Layout

The detector, the switch and the gating are drawn by a KLayout Python
script from the kit's PCells. The pad diodes and the clamp are not drawn
and run as schematic netlists with their estimated resistances. The
clamp's 24 MIM plates of 100 um x 100 um are estimated at 0.24 mm2
beside it. The drawn blocks are listed below, with their sizes read from
the GDS by scripts/plots.py.

| Block | Size | DRC | LVS | Run |
|---|---|---|---|---|
| lavis_detector | 251.1 x 191.5 um | clean | match | CI 9571a9a |
| lavis_switch | 579.3 x 94.1 um | clean | match | CI 9571a9a |
| lavis_gating | 311.2 x 110.3 um | clean | match | CI 9571a9a |

The n-well of the switch is not extracted, so cells/lavis.sp adds 200 fF
from the well to vss beside the extracted switch, sized from the drawn
wells (1057 um2 with 366 um of edge). It adds 17 fF on each of the
detector's two string wells for the same reason.

![Drawn core](plots/layout.png)

## 9 Model

model/lavis_model.sv is a real-number SystemVerilog model of the macro
(module lavis_model), for simulating the converter around it in Icarus
Verilog or any simulator that Verilator's lint accepts. pad is the
open-circuit voltage of the source behind SOURCE_OHM, and ain the voltage
on the converter's load (LOAD_OHM in series with LOAD_FARAD), both in
volts. vdd is a real supply voltage, and pd, clk, rst_n and ready are as
in section 2. The pad and clamp currents are read by hierarchical name
(pad_current, clamp_current), because a real port carries no current
back.

The model reads its parameters from a table (parameter TABLE) that the
model bench writes from block runs of the transistors at one corner. The
model holds the figures of that corner's process and temperature only.
The equations are listed below.

| Behaviour | Equation or rule | Parameters from the block runs |
|---|---|---|
| On-resistance | Ron(ain, VDD), bilinear in a table of 67 pad levels at VDD = 1.08, 1.2 and 1.32 V | dV/dI across the switch with a 100 ohm source, as the ron bench |
| Settling | ain follows pad - I_leak R_s with tau = R_s (C_pad + C_ain + C_load) + Ron (C_ain + C_load) + R_load C_load | C_pad, C_ain, the sampler's resistance and load, leakage at VDD |
| Isolation | VDD at or above the trigger voltage opens the switch, holds ain at 0 V and clears the sequencer; the clamp current follows its table against VDD | Trigger voltage and clamp current on a VDD ramp of the detector with the clamp |
| Power-down | pd opens the switch at once, and the pad draws the power-down leakage | Power-down leakage |
| Wake-up | The gating releases the sequencer's clear a fixed delay after pd falls, the sequencer runs as the RTL with its clock gate, and sw_ok follows en_sw after a fixed delay | Clear delay, en_sw to sw_ok |

The model bench (`make model`, and the bench model of signoff/lavis.toml)
runs Verilator's lint on the model, simulates the blocks at the corner,
writes the table, runs the model in Icarus and measures it through its
ports. The model's mid-rail Ron is compared with an independent transistor
run, a current step at pad = VDD/2 that is not a point of the table. The
figures of run CI 9571a9a are given below, beside the transistor
benches' figures of the same run.

| Figure | Row | Limit | tt | slow | fast | Mark |
|---|---|---|---|---|---|---|
| Ron at mid-rail, independent transistor run (ohm) | | | 28.6 | 463 | 10.8 | extracted core |
| Ron at mid-rail, model (ohm) | | | 28.8 | 479 | 10.9 | model |
| Difference of the model's Ron from the transistors' (%) | model_ron | at most 10 at tt | 0.79 | 3.29 | 0.64 | model |
| Highest Ron over 0 V to VDD at VDD = 1.08 V, model (ohm) | model_ron_max | at most 1000 | 56.7 | 494 | 22.2 | model |
| As above, ron bench (ohm) | ron | at most 1000 | 57.0 | 509 | 22.2 | extracted core |
| Settling error 100 ns after a 0-to-VDD step, model (LSB) | model_settle | at most 0.5 | 0.126 | 0.246 | 0.119 | model |
| As above, settle bench (LSB) | settle | at most 0.5 | 0.139 | 0.271 | 0.186 | extracted core |
| Trigger voltage, model (V) | model_trigger | 1.5 to 3.0 | 2.38 | 2.69 | 1.96 | model |
| As above, trigger bench (V) | trigger | 1.5 to 3.0 | 2.38 | 2.69 | 1.96 | extracted core |
| pd release to ready, model, worst of 64 phases (ns) | model_wake_time | at most 1000 | 561 | 776 | 490 | model |
| As above, wake bench, pd 2 ns after a clk edge (ns) | wake_time | at most 1000 | 564 | 754 | 438 | extracted core |

The block runs gave these parameters: the gating's clear delay of 30, 59
and 22 ns, en_sw to sw_ok of 200, 378 and 176 ns, and 5.3 to 5.6 pF on the
pad and 0.8 to 1.6 pF on ain, at tt, slow and fast. The table's 20 mV
grid misses the top of the sharp Ron peak at slow, so the model's highest
Ron there reads 494 against 509 ohm from the ron bench's 10 mV steps.

The model's limits are these. One pole under-reads settling at fast,
because the pad-to-gp capacitor of the switch adds a slower tail (Lavis
design notes, section 7). The trigger has no hysteresis, since the block
run ramps VDD up only. The gate ramp before sw_ok is not modelled, and
ready cannot rise during it. Leakage is one figure, taken at VDD. The
model's wake-up time is the worst of 64 phases of the pd release against
clk, while the wake bench releases pd 2 ns after a clk edge, which is the
worst phase at tt only (section 5). The model's en_sw to sw_ok delay comes
from a block run with ain at the pad's level, so the model does not hold
the level that ain keeps from its last sample. On the transistors the
slowest wake-up is 840 ns: ain holding 0 V and the pad at VDD when pd
falls, slow transistors at 85 C, and pd falling 40 ns after a rising clk
edge, so that the clear releases just after clk falls (wake_held bench, CI
9571a9a). ain at VDD or VDD/2 with the pad at 0 V gives 778 ns there.

## 10 Sign-off status

The last `signoff run signoff/lavis.toml` (CI 9571a9a) ended SIGNOFF OPEN,
with every failed row on the pending list, and the three block
configurations ended SIGNOFF PASS beside it. Every planted fault was
caught: the two circuit faults (the switch's well strapped to the pad, and
the switch's pMOS left at one 1 um finger, which fails the ron row and the
model's own Ron row), the layout faults of the block configurations, and
the logic fault (the READY flop without its asynchronous clear). The rows
that are not met are listed below with their worst figure and the best one
recorded. Every figure here is marked extracted core.

| Row | Limit | Worst | Best recorded | Reason |
|---|---|---|---|---|
| hbm_node_peak, hbm_node_peak_step | at most 2.5 V | 3.92 V at fast (CI 9571a9a) | 3.53 V at slow (CI 9571a9a); 3.87 V at tt in a scratch run with an edge-coupled shunt, not kept (Lavis design notes, section 4, attempt 6) | The 10 ps edge outruns the pad sense |
| hbm_oxide | at most 2.5 V | 2.87 V at fast (CI 9571a9a) | 2.70 V at slow | Thin pMOS on vdd with gate or drain at vss see the whole VDD peak, and the gating's ready driver more in the mid-wake 1 pH case |
| hbm_idle_oxide | at most 2.5 V | 2.57 V at fast (CI 9571a9a) | 2.46 V at slow | As hbm_oxide |
| trigger_mismatch | 1.5 to 3.0 V | 0.54 V in mismatch sample 12 at fast (CI 9571a9a) | 1.93 V in the other samples at fast | Below the chain's threshold trig follows the 1 V/us ramp, and the clamp passes 1 mA at about 0.53 V (Lavis design notes, section 9, note 5) |
| hbm_negative_node_min (stretch) | at least -0.5 V | -1.02 V at slow (CI 9571a9a) | as the figure | An isolated p-well for the switch nMOS is still needed (Lavis design review record, FR-3) |
| hbm_neg_idle_node_min (stretch) | at least -0.5 V | -0.89 V at tt (CI 9571a9a) | as the figure | As hbm_negative_node_min |
| idd_powerdown_hot (stretch) | at most 50 nA | 359 nA at 85 C (CI 9571a9a) | as the figure | Mostly the detector's standing current (FR-9) |
| release at the crossing fast_rc_slow | at least 1.45 V | 1.367 V (crossing 539f219) | 1.60 V with less hysteresis and a wider first-stage pull-up on the earlier detector, which took the power-down HBM peak at slow to 2.69 V (design notes, section 7) | Outside the sign-off corners, listed as open |

The rows of the real-number model and of the sequencer's logic are listed
below.

| Row | Limit | Figure | Mark | Run | Status |
|---|---|---|---|---|---|
| model_ron (model against the transistors at mid-rail, tt) | at most 10 % | 0.79 % | model | CI 9571a9a | met |
| logic_bench (failures of the self-checking sequencer testbench) | at most 0 | 0 | RTL in Icarus | CI 9571a9a | met |
| logic_reset (unknown outputs after a clear, RTL and Yosys netlist in Icarus) | at most 0 | 0 | RTL and netlist | CI 9571a9a | met |
| logic_setup_slack (routed sequencer, worst of slow and fast, 5 % derate) | at least 0 ns | 4.30 ns | routed | CI 9571a9a | met |
| logic_hold_slack (as above) | at least 0 ns | 0.137 ns | routed | CI 9571a9a | met |
| logic_route (violations after detailed routing) | at most 0 | 0 | routed | CI 9571a9a | met |

The sequencer is placed and routed by the stock OpenROAD flow in a 100 um
square, with clk, rst_n and pd on its west edge and trig, sw_ok, en and
ready on its east edge, toward the analog core. The flow infers no gating
check on the clock gate's enable, so the timing of that enable against clk
is argued in the RTL and not checked by the flow. LVS of the routed block
is not run, because the flow's LVS step fails as installed. A glitch of
sw_ok that one clock edge samples does reach READY, as a two-flop
synchroniser allows.

Every other row of signoff/lavis.toml was met in CI 9571a9a at every
corner where it applies.
