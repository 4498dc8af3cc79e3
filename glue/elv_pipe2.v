// Two-stage 4-phase bundled-data micropipeline with normally transparent latches.
module elv_pipe2 (RIN, AIN, DIN, ROUT, AOUT, DOUT, RESETN);

	input RIN;
	output AIN;
	input [7:0] DIN;
	output ROUT;
	input AOUT;
	output [7:0] DOUT;
	input RESETN;

	wire rin_late;		// RIN after the input matched delay
	wire hold1, hold2;	// controller outputs, high while the stage holds a token
	wire open1, open2;	// latch enables, also the acknowledges inverted for the stage before
	wire aout_n;
	wire q1_0, q1_1, q1_2, q1_3, q1_4, q1_5, q1_6, q1_7;	// stage 1 latch outputs
	wire lo_mid, hi_mid;	// between the two elv_dly_l1 of each nibble branch
	wire lo_req2, hi_req2;
	wire req2;
	wire lo_rout, hi_rout;

	// INPUT MATCHED DELAY
	// Covers the DIN wires and the setup of the stage 1 latches, because DIN may settle as late as RIN rises.
	elv_dly_l1 u_rin_dly (.A(RIN), .Y(rin_late));

	// STAGE 1
	elv_c2r u_ctl1 (.A(rin_late), .B(open2), .RN(RESETN), .Q(hold1));
	sg13g2_inv_2 u_open1 (.A(hold1), .Y(open1));
	sg13g2_inv_1 u_ain (.A(open1), .Y(AIN));

	sg13g2_dlhq_1 u_lat1_0 (.D(DIN[0]), .GATE(open1), .Q(q1_0));
	sg13g2_dlhq_1 u_lat1_1 (.D(DIN[1]), .GATE(open1), .Q(q1_1));
	sg13g2_dlhq_1 u_lat1_2 (.D(DIN[2]), .GATE(open1), .Q(q1_2));
	sg13g2_dlhq_1 u_lat1_3 (.D(DIN[3]), .GATE(open1), .Q(q1_3));
	sg13g2_dlhq_1 u_lat1_4 (.D(DIN[4]), .GATE(open1), .Q(q1_4));
	sg13g2_dlhq_1 u_lat1_5 (.D(DIN[5]), .GATE(open1), .Q(q1_5));
	sg13g2_dlhq_1 u_lat1_6 (.D(DIN[6]), .GATE(open1), .Q(q1_6));
	sg13g2_dlhq_1 u_lat1_7 (.D(DIN[7]), .GATE(open1), .Q(q1_7));

	// STAGE 1 TO 2 MATCHED DELAY
	// One branch per nibble of latches. The join has equal inputs at idle, so it needs no reset.
	elv_dly_l1 u_req2_lo_0 (.A(hold1), .Y(lo_mid));
	elv_dly_l1 u_req2_lo_1 (.A(lo_mid), .Y(lo_req2));
	elv_dly_l1 u_req2_hi_0 (.A(hold1), .Y(hi_mid));
	elv_dly_l1 u_req2_hi_1 (.A(hi_mid), .Y(hi_req2));
	elv_c2 u_req2_join (.A(lo_req2), .B(hi_req2), .Q(req2));

	// STAGE 2
	sg13g2_inv_1 u_aout_n (.A(AOUT), .Y(aout_n));
	elv_c2r u_ctl2 (.A(req2), .B(aout_n), .RN(RESETN), .Q(hold2));
	sg13g2_inv_2 u_open2 (.A(hold2), .Y(open2));

	sg13g2_dlhq_1 u_lat2_0 (.D(q1_0), .GATE(open2), .Q(DOUT[0]));
	sg13g2_dlhq_1 u_lat2_1 (.D(q1_1), .GATE(open2), .Q(DOUT[1]));
	sg13g2_dlhq_1 u_lat2_2 (.D(q1_2), .GATE(open2), .Q(DOUT[2]));
	sg13g2_dlhq_1 u_lat2_3 (.D(q1_3), .GATE(open2), .Q(DOUT[3]));
	sg13g2_dlhq_1 u_lat2_4 (.D(q1_4), .GATE(open2), .Q(DOUT[4]));
	sg13g2_dlhq_1 u_lat2_5 (.D(q1_5), .GATE(open2), .Q(DOUT[5]));
	sg13g2_dlhq_1 u_lat2_6 (.D(q1_6), .GATE(open2), .Q(DOUT[6]));
	sg13g2_dlhq_1 u_lat2_7 (.D(q1_7), .GATE(open2), .Q(DOUT[7]));

	// OUTPUT MATCHED DELAY
	// ROUT falls with hold2, ahead of the latch 2 reopening, so DOUT holds while ROUT is high. The
	// elv_dly outputs fall in one short edge, well before the receiver can let hold2 rise again.
	elv_dly_l4 u_rout_lo (.A(hold2), .Y(lo_rout));
	elv_dly_l4 u_rout_hi (.A(hold2), .Y(hi_rout));
	sg13g2_and3_1 u_rout (.A(hold2), .B(lo_rout), .C(hi_rout), .X(ROUT));

endmodule
