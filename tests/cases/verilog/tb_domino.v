// tb_domino.v -- exhaustive testbench for the domino27 full-adder slice model.
//
//   iverilog -g2012 -gspecify -o <out>.vvp tb_domino.v domino27.v
//
// For each of the eight input rows (inputs applied while CLK = 0, 2 ns before the rise):
//   PRE   phase=before  outputs 0 while CLK = 0 with the new inputs applied
//   EVAL                outputs = function of the inputs 2 ns after CLK rises
//   PRE   phase=after   outputs back to 0 2 ns after CLK falls
//   DELAY               CLK rise -> each output that rises, CLK fall -> each output that falls
// then the two documented misuse cases:
//   VIOL  kind=eval     an input edge while CLK = 1: SUM and COUT must go X
//   VIOL  kind=setup    an input edge 10 ps before CLK rises: the evaluation gives X
//   VIOL  kind=clear    the next precharge brings both outputs back to 0
// Result lines (machine-readable, parsed by tests/verilog.test):
//   PRE   row=<i> phase=<before|after> SUM=<b> COUT=<b> OK|BAD
//   EVAL  row=<i> A=<b> B=<b> CIN=<b> SUM=<b> COUT=<b> exp_sum=<b> exp_cout=<b> OK|BAD
//   DELAY row=<i> edge=<posedge|negedge> out=<SUM|COUT> ps=<n> OK|BAD  (BAD: no change, or zero delay)
//   VIOL  kind=<eval|setup|clear> SUM=<b> COUT=<b> exp=<b> OK|BAD
//   RESULT PASS|FAIL rows=<n> checks=<n> fail=<n>
`timescale 1ns/1ps
module tb;
	reg A, B, CIN, CLK;
	wire SUM, COUT;
	domino27 dut (.A(A), .B(B), .CIN(CIN), .CLK(CLK), .SUM(SUM), .COUT(COUT));

	integer i, rows, checks, fails;
	reg es, ec;
	realtime t0, t_sum, t_cout;

	always @(SUM)  t_sum  = $realtime;
	always @(COUT) t_cout = $realtime;

	function automatic [1:0] fa(input [2:0] v);   // {sum, cout}
		fa = {^v, (v[2] & v[1]) | (v[2] & v[0]) | (v[1] & v[0])};
	endfunction

	task pre(input integer row, input [8*6-1:0] phase);
		begin
			checks = checks + 1;
			if (SUM === 1'b0 && COUT === 1'b0)
				$display("PRE row=%0d phase=%0s SUM=%b COUT=%b OK", row, phase, SUM, COUT);
			else begin
				$display("PRE row=%0d phase=%0s SUM=%b COUT=%b BAD", row, phase, SUM, COUT);
				fails = fails + 1;
			end
		end
	endtask

	task check_delay(input integer row, input [8*7-1:0] edge_, input [8*4-1:0] out, input realtime t);
		integer ps;
		begin
			checks = checks + 1;
			ps = (t >= t0) ? $rtoi((t - t0) * 1000.0 + 0.5) : -1;
			if (ps > 0)
				$display("DELAY row=%0d edge=%0s out=%0s ps=%0d OK", row, edge_, out, ps);
			else begin
				$display("DELAY row=%0d edge=%0s out=%0s ps=%0d BAD", row, edge_, out, ps);
				fails = fails + 1;
			end
		end
	endtask

	task viol(input [8*5-1:0] kind, input exp);
		begin
			checks = checks + 1;
			if (SUM === exp && COUT === exp)
				$display("VIOL kind=%0s SUM=%b COUT=%b exp=%b OK", kind, SUM, COUT, exp);
			else begin
				$display("VIOL kind=%0s SUM=%b COUT=%b exp=%b BAD", kind, SUM, COUT, exp);
				fails = fails + 1;
			end
		end
	endtask

	initial begin
		rows = 0; checks = 0; fails = 0;
		A = 0; B = 0; CIN = 0; CLK = 0;
		#2;
		for (i = 0; i < 8; i = i + 1) begin
			// precharge phase, new inputs
			{A, B, CIN} = i[2:0];
			#2;
			pre(i, "before");
			// evaluate
			{es, ec} = fa(i[2:0]);
			t0 = $realtime;
			CLK = 1;
			#2;
			rows = rows + 1; checks = checks + 1;
			if (SUM === es && COUT === ec)
				$display("EVAL row=%0d A=%b B=%b CIN=%b SUM=%b COUT=%b exp_sum=%b exp_cout=%b OK", i, A, B, CIN, SUM, COUT, es, ec);
			else begin
				$display("EVAL row=%0d A=%b B=%b CIN=%b SUM=%b COUT=%b exp_sum=%b exp_cout=%b BAD", i, A, B, CIN, SUM, COUT, es, ec);
				fails = fails + 1;
			end
			if (es) check_delay(i, "posedge", "SUM", t_sum);
			if (ec) check_delay(i, "posedge", "COUT", t_cout);
			// precharge again
			t0 = $realtime;
			CLK = 0;
			#2;
			pre(i, "after");
			if (es) check_delay(i, "negedge", "SUM", t_sum);
			if (ec) check_delay(i, "negedge", "COUT", t_cout);
		end

		// misuse 1: input edge during evaluation -> X (model's documented choice)
		{A, B, CIN} = 3'b011;
		#2 CLK = 1;
		#2 A = 1;                 // 011 -> 111 while CLK = 1
		#2 viol("eval", 1'bx);
		CLK = 0;
		#2 viol("clear", 1'b0);
		// misuse 2: setup violation, input edge 10 ps before CLK rises -> X
		A = 0;
		#0.01 CLK = 1;
		#2 viol("setup", 1'bx);
		CLK = 0;
		#2 viol("clear", 1'b0);

		$display("RESULT %0s rows=%0d checks=%0d fail=%0d", (fails == 0 && rows == 8) ? "PASS" : "FAIL", rows, checks, fails);
		$finish;
	end
endmodule
