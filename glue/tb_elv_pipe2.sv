// Testbench of elv_pipe2: a seeded 4-phase sender and receiver, started from a chosen power-up state.
`timescale 1ns/1ps

module tb_elv_pipe2;

	// SETTINGS
	// +power=N sets ctl1 (bit 0), ctl2 (bit 1) and the stage 2 join (bit 2) before reset.
	integer seed = 7;
	integer check_seed;
	integer tokens = 20;
	integer power = 0;
	bit use_reset = 1;
	bit early_ack = 0;
	bit strict = 0;		// DOUT may not change in the same step as ROUT falls (annotated runs)

	// DUT
	logic RIN = 0, AOUT = 0, RESETN = 1;
	logic [7:0] DIN = 0;
	wire AIN, ROUT;
	wire [7:0] DOUT;

	elv_pipe2 dut (.RIN(RIN), .AIN(AIN), .DIN(DIN), .ROUT(ROUT), .AOUT(AOUT), .DOUT(DOUT), .RESETN(RESETN));

`ifdef SDF
	initial $sdf_annotate(`SDF, dut);
`endif

	// RESULTS
	integer errors = 0;
	integer received = 0;
	bit running = 0;
	logic [7:0] expected [0:255];
	realtime rout_fall = -1.0;

	task automatic fail(input string message);
		errors++;
		$display("ERROR at %t: %s", $realtime, message);
	endtask

	// One pause in sixteen is long, as a slow client would make it.
	task automatic pause(inout integer state);
		integer draw;
		draw = $unsigned($random(state)) % 16;
		#(draw == 0 ? 40 : draw % 4);
	endtask

	// SENDER
	// DIN settles in the same step as RIN rises, and is scrambled once AIN has risen.
	task automatic sender();
		integer data_state, time_state, index;
		data_state = seed;
		time_state = seed + 1000;
		for (index = 0; index < tokens; index++) begin
			DIN = $random(data_state);
			RIN = 1;
			wait (AIN === 1'b1);
			pause(time_state);
			DIN = $random(time_state);
			RIN = 0;
			wait (AIN === 1'b0);
			pause(time_state);
		end
	endtask

	// RECEIVER
	task automatic receiver();
		integer time_state;
		time_state = seed + 2000;
		forever begin
			wait (ROUT === 1'b1);
			if (received >= tokens)
				fail($sformatf("extra token %02h", DOUT));
			else if (DOUT !== expected[received])
				fail($sformatf("token %0d is %02h, expected %02h", received, DOUT, expected[received]));
			received++;
			pause(time_state);
			AOUT = 1;
			if (early_ack) begin
				#1 AOUT = 0;
			end else begin
				wait (ROUT === 1'b0);
				pause(time_state);
				AOUT = 0;
			end
		end
	endtask

	// DOUT HOLD
	// A change in the step in which ROUT falls is accepted in zero-delay runs, whose order is arbitrary.
	always @(negedge ROUT)
		rout_fall = $realtime;

	realtime dout_change;

	always @(DOUT)
		if (running) begin
			dout_change = $realtime;
			#0.001;
			if (ROUT === 1'b1 || (strict && rout_fall == dout_change))
				fail($sformatf("DOUT changed to %02h while ROUT was high", DOUT));
		end

	// POWER-UP STATE
	// Each C-element is driven to its state through its inputs, so any model of the cell will do. The
	// join goes first and is checked before ctl2's forced A input, which is the join's own output net,
	// hides it. The forces wait a step so that every model's processes are running.
	task automatic power_up();
		#1;
		if (power[2]) begin
			force dut.u_req2_join.A = 1'b1;
			force dut.u_req2_join.B = 1'b1;
		end else begin
			force dut.u_req2_join.A = 1'b0;
			force dut.u_req2_join.B = 1'b0;
		end
		#1;
		if (dut.u_req2_join.Q !== power[2])
			fail("power-up state of u_req2_join not reached");
		if (power[1]) begin
			force dut.u_ctl2.A = 1'b1;
			force dut.u_ctl2.B = 1'b1;
		end else begin
			force dut.u_ctl2.A = 1'b0;
			force dut.u_ctl2.B = 1'b0;
		end
		#1;
		if (dut.u_ctl2.Q !== power[1])
			fail("power-up state of u_ctl2 not reached");
		if (power[0]) begin
			force dut.u_ctl1.A = 1'b1;
			force dut.u_ctl1.B = 1'b1;
		end else begin
			force dut.u_ctl1.A = 1'b0;
			force dut.u_ctl1.B = 1'b0;
		end
		#1;
		if (dut.u_ctl1.Q !== power[0])
			fail("power-up state of u_ctl1 not reached");
		release dut.u_req2_join.A;
		release dut.u_req2_join.B;
		release dut.u_ctl2.A;
		release dut.u_ctl2.B;
		release dut.u_ctl1.A;
		release dut.u_ctl1.B;
	endtask

	initial begin
		integer state, index;
		$timeformat(-9, 3, " ns", 0);
		void'($value$plusargs("seed=%d", seed));
		check_seed = seed;
		void'($value$plusargs("check_seed=%d", check_seed));
		void'($value$plusargs("tokens=%d", tokens));
		void'($value$plusargs("power=%d", power));
		if ($test$plusargs("noreset"))
			use_reset = 0;
		if ($test$plusargs("early_ack"))
			early_ack = 1;
		if ($test$plusargs("strict"))
			strict = 1;

		if (tokens < 1 || tokens > 256)
			$fatal(1, "tokens must be 1 to 256");
		state = check_seed;
		for (index = 0; index < tokens; index++)
			expected[index] = $random(state);

		power_up();
		#5;
		if (use_reset) begin
			RESETN = 0;
			#20 RESETN = 1;
		end
		#5;
		if (AIN !== 1'b0 || ROUT !== 1'b0)
			fail($sformatf("after reset AIN is %b and ROUT is %b", AIN, ROUT));

		running = 1;
		fork
			sender();
			receiver();
		join_any
		wait (received >= tokens || errors > 0);
		#200;

		$display("power-up ctl1=%0d ctl2=%0d join=%0d, seed %0d: %0d of %0d tokens, %0d errors",
			power[0], power[1], power[2], seed, received, tokens, errors);
		if (errors > 0 || received != tokens)
			$fatal(1, "elv_pipe2 testbench failed");
		$finish;
	end

	// WATCHDOG
	initial begin
		#10000;
		$display("timeout with %0d of %0d tokens", received, tokens);
		$fatal(1, "elv_pipe2 testbench timed out");
	end

endmodule
