// Behavioural model of the elv_bkfa carry-save slice.
`timescale 1ns/1ps

module elv_bkfa (SI, CI, A, KI, CE, SE, M, MB, SO, CO, KO);

	input SI, CI, A, KI;
	input CE, SE;
	input M, MB;
	output SO, CO, KO;

	// DYNAMIC NODES
	// Each node only discharges while its eval line is high and holds through the keeper, as the
	// transistors do, so a sum evaluated before the carry shows the same false 1.
	reg carry;	// carry node discharged
	reg sum;	// sum node discharged

	wire majority = (SI & CI) | (SI & A) | (CI & A);

	always @* begin
		if (!CE && !SE)
			carry = 1'b0;
		else if (majority)
			carry = 1'b1;
	end

	always @* begin
		if (!SE)
			sum = 1'b0;
		else if ((SI & CI & A) | (!carry & (SI | CI | A)))
			sum = 1'b1;
	end

	// OUTPUTS
	assign KO = carry;
	assign SO = M ? sum : SI;
	assign CO = M ? KI : CI;

endmodule
