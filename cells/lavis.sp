* ============================================================================
* lavis.sp  Lavis top level, wiring only
* ============================================================================

.include ../build/lavis_sequencer.sp

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------

* The sequencer's side of the gating follows the first nine ports: its clock
* in and out, its ready in, the port ready out, its clear and its rail.
.subckt lavis_analog pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq
Xdiodes   pad vdd vss                         lavis_pad_diodes
Xclamp    vdd vss trig                        lavis_clamp
Xdetector vdd vss trig trig_b                 lavis_detector
Xgating   vdd vss pd trig_b clk en seq_ready en_sw ready seq_clk seq_pd vseq lavis_gating
Xswitch   pad ain vdd vss en_sw trig well sw_ok lavis_switch
.ends lavis_analog

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

* The sequencer runs from vseq, the gating's switched rail, and reaches the
* port ready only through the gating's isolation.
.subckt lavis pad ain vdd vss pd clk rst_n ready
Xanalog    pad ain vdd vss pd en trig sw_ok well clk seq_ready ready seq_clk seq_pd vseq lavis_analog
Xsequencer seq_clk rst_n seq_pd trig sw_ok en seq_ready vseq vss lavis_sequencer
.ends lavis
