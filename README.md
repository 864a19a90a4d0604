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

The figures below come from the schematic (the gating as its extracted
layout), in the `signoff run signoff/lavis.toml` that CI ran on a clean
clone of commit 89e05a6, unless the row names another run. That run printed
the failing rows with their figures and did not keep the met ones, so the
met figures come from the `signoff sim` runs named. Corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C).

| Row | Limit | tt | slow | fast | Status | Run |
|---|---|---|---|---|---|---|
| hbm_node_peak, awake and mid-wake | at most 2.5 V | | | 5.12 (worst) | not met, pending | CI, 89e05a6 |
| hbm_idle_node_peak (project) | at most 2.5 V | | 3.28 (worst) | | not met, pending; 2.26 to 3.28 over the corners | CI, 89e05a6 |
| hbm_vdd_peak, hbm_idle_vdd_peak (project) | at most 3.3 V | | | 3.39, 3.41 (worst) | not met, pending; 3.25 to 3.41 over the corners | CI, 89e05a6 |
| hbm_oxide rows (project) | at most 2.5 V | | | 3.63 (hbm) | not met, pending | CI, 89e05a6 |
| hbm_negative_node_min (stretch) | at least -0.5 V | no figure | | | not met | CI, 89e05a6 |
| ron, at VDD = 1.08 V | at most 1000 ohm | 51.5 | 447 | 20.2 | met | switch branch 2cb7deb, signoff sim |
| settle | at most 0.5 LSB | 0.136 | 0.265 | 0.184 | met | switch branch 2cb7deb |
| kickback_forward | at most 0.3 V | 0.101 | 0.081 | 0.140 | met | switch branch 2cb7deb |
| input_leakage (project) | at most 100 nA | 6.9 | 0.98 | no figure in CI | pending | switch branch 2cb7deb; CI |
| function | at most 0.5 LSB | 0.019 | 0.027 | 0.290 | met | switch branch 2cb7deb |
| trigger, release | 1.5 to 3.0 V, at least 1.45 V | 2.28, 2.01 | 2.60, 2.38 | 1.84, 1.51 | met | detector branch d71c3dc |

Every other binding and project row was met in the CI run of 89e05a6 or
stands in `signoff/pending` with its reason. Two stretch rows are not met
there: idd_powerdown_hot (348 nA at 85 C against 50 nA) and
hbm_neg_idle_node_min (-0.90 V at slow against -0.5 V). The thin-oxide rows fail
because every thin device on vdd sees the VDD peak under the zap. The awake
HBM case without inductance fails because the switch's pad-facing sense is
now thick oxide and reacts too late to the 10 ps edge, while the pad starts
at VDD.

Compact models have no oxide breakdown, snapback or thermal failure, so
these benches show that the converter's gate is isolated from the pad, not
a kV rating. The resistance of the discharge paths is estimated by hand and
stated in the pad diode and clamp netlists, because extraction gives
capacitance only.

The detector and the gating are drawn by layout/lavis_core.py from the
kit's PCells. The gating passes its own configuration (DRC clean, LVS match)
and runs extracted in every bench. The drawn detector lacks the edge hold
added to its schematic since, so its LVS is open and the macro benches use
its schematic. scripts/rule_check.py measures LU.b and the wide-metal
spacing rules on each drawn block.

## 3 Use

The project needs ngspice, Yosys (with read_slang built in), Python 3 with
pytest, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off
command installed on the design machines. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in the pending list, `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | Builds the sequencer netlist and runs the whole-circuit bench (system) at typical, printing its figures |
| `make BENCH CORNER=slow` | Runs one bench at one corner (tt, slow or fast) |
| `make test` | Builds everything from source, runs the project's own tests, then `signoff run` on each configuration in signoff/ |

`make test` is what continuous integration runs.

## 4 Files

| Path | Contents |
|---|---|
| cells/ | One hand-written SPICE subcircuit per block, and lavis.sp, which only wires them |
| rtl/ | The wake-up sequencer in SystemVerilog |
| flow/synth.tcl | Yosys mapping of the sequencer to the kit's standard cells |
| scripts/yosys_to_spice.py | Writes the sequencer's SPICE netlist from Yosys's output |
| scripts/oxide_probes.py, oxide_peak.py | Thin-oxide device list of the macro, and the worst gate-oxide voltage from the HBM waveforms |
| scripts/rule_check.py | The project's own measure of LU.b and the wide-metal spacing rules |
| benches/ | ngspice testbenches, and converter.sp, the converter's sampler and CDAC that load ain |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| layout/lavis_core.py | KLayout script that draws the detector and the gating (the switch is drawn but not signed off) |
| crossings/ | Corners for `make crossings`, outside CI |
| tests/ | Tests of the netlist writer, the oxide measurement, the bench measurements and the rule script, their cases and the planted faults |
| doc/ | Design review record and design notes |

## 5 Status

The last `signoff run` does not sign Lavis off. Every row that fails stands
in `signoff/pending` with its reason, as does every part of the
specification that is not built yet. The CI run of 89e05a6 took 45 minutes
for signoff/lavis.toml on 8 cores, above the 30 minutes aimed at, mostly in
the four HBM benches. `make crossings` runs the shortest bench of each block
at the crossings of the ranges and has not been run yet.
