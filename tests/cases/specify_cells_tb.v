// Testbench of the row cells' behavioural models: buffers, C-element hold and follow, reset.
`timescale 1ns/1ps

module specify_cells_tb;

	reg a, b, rn;
	wire y1, y4, q, qr;
	integer errors = 0;

	elv_dly_l1 dly1 (.A(a), .Y(y1));
	elv_dly_l4 dly4 (.A(a), .Y(y4));
	elv_c2 c2 (.A(a), .B(b), .Q(q));
	elv_c2r c2r (.A(a), .B(b), .RN(rn), .Q(qr));

	// Each step waits longer than any path delay of the cells.
	task step(input next_a, input next_b, input next_rn, input expect_q, input expect_qr, input [255:0] what);
		begin
			a = next_a;
			b = next_b;
			rn = next_rn;
			#5;
			if (y1 !== a || y4 !== a) begin
				$display("FAIL %0s: Y of elv_dly is %b %b with A = %b", what, y1, y4, a);
				errors = errors + 1;
			end
			if (q !== expect_q || qr !== expect_qr) begin
				$display("FAIL %0s: Q of elv_c2 = %b, of elv_c2r = %b, expected %b and %b", what, q, qr,
					expect_q, expect_qr);
				errors = errors + 1;
			end
		end
	endtask

	initial begin
		// POWER-UP
		step(0, 1, 1, 1'bx, 1'bx, "power-up");
		step(0, 1, 0, 1'bx, 0, "reset");
		step(1, 1, 0, 1, 0, "reset held");

		// FOLLOW AND HOLD
		step(1, 1, 1, 1, 1, "release");
		step(0, 1, 1, 1, 1, "hold 1 (A)");
		step(1, 0, 1, 1, 1, "hold 1 (B)");
		step(0, 0, 1, 0, 0, "follow 0");
		step(1, 0, 1, 0, 0, "hold 0 (A)");
		step(0, 1, 1, 0, 0, "hold 0 (B)");
		step(1, 1, 1, 1, 1, "follow 1");

		// RESET WHILE HIGH
		step(1, 1, 0, 1, 0, "reset from 1");
		step(0, 1, 0, 1, 0, "reset, inputs apart");
		step(0, 1, 1, 1, 0, "release, inputs apart");

		if (errors == 0)
			$display("PASS");
		else
			$fatal(1, "%0d errors", errors);
		$finish;
	end

endmodule
