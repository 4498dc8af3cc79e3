// elv_bkfa with an ANSI header over several lines, in the order of signoff/elvimo.toml
module elv_bkfa #(parameter WIDTH = 1) (
	input wire SI, CI,  // vectors
	input A, KI,
	input CE, /* eval lines */ SE,
	input [WIDTH-1:0] M, MB,
	output reg SO, output CO, output KO
);
endmodule
