.subckt small clk rst_n d_1 d_0 q_1 q_0 spare VDD VSS
x_001_ _000_ d_1 q_0 VDD VSS nand2
xstage_bit0 q_0 clk _000_ rst_n VDD VSS flop
xfirst first_Q_open clk VDD rst_n VDD VSS flop
x_002_ q_1 d_0 VDD VSS inv
vtie0 spare VSS 0
.ends small
