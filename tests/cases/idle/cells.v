// cells.v -- pin directions of the three cells
module inv (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

module nand2 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
endmodule

module flop (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule
