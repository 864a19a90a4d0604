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

RESULTS_TABLE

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
