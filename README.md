# Lavis

Lavis is the protected analog input of the 10-bit SAR ADC in a 1.2 V
microcontroller on IHP SG13G2, delivered as an analog hard macro. The pad
reaches the converter's sampling switch through an active CMOS isolation
switch instead of a series resistor. With VDD in range the switch is closed
and below 1 kOhm from rail to rail. Under electrostatic stress a diode-string
detector opens the switch, fires a wide rail clamp and shunts the protected
node (ain) to vss, so ain stays low while the pad diodes and the clamp carry
the current. A power-down pin opens the switch and stops every clock, and a
wake-up sequencer clocked at 16 MHz closes it again and raises ready once the
switch is below 1 kOhm.

The switch is the active switch of Active ESD Protection for Input
Transistors in a 40-nm CMOS Process (F. A. Altolaguirre and M.-D. Ker,
section III), with its pMOS well held at the highest of vdd, pad and ain, a
ratioed pMOS gate driver whose off level is the well, gate drivers that ramp
on slowly, finish at their rails and turn off in nanoseconds, and a detector
that clears the sequencer.

## 1 Block diagram

The signal path runs left to right and control below it.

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

The sequencer runs on a rail of its own, vseq, which a thick-oxide header
in the gating cuts in power-down. The gating holds the sequencer cleared
until vseq is up, and drives en_sw, ready and the sequencer's clock from
the always-on side, so the port ready comes from the gating.

The macro's ports are listed below.

| Port | Direction | Function |
|---|---|---|
| pad | analog | Bond pad, 0 V to VDD through a 1 kOhm source |
| ain | analog | Protected node, to the converter's sampling switch |
| vdd, vss | supply | 1.08 to 1.32 V |
| pd | input | Power-down, high active, asynchronous |
| clk | input | 16 MHz |
| rst_n | input | Reset, low active, asynchronous assertion |
| ready | output | High once the switch is closed and below 1 kOhm |

## 2 Results

