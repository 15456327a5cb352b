// Mezadd full-adder slices: functional models with specify blocks (flow/views.tcl)

// mirror28_x1_even: cells/mirror28/mirror28.v, timing from lib/mezadd_typ.lib
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module mirror28_x1_even (A, B, CIN, SUM, COUT);

	input A, B, CIN;
	output SUM, COUT;

	// Function
	wire int_ab, int_ac, int_bc;

	xor (SUM, A, B, CIN);
	and (int_ab, A, B);
	and (int_ac, A, CIN);
	and (int_bc, B, CIN);
	or  (COUT, int_ab, int_ac, int_bc);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tA_SUM_rise = 0.403042;
		specparam tA_SUM_fall = 0.387808;
		specparam tA_COUT_rise = 0.385495;
		specparam tA_COUT_fall = 0.377818;
		specparam tB_SUM_rise = 0.403118;
		specparam tB_SUM_fall = 0.383989;
		specparam tB_COUT_rise = 0.38608;
		specparam tB_COUT_fall = 0.373291;
		specparam tCIN_SUM_rise = 0.392863;
		specparam tCIN_SUM_fall = 0.364702;
		specparam tCIN_COUT_rise = 0.370421;
		specparam tCIN_COUT_fall = 0.369221;

		(A => SUM) = (tA_SUM_rise, tA_SUM_fall);
		(A => COUT) = (tA_COUT_rise, tA_COUT_fall);
		(B => SUM) = (tB_SUM_rise, tB_SUM_fall);
		(B => COUT) = (tB_COUT_rise, tB_COUT_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => COUT) = (tCIN_COUT_rise, tCIN_COUT_fall);
	endspecify

endmodule
`endcelldefine

// mirror28_x1_odd: cells/mirror28/mirror28.v, timing from lib/mezadd_typ.lib
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module mirror28_x1_odd (A, B, CIN, SUM, COUT);

	input A, B, CIN;
	output SUM, COUT;

	// Function
	wire int_ab, int_ac, int_bc;

	xor (SUM, A, B, CIN);
	and (int_ab, A, B);
	and (int_ac, A, CIN);
	and (int_bc, B, CIN);
	or  (COUT, int_ab, int_ac, int_bc);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tA_SUM_rise = 0.403042;
		specparam tA_SUM_fall = 0.387808;
		specparam tA_COUT_rise = 0.385495;
		specparam tA_COUT_fall = 0.377818;
		specparam tB_SUM_rise = 0.403118;
		specparam tB_SUM_fall = 0.383989;
		specparam tB_COUT_rise = 0.38608;
		specparam tB_COUT_fall = 0.373291;
		specparam tCIN_SUM_rise = 0.392863;
		specparam tCIN_SUM_fall = 0.364702;
		specparam tCIN_COUT_rise = 0.370421;
		specparam tCIN_COUT_fall = 0.369221;

		(A => SUM) = (tA_SUM_rise, tA_SUM_fall);
		(A => COUT) = (tA_COUT_rise, tA_COUT_fall);
		(B => SUM) = (tB_SUM_rise, tB_SUM_fall);
		(B => COUT) = (tB_COUT_rise, tB_COUT_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => COUT) = (tCIN_COUT_rise, tCIN_COUT_fall);
	endspecify

endmodule
`endcelldefine

// mirror28_x2_even: cells/mirror28/mirror28.v, timing from lib/mezadd_typ.lib
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module mirror28_x2_even (A, B, CIN, SUM, COUT);

	input A, B, CIN;
	output SUM, COUT;

	// Function
	wire int_ab, int_ac, int_bc;

	xor (SUM, A, B, CIN);
	and (int_ab, A, B);
	and (int_ac, A, CIN);
	and (int_bc, B, CIN);
	or  (COUT, int_ab, int_ac, int_bc);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tA_SUM_rise = 0.352355;
		specparam tA_SUM_fall = 0.373121;
		specparam tA_COUT_rise = 0.384164;
		specparam tA_COUT_fall = 0.376697;
		specparam tB_SUM_rise = 0.350942;
		specparam tB_SUM_fall = 0.369306;
		specparam tB_COUT_rise = 0.384766;
		specparam tB_COUT_fall = 0.372187;
		specparam tCIN_SUM_rise = 0.339623;
		specparam tCIN_SUM_fall = 0.351187;
		specparam tCIN_COUT_rise = 0.369219;
		specparam tCIN_COUT_fall = 0.36816;

		(A => SUM) = (tA_SUM_rise, tA_SUM_fall);
		(A => COUT) = (tA_COUT_rise, tA_COUT_fall);
		(B => SUM) = (tB_SUM_rise, tB_SUM_fall);
		(B => COUT) = (tB_COUT_rise, tB_COUT_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => COUT) = (tCIN_COUT_rise, tCIN_COUT_fall);
	endspecify

