// Faulty elv_c2 that follows A alone, which the cells' testbench must refuse.
`timescale 1ns/1ps

module elv_c2 (A, B, Q);

	input A, B;
	output Q;

	assign Q = A;

endmodule
