// knitflop_dfrbp_1 functional testbench

`timescale 1ns/10ps

module knitflop_dfrbp_1_tb;

	reg clk, d, reset_b;
	wire q, q_n;
	integer checks, failures;

	knitflop_dfrbp_1 dut (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q), .Q_N(q_n));

	task expect_q(input value, input [8*40-1:0] label);
		begin
			checks = checks + 1;
			if (q === value && q_n === !value)
				$display("pass  %0s: Q %b Q_N %b", label, q, q_n);
			else begin
				failures = failures + 1;
				$display("FAIL  %0s: Q %b Q_N %b, expected Q %b", label, q, q_n, value);
			end
		end
	endtask

	task rise_clock;
		begin
			#5 clk = 1;
			#5;
		end
	endtask

	task fall_clock;
		begin
			#5 clk = 0;
			#5;
		end
	endtask

	initial begin
		checks = 0;
		failures = 0;

		// Reset at CLK low
		clk = 0; d = 1; reset_b = 0;
		#10 expect_q(0, "reset at CLK low");

		// Capture both values
		reset_b = 1;
		#10 rise_clock;
		expect_q(1, "D 1 captured");
		d = 0;
		#10 expect_q(1, "D 0 held while CLK high");
		fall_clock;
		expect_q(1, "D 0 not captured at the falling edge");
		rise_clock;
		expect_q(0, "D 0 captured");
		fall_clock;
		d = 1;
		rise_clock;
		expect_q(1, "D 1 captured again");

		// Reset at CLK high
		reset_b = 0;
		#1 expect_q(0, "reset at CLK high");
		fall_clock;
		rise_clock;
		expect_q(0, "reset held through a clock edge");

		// Release and capture
		reset_b = 1;
		fall_clock;
		expect_q(0, "released, no edge yet");
		rise_clock;
		expect_q(1, "D 1 captured after release");

		if (failures == 0)
			$display("all %0d checks passed", checks);
		else
			$display("%0d of %0d checks failed", failures, checks);
		$finish;
	end

endmodule