The core (detector, switch and gating) runs as its extracted layout in every
bench of signoff/lavis.toml, and the pad diodes, the clamp and the kit's
standard cells as netlists, the first two with their stated resistances.
signoff marks every row "on the schematic" for that reason; each run's
cells.spice holds the three core blocks as "extracted by Magic". The
figures below come from the CI run of commit 9571a9a on a clean clone
(`bash .ci/run` with an empty HOME), read from build/signoff/lavis/spec/
values.csv of its `signoff run signoff/lavis.toml`, unless the row names
another run. The model rows come from the real-number model, with its
parameters from block runs of the extracted core at the same corner, and
the logic rows from the sequencer's RTL, its Yosys netlist and its routed
block. The datasheet, [doc/datasheet.md](doc/datasheet.md), gives every figure with its run
and its curves. Corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and
fast (ff, 1.32 V, 85 C).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| ron, at VDD = 1.08 V | at most 1000 ohm | 57.0 | 509 | 22.2 | met |
| ron_mismatch, 20 samples a corner | at most 1000 ohm | 57.7 | 521 | 22.4 | met |
| settle | at most 0.5 LSB (0.3 aimed at) | 0.139 | 0.271 | 0.186 | met |
| kickback_forward | at most 0.3 V (0.2 aimed at) | 0.095 | 0.074 | 0.132 | met |
| input_leakage (project) | at most 100 nA | 6.15 | 0.88 | 79.9 | met, 20 percent margin at fast |
| trigger, release | 1.5 to 3.0 V, at least 1.45 V | 2.38, 2.02 | 2.69, 2.39 | 1.96, 1.52 | met |
| trigger_mismatch, release_mismatch (worst sample) | as above | 2.40, 1.99 | 2.70, 2.36 | 0.54, 1.48 | trigger_mismatch not met at fast (one sample), pending; release met |
| clamp_dc, clamp_ramp at 1.32 V, 85 C | at most 10 uA | 0.008, 0.24 | 0.002, 0.06 | 0.039, 1.17 | met |
| wake_time | at most 1000 ns | 564 | 754 | 438 | met |
| wake_ron | at most 1000 ohm | 29.8 | 502 | 11.7 | met |
| pulse_wake_time, pulse_wake_ron (project) | 1000 ns, 1000 ohm | 564, 29.8 | 716, 502 | 545, 11.7 | met |
| wake_held_time, wake_held_ron (project), ain held at VDD, VDD/2 or 0 V away from the pad, slow transistors at 85 C | 1000 ns, 1000 ohm | | 778, 778, 840; 86.9 | | met (the rows run at slow only, taken to 85 C) |
| startup_ready (project) | at most 1000 ns | 501 | 692 | 438 | met; trig, well and clamp current settle at every corner |
| model_ron, model at mid-rail against an independent transistor run | at most 10 percent | 0.79 | | | met (the row judges tt) |
| model_ron_max, model_settle (project, model) | 1000 ohm, 0.5 LSB | 56.7, 0.126 | 494, 0.246 | 22.2, 0.119 | met |
| model_trigger, model_wake_time (project, model, worst of 64 clock phases) | 1.5 to 3.0 V, 1000 ns | 2.38, 561 | 2.69, 776 | 1.96, 490 | met |
| logic_bench, logic_reset (sequencer testbench and reset test) | 0 failures, 0 unknowns | 0, 0 | | | met |
| logic_setup_slack, logic_hold_slack, logic_route (routed sequencer, worst of its slow and fast corners) | at least 0 ns, 0 violations | 4.30 ns, 0.137 ns, 0 | | | met |
| idd_active, idd_powerdown | 2 uA, 200 nA | 0.068 uA, 61.1 nA | | | met |
| function | at most 0.5 LSB | 0.019 | 0.030 | 0.292 | met |
| hbm_node_peak_inductor (project), awake and mid-wake behind 7.5 uH | at most 2.5 V | 2.23 | 2.14 | 2.31 | met |
| hbm_node_peak_step (project), awake and mid-wake behind 1 pH | at most 2.5 V | 3.72 | 3.53 | 3.92 | not met, pending |
| hbm_node_peak, awake and mid-wake, worst of both | at most 2.5 V | 3.72 | 3.53 | 3.92 | not met, pending |
| hbm_idle_node_peak, 7.5 uH and 1 pH (project) | at most 2.5 V | 0.37, 0.60 | 0.32, 0.50 | 1.03, 1.25 | met |
| hbm_vdd_peak, hbm_idle_vdd_peak (project) | at most 3.3 V | 2.40, 2.40 | 2.35, 2.35 | 2.44, 2.45 | met |
| hbm_oxide, hbm_idle_oxide (project) | at most 2.5 V | 2.79, 2.51 | 2.70, 2.46 | 2.87, 2.57 | not met, pending |
| hbm_neg_oxide, hbm_neg_idle_oxide (project) | at most 2.5 V | 2.09, 2.09 | 2.02, 2.02 | 2.17, 2.17 | met |
| hbm_negative_node_min, hbm_neg_idle_node_min (stretch), with their 7.5 uH and 1 pH rows | at least -0.5 V | -0.98, -0.89 | -1.02, -0.88 | -0.93, -0.86 | not met |
| idd_powerdown_hot (stretch) | at most 50 nA | 359 nA at 85 C | | | not met |

Against the schematic targets of the plan's section 4, kept as margins,
these rows hold with less: settle (0.27 LSB at slow against 0.1),
kickback_forward (0.132 V at fast against 0.1), trigger at slow (2.69 V,
2.70 V in the worst mismatch sample, against 2.6), clamp_ramp at fast (1.17
uA against 1) and the protected node behind 7.5 uH (2.31 V at fast against
1.2). input_leakage keeps 20 percent of its limit at fast, and
release_mismatch 31 mV at fast. In the same CI run the three block
configurations ended SIGNOFF PASS.

The wake bench releases pd 2 ns after a clk edge. The gating releases the
sequencer's clear 22 to 59 ns later, once the header has brought up its
rail, so that phase is the worst at tt only. The model bench sweeps 64
phases with the same corner's block runs, and model_wake_time holds the
worst of them (776 ns at slow) to the same 1000 ns. The wake-up also
depends on the level that ain holds from its last sample: as the switch
closes, ain moves to the pad and couples into the gate that is ramping on.
The wake_held bench holds that case at slow transistors and 85 C, the
slowest corner for the gate ramps, with the clear released just after clk
falls. Its worst case, and the slowest wake-up of the project's runs, is
840 ns, with ain at 0 V and the pad at VDD (datasheet, section 5). The ron
bench reads dV/dI with a 100 ohm source, since the source does not enter
Ron across the switch.

