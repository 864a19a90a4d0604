* ============================================================================
* frozen_switch.sp  Switch copy with its gates held, for the Ron sweep
* ============================================================================

* The control block forces the gate and well voltages taken when ready
* rises onto this copy, whose Ron is then swept from 0 V to VDD.
Vcopy   vcopy      0 {vdd}
Xfrozen pad_f ain_f vcopy 0 vcopy trig_f well_f ok_f lavis_switch
Vtrig_f trig_f     0 0
Vgn_f   xfrozen.gn 0 0
Vgp_f   xfrozen.gp 0 {vdd}
Vwell_f well_f     0 {vdd}
Vpad_f  pad_f      0 0
Vtest_f ain_f pad_f 1m
