* ============================================================================
* lavis.sp  Lavis top level, wiring only
* ============================================================================

.include ../build/lavis_sequencer.sp

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------

.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well
Xdiodes   pad vdd vss                         lavis_pad_diodes
Xclamp    vdd vss trig                        lavis_clamp
Xdetector vdd vss trig trig_b                 lavis_detector
Xgating   vdd vss pd trig_b en en_sw          lavis_gating
Xswitch   pad ain vdd vss en_sw trig well sw_ok lavis_switch
.ends lavis_analog

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt lavis pad ain vdd vss pd clk rst_n ready
Xanalog    pad ain vdd vss pd en trig sw_ok well lavis_analog
Xsequencer clk rst_n pd trig sw_ok en ready vdd vss lavis_sequencer
.ends lavis