endmodule
`endcelldefine

// mirror28_x2_odd: cells/mirror28/mirror28.v, timing from lib/mezadd_typ.lib
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module mirror28_x2_odd (A, B, CIN, SUM, COUT);

	input A, B, CIN;
	output SUM, COUT;

	// Function
	wire int_ab, int_ac, int_bc;

	xor (SUM, A, B, CIN);
	and (int_ab, A, B);
	and (int_ac, A, CIN);
	and (int_bc, B, CIN);
	or  (COUT, int_ab, int_ac, int_bc);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tA_SUM_rise = 0.352355;
		specparam tA_SUM_fall = 0.373121;
		specparam tA_COUT_rise = 0.384164;
		specparam tA_COUT_fall = 0.376697;
		specparam tB_SUM_rise = 0.350942;
		specparam tB_SUM_fall = 0.369306;
		specparam tB_COUT_rise = 0.384766;
		specparam tB_COUT_fall = 0.372187;
		specparam tCIN_SUM_rise = 0.339623;
		specparam tCIN_SUM_fall = 0.351187;
		specparam tCIN_COUT_rise = 0.369219;
		specparam tCIN_COUT_fall = 0.36816;

		(A => SUM) = (tA_SUM_rise, tA_SUM_fall);
		(A => COUT) = (tA_COUT_rise, tA_COUT_fall);
		(B => SUM) = (tB_SUM_rise, tB_SUM_fall);
		(B => COUT) = (tB_COUT_rise, tB_COUT_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => COUT) = (tCIN_COUT_rise, tCIN_COUT_fall);
	endspecify

endmodule
`endcelldefine