Compact models have no oxide breakdown, snapback or thermal failure, so
these benches show that the converter's gate is isolated from the pad, not
a kV rating. The resistance of the discharge paths is estimated by hand and
stated in the pad diode and clamp netlists, because extraction gives
capacitance only.

Under a zap into a powered macro a thin-oxide sense in the switch sees the
pad pass vdd and turns both pass devices off without waiting for the
detector. Behind the standard's 7.5 uH, whose edge takes nanoseconds, that
holds ain to 2.14 to 2.31 V. Behind 1 pH the pad rises by 3 V in 10 ps and
ain follows it through the closed switch for the 140 ps that the sense
chain takes, so hbm_node_peak and hbm_node_peak_step stay pending after
six recorded attempts, with the analysis in the design notes (section 4).
Once the edge trigger has fired, the detector holds the clamp on for 1.5
to 3 us, until the zap is over, and 360 pF of decoupling keeps the floating
VDD at 2.35 to 2.45 V through the whole zap. The thin-oxide rows still read
2.46 to 2.87 V: the worst devices are thin pMOS on vdd whose gate or drain
sits at vss, in the gating's ready and clock outputs and the detector's
XMp3, so they see the whole VDD peak, and in the mid-wake 1 pH case more.

`make convergence` on 539f219 reran the positive HBM benches at slow with a
truncation-error tolerance of 0.5 and a 1 ns step limit, and every figure
agreed with that commit's CI run to 1 mV (design notes, section 8, note
27). The switch's stronger gate ramps came later and left those figures of
CI 9571a9a within 1 mV of 539f219's. `make ramps` powers the macro up on
ramps of 1 to 100 ns. The start-up bench also prints the clamp's peak over
each whole run: at fast the 10 us ramp drew 350 uA and the 10 ns ramp 70
uA, as trig followed VDD to 0.43 V below the chain's threshold, which no
row judges yet and which stands in `signoff/pending` as an open item
(datasheet, section 5).

The crossings (`make crossings`, outside CI) ran on commit 1c67310 with
the earlier detector and switch, and their figures are kept in the
datasheet with that run's name. The detector's release at fast_rc_slow was
rerun on the new detector with `signoff sim crossings/lavis.toml trigger`
(design notes, section 8) and stays in `signoff/pending`.

## 3 Use

