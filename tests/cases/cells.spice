* ============================================================================
* cells.spice  Port orders of three kit standard cells
* ============================================================================

* Only the .subckt lines matter to the converter. They repeat the kit's port
* orders, with the flip-flop's line split to exercise continuation lines.

.subckt sg13g2_nand2b_1 Y A_N B VDD VSS
.ends

.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
.ends

.subckt sg13g2_tiehi L_HI VDD VSS
.ends
