* cells.spice -- three cells with the kit's port conventions
.subckt inv Y A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
.ends
.subckt nand2 Y A B
+ VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n ng=1
XP2 Y B VDD VDD sg13_lv_pmos w=1u l=130n ng=1
XN1 Y A n1 VSS sg13_lv_nmos w=1u l=130n ng=1
XN2 n1 B VSS VSS sg13_lv_nmos w=1u l=130n ng=1
.ends
.subckt flop Q CLK D RESET_B VDD VSS
XP1 Q D VDD VDD sg13_lv_pmos w=1u l=130n ng=1
XN1 Q CLK VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XN2 Q RESET_B VSS VSS sg13_lv_nmos w=1u l=130n ng=1
.ends
