// tb_comp42.v -- exhaustive testbench for the 4:2 compressor slice model (cells/comp42/comp42.v).
//
//   iverilog -g2012 -gspecify -o <out>.vvp tb_comp42.v comp42.v
//
// Result lines (one per check, machine-readable, parsed by tests/verilog.test):
//   ROW   row=<i> X1..CIN=<bbbbb> SUM=<b> CARRY=<b> COUT=<b> exp=<bbb> OK|BAD
//   EDGE  row=<i> in=<X1|X2|X3|X4|CIN> SUM=<b> CARRY=<b> COUT=<b> exp=<bbb> OK|BAD
//   DELAY row=<i> in=<name> out=<SUM|CARRY|COUT> ps=<n> OK|BAD   (BAD: no change, or zero delay)
//   RESULT PASS|FAIL rows=<n> checks=<n> fail=<n>
// A row number is X1 X2 X3 X4 CIN read as a binary number (X1 the most significant bit).
`timescale 1ns/1ps
module tb;
	reg [4:0] v;            // {X1, X2, X3, X4, CIN}
	wire SUM, CARRY, COUT;
	comp42 dut (.X1(v[4]), .X2(v[3]), .X3(v[2]), .X4(v[1]), .CIN(v[0]), .SUM(SUM), .CARRY(CARRY), .COUT(COUT));

	integer i, k, rows, checks, fails;
	reg [2:0] e, e0;        // {SUM, CARRY, COUT}
	realtime t0, t_sum, t_carry, t_cout;
	reg [8*3-1:0] name;

	always @(SUM)   t_sum   = $realtime;
	always @(CARRY) t_carry = $realtime;
	always @(COUT)  t_cout  = $realtime;

	// the compressor from its two adders: {SUM, CARRY, COUT}
	function automatic [2:0] c42(input [4:0] x);
		reg s1, co, s, ca;
		begin
			s1 = x[4] ^ x[3] ^ x[2];
			co = (x[4] & x[3]) | (x[4] & x[2]) | (x[3] & x[2]);
			s  = s1 ^ x[1] ^ x[0];
			ca = (s1 & x[1]) | (s1 & x[0]) | (x[1] & x[0]);
			c42 = {s, ca, co};
		end
	endfunction

	task check_delay(input integer row, input [8*3-1:0] in, input [8*5-1:0] out, input realtime t);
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
		// the 32 rows of the truth table
		for (i = 0; i < 32; i = i + 1) begin
			v = i[4:0];
			#2;
			e = c42(v);
			rows = rows + 1; checks = checks + 1;
			if ({SUM, CARRY, COUT} === e)
				$display("ROW row=%0d X1..CIN=%b SUM=%b CARRY=%b COUT=%b exp=%b OK", i, v, SUM, CARRY, COUT, e);
			else begin
				$display("ROW row=%0d X1..CIN=%b SUM=%b CARRY=%b COUT=%b exp=%b BAD", i, v, SUM, CARRY, COUT, e);
				fails = fails + 1;
			end
		end
		// every single-input toggle from every row: the values after the edge, and the delay
		// from the input edge to each output that must change
		for (i = 0; i < 32; i = i + 1) begin
			for (k = 4; k >= 0; k = k - 1) begin
				v = i[4:0];
				#2;
				name = (k == 4) ? "X1" : (k == 3) ? "X2" : (k == 2) ? "X3" : (k == 1) ? "X4" : "CIN";
				t0 = $realtime;
				v = i[4:0] ^ (5'b1 << k);
				#2;
				e = c42(v); e0 = c42(i[4:0]);
				checks = checks + 1;
				if ({SUM, CARRY, COUT} === e)
					$display("EDGE row=%0d in=%0s SUM=%b CARRY=%b COUT=%b exp=%b OK", i, name, SUM, CARRY, COUT, e);
				else begin
					$display("EDGE row=%0d in=%0s SUM=%b CARRY=%b COUT=%b exp=%b BAD", i, name, SUM, CARRY, COUT, e);
					fails = fails + 1;
				end
				if (e[2] != e0[2]) check_delay(i, name, "SUM", t_sum);
				if (e[1] != e0[1]) check_delay(i, name, "CARRY", t_carry);
				if (e[0] != e0[0]) check_delay(i, name, "COUT", t_cout);
			end
		end
		$display("RESULT %0s rows=%0d checks=%0d fail=%0d", (fails == 0 && rows == 32) ? "PASS" : "FAIL", rows, checks, fails);
		$finish;
	end
endmodule
