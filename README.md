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
bench of signoff/lavis.toml, and the pad diodes and clamp as schematics with
their stated resistances. The figures below come from the CI run of commit
6d5fc60 on a clean clone (`bash .ci/run`), read from the logs of its
`signoff run signoff/lavis.toml`, unless the row names another run. Corners
are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C).

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| ron, at VDD = 1.08 V | at most 1000 ohm | 51.5 | 445 | 20.2 | met |
| settle | at most 0.5 LSB (0.3 aimed at) | 0.134 | 0.263 | 0.178 | met |
| kickback_forward | at most 0.3 V (0.2 aimed at) | 0.095 | 0.074 | 0.133 | met |
| input_leakage (project) | at most 100 nA | 6.07 | 0.88 | 79.9 | met |
| trigger, release | 1.5 to 3.0 V, at least 1.45 V | 2.36, 2.05 | 2.67, 2.41 | 1.94, 1.57 | met |
| clamp_dc, clamp_ramp at 1.32 V, 85 C | at most 10 uA | 0.005, 0.33 | 0.001, 0.075 | 0.026, 2.30 | met |
| wake_time | at most 1000 ns | 626 | 879 | 563 | met |
| wake_ron | at most 1000 ohm | see below | see below | see below | the CI run's figures were wrong, see below |
| startup_ready (project) | at most 1000 ns | 564 | 817 | 563 | met; trig, well and clamp current settle at every corner |
| idd_active, idd_powerdown | 2 uA, 200 nA | 0.064 uA, 58.0 nA | | | met |
| function | at most 0.5 LSB | 0.019 | 0.028 | 0.292 | met |
| hbm_node_peak, awake and mid-wake | at most 2.5 V | 4.58 | 4.26 | 4.70 (signoff sim, after the run) | not met, pending |
| hbm_vdd_peak (project) | at most 3.3 V | 2.90 | 3.47 | 2.96 (signoff sim, after the run) | not met at slow, pending |
| hbm_negative_node_min (stretch) | at least -0.5 V | -0.97 | -1.01 | | not met |

In that CI run the wake bench gave a frozen-gate Ron of 998, 64280 and
6846 ohm. The bench had started to ramp its supplies from 0 V, and the
frozen copy of the switch took its supply's value at time zero in the DC
sweep, so its selector drove the ain shunt. After the fix (the copy's
supply keeps VDD as its DC value) `signoff sim` gave 502 ohm at slow and
11.7 ohm at fast. The same run stopped the HBM benches at fast on the zap's
first time point, and its power-down cases failed their own check on the
sequencer's en, which floats once its rail is cut. Both are changed since
(section 5). The drawn switch gives 27.8, 446.5 and 11.0 ohm alone
(signoff/lavis_switch.toml), and the extracted detector's release is at
least 1.526 V over 20 mismatch samples at fast.

Compact models have no oxide breakdown, snapback or thermal failure, so
these benches show that the converter's gate is isolated from the pad, not
a kV rating. The resistance of the discharge paths is estimated by hand and
stated in the pad diode and clamp netlists, because extraction gives
capacitance only.

The awake HBM cases fail because the switch's pad-facing sense is thick
oxide and reacts too late to the 10 ps edge, while the pad starts at VDD.
The edge of the zap now leaves VDD under 3.0 V, but at slow the tail of the
zap charges the floating VDD again after the detector has released, past
the detector's static trigger, so the VDD-peak rows and the thin-oxide rows
stay pending. Two stretch rows are not met: idd_powerdown_hot (319 nA at
85 C, of which the detector draws 288 nA) and hbm_neg_idle_node_min (about
-0.89 V).

The crossings (`make crossings`) ran on commit a121838, before the
detector was redrawn and the header added, on the schematic core. ron
(453 ohm worst), settle (0.32 LSB worst, at fast_rc_slow), clamp and
trigger were met. release missed at fast_rc_slow (1.38 V against 1.45 V),
kickback gave no figure at slow_rc_fast and supply none at slow_high
('timestep too small'), and idd_powerdown_hot reached 2171 nA at
fast_rc_slow. They have not been run on the drawn core.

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
| layout/lavis_core.py | KLayout script that draws the detector, the switch and the gating from the kit's PCells |
| crossings/ | Corners for `make crossings`, outside CI |
| tests/ | Tests of the netlist writer, the oxide measurement, the bench measurements and the rule script, their cases and the planted faults |
| doc/ | Design review record and design notes |

## 5 Status

The last `signoff run` does not sign Lavis off. The CI run of 6d5fc60
(`bash .ci/run` on a clean clone with an empty HOME) took 4019 s (67
minutes) on 8 cores, against the 30 minutes aimed at, and ended SIGNOFF
FAIL on signoff/lavis.toml (its spec check took 3837 s). Its failures:

- pulses did not finish within signoff's 30-minute limit at two corners,
  so pulse_wake_time and pulse_wake_ron had no figure. signoff schedules
  the project's rows after the specification's, so pulses started last.
- wake_ron read 998 to 64280 ohm, from the frozen copy's supply at 0 V in
  the DC sweep (fixed since, section 2).
- The HBM benches stopped at fast on the zap's first time point, and the
  power-down cases failed their check on the sequencer's en (both changed
  since). hbm at slow took 25 minutes with the charge tolerance they then
  set, which is removed since.
- trigger_mismatch and release_mismatch lost 3 of 60 runs, at slow
  sample 2, to 'timestep too small' at vdd. Not fixed.

The well_on_pad fault was caught. signoff/lavis_gating.toml and
signoff/lavis_switch.toml ended SIGNOFF PASS beside it, and
signoff/lavis_detector.toml failed only because its fault's patch no longer
applied. With the patch regenerated it ends SIGNOFF PASS.

The commits after 6d5fc60 change the wake and pulses benches' frozen copy,
the HBM benches' tolerances, edge and power-down check, the fault patch,
the pending list and the documents. They were checked bench by bench with
`signoff sim` (wake at slow and fast, each HBM bench at fast), not in a
whole CI run. Every open row stands in `signoff/pending` with its reason,
as does every part of the specification that is not built yet.