// domino27_x1_even: cells/domino27/domino27.v, timing from lib/mezadd_typ.lib
// domino27.v -- functional + timing model of the 27-transistor domino full-adder slice.
//
// Ports A B CIN CLK SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are
// omitted, as in the kit's functional models (sg13g2_stdcell.v): no power-aware mode.
//
// Behaviour (both stages are footed domino: dynamic node precharged high while CLK = 0,
// output = NOT node):
//   CLK = 0  precharge: SUM = 0, COUT = 0, whatever the inputs.
//   CLK 0->1 evaluate:  SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN), sampled from the inputs
//            as they are at the rising edge, held for the whole high phase.
//   CLK = X  (or a 0->X / X->1 edge): SUM = COUT = X.
//
// Inputs must be stable while CLK is high (a discharged dynamic node cannot recover, so a
// late input change leaves a wrong or partial result). This model's choice, documented:
//   * an edge of A, B or CIN while CLK = 1 prints a $display WARNING and drives SUM and COUT
//     to X; they stay X until the next precharge (CLK falling) clears them to 0. The model is
//     deliberately conservative: it makes no attempt to tell "harmless" changes (that would
//     not discharge a node) from harmful ones.
//   * an edge of A, B or CIN less than tSETUP before CLK rises is a setup
//     violation: WARNING, and the evaluation yields X (until the next precharge).
// These behavioural checks exist because Icarus Verilog does not execute $setup/$hold
// ("Timing checks are not supported"); the $setuphold entries below carry the same numbers
// for simulators that do (and for the Liberty later). The hold requirement is covered by
// "no input edge while CLK = 1", which is stricter than any hold window shorter than the
// high phase.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module domino27_x1_even (A, B, CIN, CLK, SUM, COUT);

	input A, B, CIN, CLK;
	output SUM, COUT;

	// setup time (ns, worst of the Liberty's setup_rising); also used by the behavioural setup check below.
	specparam tSETUP = 0.1440;

	reg int_s, int_c;   // outputs before the path delays (SUM/COUT = NOT dynamic node)
	reg notifier;       // for simulators that run the timing checks
	realtime t_in;      // time of the last edge of A, B or CIN
	reg have_in;

	initial begin
		have_in = 1'b0;
		t_in = 0.0;
	end

	// Clock: precharge / evaluate
	always @(CLK) begin
		if (CLK === 1'b0) begin
			int_s = 1'b0;
			int_c = 1'b0;
		end else if (CLK === 1'b1) begin
			if (have_in && ($realtime - t_in) < tSETUP) begin
				$display("WARNING domino27 %m: setup violation at %0.3f ns: input changed %0.3f ns before CLK rise (setup %0.3f ns); SUM/COUT = X until precharge",
					$realtime, $realtime - t_in, tSETUP);
				int_s = 1'bx;
				int_c = 1'bx;
			end else begin
				int_s = A ^ B ^ CIN;
				int_c = (A & B) | (A & CIN) | (B & CIN);
			end
		end else begin
			int_s = 1'bx;
			int_c = 1'bx;
		end
	end

	// Inputs: stable during evaluation, else X
	always @(A or B or CIN) begin
		t_in = $realtime;
		have_in = 1'b1;
		if (CLK === 1'b1) begin
			$display("WARNING domino27 %m: input change while CLK = 1 (evaluation) at %0.3f ns: A=%b B=%b CIN=%b; SUM/COUT = X until precharge",
				$realtime, A, B, CIN);
			int_s = 1'bx;
			int_c = 1'bx;
		end
	end

	// A timing-check violation (where a simulator runs them) also spoils the evaluation.
	always @(notifier) begin
		int_s = 1'bx;
		int_c = 1'bx;
	end

	buf (SUM, int_s);
	buf (COUT, int_c);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tCLK_SUM_rise = 0.480982;
		specparam tCLK_SUM_fall = 0.365197;
		specparam tCLK_COUT_rise = 0.49956;
		specparam tCLK_COUT_fall = 0.386902;
		specparam tSU_A_rise = 0.0000;
		specparam tHO_A_rise = 0.0000;
		specparam tSU_A_fall = 0.0000;
		specparam tHO_A_fall = 0.0000;
		specparam tSU_B_rise = 0.0980;
		specparam tHO_B_rise = 0.0000;
		specparam tSU_B_fall = 0.1100;
		specparam tHO_B_fall = 0.0000;
		specparam tSU_CIN_rise = 0.0780;
		specparam tHO_CIN_rise = 0.0000;
		specparam tSU_CIN_fall = 0.1440;
		specparam tHO_CIN_fall = 0.0000;

		(posedge CLK => (SUM  : A ^ B ^ CIN)) = (tCLK_SUM_rise, tCLK_SUM_rise);
		(posedge CLK => (COUT : A & B | A & CIN | B & CIN)) = (tCLK_COUT_rise, tCLK_COUT_rise);
		(negedge CLK => (SUM  : 1'b0)) = (tCLK_SUM_fall, tCLK_SUM_fall);
		(negedge CLK => (COUT : 1'b0)) = (tCLK_COUT_fall, tCLK_COUT_fall);
		$setup (posedge A, posedge CLK, tSU_A_rise, notifier);
		$hold (negedge CLK, posedge A, tHO_A_rise, notifier);
		$setup (negedge A, posedge CLK, tSU_A_fall, notifier);
		$hold (negedge CLK, negedge A, tHO_A_fall, notifier);
		$setup (posedge B, posedge CLK, tSU_B_rise, notifier);
		$hold (negedge CLK, posedge B, tHO_B_rise, notifier);
		$setup (negedge B, posedge CLK, tSU_B_fall, notifier);
		$hold (negedge CLK, negedge B, tHO_B_fall, notifier);
		$setup (posedge CIN, posedge CLK, tSU_CIN_rise, notifier);
		$hold (negedge CLK, posedge CIN, tHO_CIN_rise, notifier);
		$setup (negedge CIN, posedge CLK, tSU_CIN_fall, notifier);
		$hold (negedge CLK, negedge CIN, tHO_CIN_fall, notifier);
	endspecify

endmodule
`endcelldefine

// domino27_x1_odd: cells/domino27/domino27.v, timing from lib/mezadd_typ.lib
// domino27.v -- functional + timing model of the 27-transistor domino full-adder slice.
//
// Ports A B CIN CLK SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are
// omitted, as in the kit's functional models (sg13g2_stdcell.v): no power-aware mode.
//
// Behaviour (both stages are footed domino: dynamic node precharged high while CLK = 0,
// output = NOT node):
//   CLK = 0  precharge: SUM = 0, COUT = 0, whatever the inputs.
//   CLK 0->1 evaluate:  SUM = A ^ B ^ CIN, COUT = majority(A, B, CIN), sampled from the inputs
//            as they are at the rising edge, held for the whole high phase.
//   CLK = X  (or a 0->X / X->1 edge): SUM = COUT = X.
//
// Inputs must be stable while CLK is high (a discharged dynamic node cannot recover, so a
// late input change leaves a wrong or partial result). This model's choice, documented:
//   * an edge of A, B or CIN while CLK = 1 prints a $display WARNING and drives SUM and COUT
//     to X; they stay X until the next precharge (CLK falling) clears them to 0. The model is
//     deliberately conservative: it makes no attempt to tell "harmless" changes (that would
//     not discharge a node) from harmful ones.
//   * an edge of A, B or CIN less than tSETUP before CLK rises is a setup
//     violation: WARNING, and the evaluation yields X (until the next precharge).
// These behavioural checks exist because Icarus Verilog does not execute $setup/$hold
// ("Timing checks are not supported"); the $setuphold entries below carry the same numbers
// for simulators that do (and for the Liberty later). The hold requirement is covered by
// "no input edge while CLK = 1", which is stricter than any hold window shorter than the
// high phase.
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module domino27_x1_odd (A, B, CIN, CLK, SUM, COUT);

	input A, B, CIN, CLK;
	output SUM, COUT;

	// setup time (ns, worst of the Liberty's setup_rising); also used by the behavioural setup check below.
	specparam tSETUP = 0.1440;

	reg int_s, int_c;   // outputs before the path delays (SUM/COUT = NOT dynamic node)
	reg notifier;       // for simulators that run the timing checks
	realtime t_in;      // time of the last edge of A, B or CIN
	reg have_in;

	initial begin
		have_in = 1'b0;
		t_in = 0.0;
	end

	// Clock: precharge / evaluate
	always @(CLK) begin
		if (CLK === 1'b0) begin
			int_s = 1'b0;
			int_c = 1'b0;
		end else if (CLK === 1'b1) begin
			if (have_in && ($realtime - t_in) < tSETUP) begin
				$display("WARNING domino27 %m: setup violation at %0.3f ns: input changed %0.3f ns before CLK rise (setup %0.3f ns); SUM/COUT = X until precharge",
					$realtime, $realtime - t_in, tSETUP);
				int_s = 1'bx;
				int_c = 1'bx;
			end else begin
				int_s = A ^ B ^ CIN;
				int_c = (A & B) | (A & CIN) | (B & CIN);
			end
		end else begin
			int_s = 1'bx;
			int_c = 1'bx;
		end
	end

	// Inputs: stable during evaluation, else X
	always @(A or B or CIN) begin
		t_in = $realtime;
		have_in = 1'b1;
		if (CLK === 1'b1) begin
			$display("WARNING domino27 %m: input change while CLK = 1 (evaluation) at %0.3f ns: A=%b B=%b CIN=%b; SUM/COUT = X until precharge",
				$realtime, A, B, CIN);
			int_s = 1'bx;
			int_c = 1'bx;
		end
	end

	// A timing-check violation (where a simulator runs them) also spoils the evaluation.
	always @(notifier) begin
		int_s = 1'bx;
		int_c = 1'bx;
	end

	buf (SUM, int_s);
	buf (COUT, int_c);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tCLK_SUM_rise = 0.480982;
		specparam tCLK_SUM_fall = 0.365197;
		specparam tCLK_COUT_rise = 0.49956;
		specparam tCLK_COUT_fall = 0.386902;
		specparam tSU_A_rise = 0.0000;
		specparam tHO_A_rise = 0.0000;
		specparam tSU_A_fall = 0.0000;
		specparam tHO_A_fall = 0.0000;
		specparam tSU_B_rise = 0.0980;
		specparam tHO_B_rise = 0.0000;
		specparam tSU_B_fall = 0.1100;
		specparam tHO_B_fall = 0.0000;
		specparam tSU_CIN_rise = 0.0780;
		specparam tHO_CIN_rise = 0.0000;
		specparam tSU_CIN_fall = 0.1440;
		specparam tHO_CIN_fall = 0.0000;

		(posedge CLK => (SUM  : A ^ B ^ CIN)) = (tCLK_SUM_rise, tCLK_SUM_rise);
		(posedge CLK => (COUT : A & B | A & CIN | B & CIN)) = (tCLK_COUT_rise, tCLK_COUT_rise);
		(negedge CLK => (SUM  : 1'b0)) = (tCLK_SUM_fall, tCLK_SUM_fall);
		(negedge CLK => (COUT : 1'b0)) = (tCLK_COUT_fall, tCLK_COUT_fall);
		$setup (posedge A, posedge CLK, tSU_A_rise, notifier);
		$hold (negedge CLK, posedge A, tHO_A_rise, notifier);
		$setup (negedge A, posedge CLK, tSU_A_fall, notifier);
		$hold (negedge CLK, negedge A, tHO_A_fall, notifier);
		$setup (posedge B, posedge CLK, tSU_B_rise, notifier);
		$hold (negedge CLK, posedge B, tHO_B_rise, notifier);
		$setup (negedge B, posedge CLK, tSU_B_fall, notifier);
		$hold (negedge CLK, negedge B, tHO_B_fall, notifier);
		$setup (posedge CIN, posedge CLK, tSU_CIN_rise, notifier);
		$hold (negedge CLK, posedge CIN, tHO_CIN_rise, notifier);
		$setup (negedge CIN, posedge CLK, tSU_CIN_fall, notifier);
		$hold (negedge CLK, negedge CIN, tHO_CIN_fall, notifier);
	endspecify

endmodule
`endcelldefine

// comp42_x1_even: cells/comp42/comp42.v, timing from lib/mezadd_typ.lib
// comp42.v -- functional + timing model of the 4:2 compressor slice (two mirror28 full adders).
//
// Ports X1 X2 X3 X4 CIN SUM CARRY COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are
// omitted, as in the kit's functional models (sg13g2_stdcell.v).
//   FA1: s1 = X1 ^ X2 ^ X3,  COUT  = majority(X1, X2, X3)      (COUT does not depend on CIN)
//   FA2: SUM = s1 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN)
// so that X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT).
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module comp42_x1_even (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);

	input X1, X2, X3, X4, CIN;
	output SUM, CARRY, COUT;

	// Function: the two adders
	wire int_s1, int_12, int_13, int_23, int_s4, int_sc, int_4c;

	xor (int_s1, X1, X2, X3);
	and (int_12, X1, X2);
	and (int_13, X1, X3);
	and (int_23, X2, X3);
	or  (COUT, int_12, int_13, int_23);
	xor (SUM, int_s1, X4, CIN);
	and (int_s4, int_s1, X4);
	and (int_sc, int_s1, CIN);
	and (int_4c, X4, CIN);
	or  (CARRY, int_s4, int_sc, int_4c);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tX1_SUM_rise = 0.736941;
		specparam tX1_SUM_fall = 0.729014;
		specparam tX1_CARRY_rise = 0.728828;
		specparam tX1_CARRY_fall = 0.710808;
		specparam tX1_COUT_rise = 0.385401;
		specparam tX1_COUT_fall = 0.378023;
		specparam tX2_SUM_rise = 0.733191;
		specparam tX2_SUM_fall = 0.729077;
		specparam tX2_CARRY_rise = 0.7289;
		specparam tX2_CARRY_fall = 0.707048;
		specparam tX2_COUT_rise = 0.385982;
		specparam tX2_COUT_fall = 0.373215;
		specparam tX3_SUM_rise = 0.713242;
		specparam tX3_SUM_fall = 0.717347;
		specparam tX3_CARRY_rise = 0.717172;
		specparam tX3_CARRY_fall = 0.687099;
		specparam tX3_COUT_rise = 0.369579;
		specparam tX3_COUT_fall = 0.368739;
		specparam tX4_SUM_rise = 0.402734;
		specparam tX4_SUM_fall = 0.383488;
		specparam tX4_CARRY_rise = 0.387288;
		specparam tX4_CARRY_fall = 0.374533;
		specparam tCIN_SUM_rise = 0.390683;
		specparam tCIN_SUM_fall = 0.364349;
		specparam tCIN_CARRY_rise = 0.372448;
		specparam tCIN_CARRY_fall = 0.369955;

		(X1 => SUM) = (tX1_SUM_rise, tX1_SUM_fall);
		(X1 => CARRY) = (tX1_CARRY_rise, tX1_CARRY_fall);
		(X1 => COUT) = (tX1_COUT_rise, tX1_COUT_fall);
		(X2 => SUM) = (tX2_SUM_rise, tX2_SUM_fall);
		(X2 => CARRY) = (tX2_CARRY_rise, tX2_CARRY_fall);
		(X2 => COUT) = (tX2_COUT_rise, tX2_COUT_fall);
		(X3 => SUM) = (tX3_SUM_rise, tX3_SUM_fall);
		(X3 => CARRY) = (tX3_CARRY_rise, tX3_CARRY_fall);
		(X3 => COUT) = (tX3_COUT_rise, tX3_COUT_fall);
		(X4 => SUM) = (tX4_SUM_rise, tX4_SUM_fall);
		(X4 => CARRY) = (tX4_CARRY_rise, tX4_CARRY_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => CARRY) = (tCIN_CARRY_rise, tCIN_CARRY_fall);
	endspecify

endmodule
`endcelldefine

// comp42_x1_odd: cells/comp42/comp42.v, timing from lib/mezadd_typ.lib
// comp42.v -- functional + timing model of the 4:2 compressor slice (two mirror28 full adders).
//
// Ports X1 X2 X3 X4 CIN SUM CARRY COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are
// omitted, as in the kit's functional models (sg13g2_stdcell.v).
//   FA1: s1 = X1 ^ X2 ^ X3,  COUT  = majority(X1, X2, X3)      (COUT does not depend on CIN)
//   FA2: SUM = s1 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN)
// so that X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT).
//
// Timing: the specify block is written from the library's typ Liberty (flow/views.tcl).
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module comp42_x1_odd (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);

	input X1, X2, X3, X4, CIN;
	output SUM, CARRY, COUT;

	// Function: the two adders
	wire int_s1, int_12, int_13, int_23, int_s4, int_sc, int_4c;

	xor (int_s1, X1, X2, X3);
	and (int_12, X1, X2);
	and (int_13, X1, X3);
	and (int_23, X2, X3);
	or  (COUT, int_12, int_13, int_23);
	xor (SUM, int_s1, X4, CIN);
	and (int_s4, int_s1, X4);
	and (int_sc, int_s1, CIN);
	and (int_4c, X4, CIN);
	or  (CARRY, int_s4, int_sc, int_4c);

	// Timing
	specify
		// from lib/mezadd_typ.lib (typ 1.20 V 25 C) at input slew 0.0966 ns, load 0.0234 pF
		specparam tX1_SUM_rise = 0.736941;
		specparam tX1_SUM_fall = 0.729014;
		specparam tX1_CARRY_rise = 0.728828;
		specparam tX1_CARRY_fall = 0.710808;
		specparam tX1_COUT_rise = 0.385401;
		specparam tX1_COUT_fall = 0.378023;
		specparam tX2_SUM_rise = 0.733191;
		specparam tX2_SUM_fall = 0.729077;
		specparam tX2_CARRY_rise = 0.7289;
		specparam tX2_CARRY_fall = 0.707048;
		specparam tX2_COUT_rise = 0.385982;
		specparam tX2_COUT_fall = 0.373215;
		specparam tX3_SUM_rise = 0.713242;
		specparam tX3_SUM_fall = 0.717347;
		specparam tX3_CARRY_rise = 0.717172;
		specparam tX3_CARRY_fall = 0.687099;
		specparam tX3_COUT_rise = 0.369579;
		specparam tX3_COUT_fall = 0.368739;
		specparam tX4_SUM_rise = 0.402734;
		specparam tX4_SUM_fall = 0.383488;
		specparam tX4_CARRY_rise = 0.387288;
		specparam tX4_CARRY_fall = 0.374533;
		specparam tCIN_SUM_rise = 0.390683;
		specparam tCIN_SUM_fall = 0.364349;
		specparam tCIN_CARRY_rise = 0.372448;
		specparam tCIN_CARRY_fall = 0.369955;

		(X1 => SUM) = (tX1_SUM_rise, tX1_SUM_fall);
		(X1 => CARRY) = (tX1_CARRY_rise, tX1_CARRY_fall);
		(X1 => COUT) = (tX1_COUT_rise, tX1_COUT_fall);
		(X2 => SUM) = (tX2_SUM_rise, tX2_SUM_fall);
		(X2 => CARRY) = (tX2_CARRY_rise, tX2_CARRY_fall);
		(X2 => COUT) = (tX2_COUT_rise, tX2_COUT_fall);
		(X3 => SUM) = (tX3_SUM_rise, tX3_SUM_fall);
		(X3 => CARRY) = (tX3_CARRY_rise, tX3_CARRY_fall);
		(X3 => COUT) = (tX3_COUT_rise, tX3_COUT_fall);
		(X4 => SUM) = (tX4_SUM_rise, tX4_SUM_fall);
		(X4 => CARRY) = (tX4_CARRY_rise, tX4_CARRY_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => CARRY) = (tCIN_CARRY_rise, tCIN_CARRY_fall);
	endspecify

endmodule
`endcelldefine
