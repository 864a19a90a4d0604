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
Xdetector vdd vss trig trig_b string_n1 string_n2 lavis_detector
Xgating   vdd vss pd trig_b clk en seq_ready en_sw ready seq_clk seq_pd vseq lavis_gating
Xswitch   pad ain vdd vss en_sw trig well sw_ok lavis_switch

* Switch n-well to substrate, which neither the pMOS model nor the extraction
* holds. The drawn wells cover 1057 um2 with 366 um of edge, which the kit's
* n-well diode (ddnwpsub, 0.070 fF/um2 and 0.47 fF/um at zero bias) turns
* into 292 fF at 0 V and 200 fF at 1.2 V.
Cnwell    well vss 200f

* Well capacitance of the detector's string, which neither the pMOS model
* nor the extraction holds. Each drawn well is 9.46 um x 5.10 um (48.3 um2,
* 29.1 um of edge). The kit's n-well-to-substrate junction (outer diode of
* its isolbox model) gives 0.070 fF/um2 and 0.47 fF/um at zero bias.
Cw1       string_n1 vss 17f
Cw2       string_n2 vss 17f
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
