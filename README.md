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

Every figure below comes from the schematic, with estimated wire loads and
no layout, in the run `signoff run signoff/lavis.toml` that `make test`
starts (continuous integration on a clean clone). Corners are tt (1.2 V,
27 C), slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C), with the
conditions that a row sets itself. Mismatch rows give the range over 20
fixed-seed samples at each corner.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| hbm_node_peak, ain peak under 2 kV HBM | at most 2.5 V | 2.72 | 2.05 | 3.08 | not met, pending |
| hbm_negative_node_min, ain under -2 kV HBM (stretch) | at least -0.5 V | -0.93 | | -0.87 | not met, no figure at slow |
| ron, at VDD = 1.08 V | at most 1000 ohm | 51.3 | 443 | 20.1 | met |
| ron_mismatch, at VDD = 1.08 V | at most 1000 ohm | 50.4 to 53.1 | 424 to 468 | 19.8 to 20.8 | met |
| settle, error 100 ns after a full-scale step | at most 0.5 LSB | 0.131 | 0.241 | 0.492 | met |
| kickback_forward, junction to well | at most 0.3 V | 0.252 | 0.217 | 0.268 | met |
| trigger, VDD at 1 mA of clamp current | 1.5 to 3.0 V | 2.28 | 2.60 | 1.84 | met |
| trigger_mismatch | 1.5 to 3.0 V | 2.26 to 2.30 | 2.59 to 2.62 | 1.81 to 1.85 | met |
| release (project row), VDD at trig release | at least 1.45 V | 2.01 | 2.38 | 1.52 | met |
| release_mismatch (project row) | at least 1.45 V | 1.99 to 2.03 | 2.36 to 2.40 | 1.48 to 1.54 | met |
| clamp_dc, 1.32 V, 85 C | at most 10 uA | 0.0053 | 0.0011 | 0.026 | met |
| clamp_ramp, 100 ns ramp to 1.32 V, 85 C | at most 10 uA | 0.128 | 0.034 | 0.687 | met |
| wake_time, pd release to ready | at most 1000 ns | 594 | 591 | 648 | met |
| wake_ron, Ron at the instant ready rises | at most 1000 ohm | 29.8 | 502 | 11.7 | met |
| idd_active | at most 2 uA | 0.065 | | | met |
| idd_powerdown | at most 200 nA | 61.6 | | | met |
| idd_powerdown_hot, 85 C (stretch) | at most 50 nA | 366 | | | not met |
| function_typical, worst sampled error | at most 0.5 LSB | 0.022 | | | met |
| function, worst sampled error | at most 0.5 LSB | 0.022 | 0.025 | 0.430 | met |
| model_ron | at most 10 % | | | | not built, pending |
| logic_bench, logic_reset | 0 | | | | not built, pending |
| logic_setup_slack, logic_hold_slack, logic_route | at least 0 ns, 0 | | | | not built, pending |

The HBM row fails in one case of four, where the macro starts awake and the
tester has no inductance. The pad then rises by volts in about 10 ps, and
ain follows it through the closed switch for about 60 ps before the switch
opens. With the standard's 7.5 uH, and from the cleared state, ain stays
under 2.1 V at every corner. The negative HBM bench stops with 'timestep too
small' in one case at slow, so the stretch row has no figure there. The
cases that finished gave -0.77 to -1.01 V, short of the -0.5 V stretch limit. The
power-down current at 85 C is dominated by the leakage of the sequencer's
standard cells. The settling error at fast is mostly leakage at 85 C through
the 1 kOhm source, not settling time, and leaves little margin.

Compact models have no oxide breakdown, snapback or thermal failure, so
these benches show that the converter's gate is isolated from the pad, not
a kV rating. The resistance of the discharge paths is estimated by hand and
stated in the pad diode and clamp netlists, because extraction gives
capacitance only.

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
| benches/ | ngspice testbenches, and converter.sp, the converter's sampler and CDAC that load ain |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Tests of the netlist writer, their cases and the planted faults |
| doc/ | Design review record and design notes |

## 5 Status

The last `signoff run` ends SIGNOFF OPEN, so Lavis is not signed off. Every
row that fails stands in `signoff/pending` with its reason, as does every
part of the specification that is not built yet: the drawn and extracted
core, the project's own measurement of two layout rules, the real-number
model, the sequencer's self-checking bench, its Icarus reset test and its
OpenROAD flow, the datasheet, and the planted faults that need those parts.
One planted circuit fault is in place: tests/faults/well_on_pad.patch ties
the switch pMOS well straight to the pad, and it fails the kickback row.

A whole `signoff run` took 27 minutes of wall time and 157 minutes of CPU on
8 cores, above the 25 minutes planned. The wake bench is the longest run,
at about 11 minutes a corner.
