// tb_static.v -- exhaustive testbench for a static full-adder slice model.
//
//   iverilog -g2012 -gspecify -DCELL=<module> -o <out>.vvp tb_static.v <model>.v
//
// Result lines (one per check, machine-readable, parsed by tests/verilog.test):
//   ROW   row=<i> A=<b> B=<b> CIN=<b> SUM=<b> COUT=<b> exp_sum=<b> exp_cout=<b> OK|BAD
//   EDGE  row=<i> in=<A|B|CIN> SUM=<b> COUT=<b> exp_sum=<b> exp_cout=<b> OK|BAD
//   DELAY row=<i> in=<A|B|CIN> out=<SUM|COUT> ps=<n> OK|BAD     (BAD: no change, or zero delay)
//   RESULT PASS|FAIL rows=<n> checks=<n> fail=<n>
`timescale 1ns/1ps
`ifndef CELL
`define CELL mirror28
`endif
module tb;
	reg A, B, CIN;
	wire SUM, COUT;
	`CELL dut (.A(A), .B(B), .CIN(CIN), .SUM(SUM), .COUT(COUT));

	integer i, k, rows, checks, fails;
	reg es, ec, es0, ec0;
	realtime t0, t_sum, t_cout;
	reg [8*3-1:0] name;

	always @(SUM)  t_sum  = $realtime;
	always @(COUT) t_cout = $realtime;

	function automatic [1:0] fa(input [2:0] v);   // {sum, cout}
		fa = {^v, (v[2] & v[1]) | (v[2] & v[0]) | (v[1] & v[0])};
	endfunction

	task check_delay(input integer row, input [8*3-1:0] in, input [8*4-1:0] out, input realtime t);
		integer ps;
		begin
			checks = checks + 1;
			ps = (t >= t0) ? $rtoi((t - t0) * 1000.0 + 0.5) : -1;
			if (ps > 0)
				$display("DELAY row=%0d in=%0s out=%0s ps=%0d OK", row, in, out, ps);
			else begin
				$display("DELAY row=%0d in=%0s out=%0s ps=%0d BAD", row, in, out, ps);
				fails = fails + 1;
			end
		end
	endtask

	initial begin
		rows = 0; checks = 0; fails = 0;
		// the eight rows of the truth table
		for (i = 0; i < 8; i = i + 1) begin
			{A, B, CIN} = i[2:0];
			#2;
			{es, ec} = fa(i[2:0]);
			rows = rows + 1; checks = checks + 1;
			if (SUM === es && COUT === ec)
				$display("ROW row=%0d A=%b B=%b CIN=%b SUM=%b COUT=%b exp_sum=%b exp_cout=%b OK", i, A, B, CIN, SUM, COUT, es, ec);
			else begin
				$display("ROW row=%0d A=%b B=%b CIN=%b SUM=%b COUT=%b exp_sum=%b exp_cout=%b BAD", i, A, B, CIN, SUM, COUT, es, ec);
				fails = fails + 1;
			end
		end
		// every single-input toggle from every row: value after the edge, and the delay
		// from the input edge to each output that must change (SUM always, COUT sometimes)
		for (i = 0; i < 8; i = i + 1) begin
			for (k = 2; k >= 0; k = k - 1) begin
				{A, B, CIN} = i[2:0];
				#2;
				name = (k == 2) ? "A" : (k == 1) ? "B" : "CIN";
				t0 = $realtime;
				{A, B, CIN} = i[2:0] ^ (3'b1 << k);
				#2;
				{es, ec} = fa(i[2:0] ^ (3'b1 << k));
				checks = checks + 1;
				if (SUM === es && COUT === ec)
					$display("EDGE row=%0d in=%0s SUM=%b COUT=%b exp_sum=%b exp_cout=%b OK", i, name, SUM, COUT, es, ec);
				else begin
					$display("EDGE row=%0d in=%0s SUM=%b COUT=%b exp_sum=%b exp_cout=%b BAD", i, name, SUM, COUT, es, ec);
					fails = fails + 1;
				end
				check_delay(i, name, "SUM", t_sum);
				{es0, ec0} = fa(i[2:0]);
				if (ec != ec0)
					check_delay(i, name, "COUT", t_cout);
			end
		end
		$display("RESULT %0s rows=%0d checks=%0d fail=%0d", (fails == 0 && rows == 8) ? "PASS" : "FAIL", rows, checks, fails);
		$finish;
	end
endmodule
