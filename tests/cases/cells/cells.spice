* Kit pin order of the cells in encoder.v
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_buf_4 X A VDD VSS
.ends
.subckt sg13g2_buf_8 X A VDD VSS
.ends
.subckt sg13g2_nor4_1 Y A B C D VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