The project needs ngspice, Yosys (with read_slang built in), Icarus
Verilog, Verilator, KLayout, the stock OpenROAD flow under `$FLOW_HOME`,
Python 3 with pytest, matplotlib and the klayout module, the IHP SG13G2 PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
design machines. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer netlist, draws the core and writes its LVS netlists, then runs the whole-circuit bench (system) at typical, printing its figures |
| `make BENCH CORNER=slow` | Runs one bench at one corner (tt, slow or fast) |
| `make model` | Runs the model bench at one corner: block runs, parameter table, the real-number model in Icarus and Verilator's lint |
| `make logic` | Runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make flow` | Places and routes the sequencer with the stock OpenROAD flow into build/flow |
| `make plots` | Draws the datasheet's curves into doc/plots from the run folders of the last `signoff run signoff/lavis.toml` |
| `make test` | Builds everything from source, then runs the project's own tests beside `signoff run` on each configuration in signoff/, and draws the curves into build/plots |
| `make crossings` | Runs the shorter benches at the four crossings of crossings/lavis.toml, outside CI (8.5 minutes on 8 cores for 1c67310) |
| `make convergence` | Runs the positive HBM benches at slow with a truncation-error tolerance of 0.5 and a 1 ns step limit (convergence/lavis.toml), outside CI; `FINE_CORNER=tt_fine` runs typical |
| `make ramps` | Powers the whole macro up on VDD ramps of 1, 3, 10, 30 and 100 ns at tt, slow and fast (ramps/lavis.toml) and prints the clamp's peak current for each, outside CI |

`make test` is what continuous integration runs.

## 4 Files

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, and lavis.sp, which only wires them |
| rtl/ | The wake-up sequencer in SystemVerilog |
| model/ | The real-number SystemVerilog model of the macro |
| flow/synth.tcl | Yosys mapping of the sequencer to the kit's standard cells |
| flow/route.sh, flow/orfs/ | The stock OpenROAD flow of the sequencer, its configuration and constraints |
| scripts/yosys_to_spice.py | Writes the sequencer's SPICE netlist from Yosys's output |
| scripts/oxide_probes.py, oxide_peak.py | Thin-oxide device list of the macro, and the worst gate-oxide voltage from the HBM waveforms |
| scripts/rule_check.py | The project's own measure of LU.b and the wide-metal spacing rules |
| scripts/model_bench.py | The model bench: block runs, parameter table and model run |
| scripts/logic_bench.sh | Runs the sequencer's testbench and reset test |
| scripts/plots.py | Draws the datasheet's curves from sign-off run folders |
| scripts/columns.py | Reads the named-column data files that the benches write, for the model bench and the plot script |
| benches/ | ngspice testbenches, and converter.sp, the converter's sampler and CDAC that load ain; the model's decks and testbench in benches/model, the sequencer's testbenches in benches/logic |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| layout/lavis_core.py | KLayout script that draws the detector, the switch and the gating from the kit's PCells |
| crossings/ | Corners for `make crossings`, outside CI |
| convergence/, ramps/ | Configurations for `make convergence` and `make ramps`, outside CI |
| tests/ | Tests of the netlist writer, the oxide measurement, the bench measurements, the rule script, the model bench, the logic bench, the flow's figures and the plot script, their cases and the planted faults |
| doc/ | Datasheet (doc/datasheet.md) with its curves in doc/plots, generated by scripts/plots.py, design review record and design notes |

## 5 Status

The last `signoff run` does not sign Lavis off. The CI run of 9571a9a
(`bash .ci/run` on a clean clone with shared/ beside it and an empty HOME)
took 1650 s (28 minutes) on 8 cores and exited 0. It ended SIGNOFF OPEN on
signoff/lavis.toml: every row that failed stands in `signoff/pending`
(hbm_node_peak, hbm_node_peak_step, hbm_oxide, hbm_idle_oxide and
trigger_mismatch). Its spec check took 1494 s, and its four planted faults
were caught in 143 s:
the switch's well strapped to the pad (kickback_forward), the switch's
pMOS left at one 1 um finger (ron, and the model's own model_ron_max) and
the READY flop without its asynchronous clear (logic_reset).
signoff/lavis_detector.toml, signoff/lavis_gating.toml and
signoff/lavis_switch.toml each ended SIGNOFF PASS beside it, with clean
DRC and matching LVS and, for the detector and the switch, their planted
layout faults caught. The project's tests (`make check`, 209 cases) passed,
and `make plots` drew the curves from the run's folders.

The run time depends on the machine and its load. The CI runs of 29c2741,
ddb0329, e01db7d and 233d675, with the earlier circuits, took 1390 to
1939 s. Since then the whole-circuit, kickback and HBM decks keep a
stricter truncation-error tolerance (design notes, section 8, note 26).
The extracted macro has about 700 transistors, half of them in the
sequencer, and the clocked benches spend most of their time in their
wake-ups, while the sequencer is clocked (design note 24), so the plan's
budget of 6000 CPU-seconds for a whole run is not kept.

Every open row stands in `signoff/pending` with its reason. Beside the HBM
rows it holds trigger_mismatch, the detector's release at the crossing
fast_rc_slow, the clamp's current during a power-up at fast (section 2)
and the pMOS of the switch reopening for a few nanoseconds when the pad
falls fast in power-down (design notes, section 9).

trigger_mismatch was met in earlier CI runs only because the trigger
bench's truncation-error tolerance of 2 stepped over a clamp pulse. At 1,
which the bench now needs to run through two samples at slow, mismatch
sample 12 at fast passes 1 mA through the clamp at 0.54 V of the 1 V/us
ramp, the same on the switch before its latest change (design notes,
section 9, note 5).
