// Mezadd full-adder slices: functional models with specify blocks (flow/views.tcl)

// mirror28_x1_even: cells/mirror28/mirror28.v
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tSUM_PLACEHOLDER  = 0.100;
		specparam tCOUT_PLACEHOLDER = 0.080;

		(A   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine

// mirror28_x1_odd: cells/mirror28/mirror28.v
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tSUM_PLACEHOLDER  = 0.100;
		specparam tCOUT_PLACEHOLDER = 0.080;

		(A   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine

// mirror28_x2_even: cells/mirror28/mirror28.v
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tSUM_PLACEHOLDER  = 0.100;
		specparam tCOUT_PLACEHOLDER = 0.080;

		(A   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine

// mirror28_x2_odd: cells/mirror28/mirror28.v
// mirror28.v -- functional + timing model of the 28-transistor mirror full-adder slice.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
//   SUM  = A ^ B ^ CIN
//   COUT = majority(A, B, CIN)
// The mirror circuit computes COUT_b = NOT maj and SUM_b = NOT(A^B^CIN) and inverts both;
// only the logic function is modelled.
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tSUM_PLACEHOLDER  = 0.100;
		specparam tCOUT_PLACEHOLDER = 0.080;

		(A   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B   => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B   => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine

// domino27_x1_even: cells/domino27/domino27.v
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
//   * an edge of A, B or CIN less than tSETUP_PLACEHOLDER before CLK rises is a setup
//     violation: WARNING, and the evaluation yields X (until the next precharge).
// These behavioural checks exist because Icarus Verilog does not execute $setup/$hold
// ("Timing checks are not supported"); the $setuphold entries below carry the same numbers
// for simulators that do (and for the Liberty later). The hold requirement is covered by
// "no input edge while CLK = 1", which is stricter than any hold window shorter than the
// high phase.
//
// Timing: every number in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module domino27_x1_even (A, B, CIN, CLK, SUM, COUT);

	input A, B, CIN, CLK;
	output SUM, COUT;

	// PLACEHOLDER setup time (ns); also used by the behavioural setup check below.
	specparam tSETUP_PLACEHOLDER = 0.050;
	specparam tHOLD_PLACEHOLDER  = 0.030;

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
			if (have_in && ($realtime - t_in) < tSETUP_PLACEHOLDER) begin
				$display("WARNING domino27 %m: setup violation at %0.3f ns: input changed %0.3f ns before CLK rise (setup %0.3f ns); SUM/COUT = X until precharge",
					$realtime, $realtime - t_in, tSETUP_PLACEHOLDER);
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tEVAL_SUM_PLACEHOLDER  = 0.120;  // CLK rise -> SUM (evaluate)
		specparam tEVAL_COUT_PLACEHOLDER = 0.110;  // CLK rise -> COUT (evaluate)
		specparam tPRE_PLACEHOLDER       = 0.070;  // CLK fall -> SUM/COUT low (precharge)
		specparam tIN_SUM_PLACEHOLDER    = 0.100;  // A/B/CIN -> SUM
		specparam tIN_COUT_PLACEHOLDER   = 0.090;  // A/B/CIN -> COUT

		(posedge CLK => (SUM  : A ^ B ^ CIN)) = (tEVAL_SUM_PLACEHOLDER,  tEVAL_SUM_PLACEHOLDER);
		(posedge CLK => (COUT : A & B | A & CIN | B & CIN)) = (tEVAL_COUT_PLACEHOLDER, tEVAL_COUT_PLACEHOLDER);
		(negedge CLK => (SUM  : 1'b0)) = (tPRE_PLACEHOLDER, tPRE_PLACEHOLDER);
		(negedge CLK => (COUT : 1'b0)) = (tPRE_PLACEHOLDER, tPRE_PLACEHOLDER);

		(A   => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(B   => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(CIN => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(A   => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);
		(B   => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);
		(CIN => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);

		$setuphold (posedge CLK, posedge A,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge A,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, posedge B,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge B,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, posedge CIN, tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge CIN, tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
	endspecify

endmodule
`endcelldefine

// domino27_x1_odd: cells/domino27/domino27.v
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
//   * an edge of A, B or CIN less than tSETUP_PLACEHOLDER before CLK rises is a setup
//     violation: WARNING, and the evaluation yields X (until the next precharge).
// These behavioural checks exist because Icarus Verilog does not execute $setup/$hold
// ("Timing checks are not supported"); the $setuphold entries below carry the same numbers
// for simulators that do (and for the Liberty later). The hold requirement is covered by
// "no input edge while CLK = 1", which is stricter than any hold window shorter than the
// high phase.
//
// Timing: every number in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module domino27_x1_odd (A, B, CIN, CLK, SUM, COUT);

	input A, B, CIN, CLK;
	output SUM, COUT;

	// PLACEHOLDER setup time (ns); also used by the behavioural setup check below.
	specparam tSETUP_PLACEHOLDER = 0.050;
	specparam tHOLD_PLACEHOLDER  = 0.030;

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
			if (have_in && ($realtime - t_in) < tSETUP_PLACEHOLDER) begin
				$display("WARNING domino27 %m: setup violation at %0.3f ns: input changed %0.3f ns before CLK rise (setup %0.3f ns); SUM/COUT = X until precharge",
					$realtime, $realtime - t_in, tSETUP_PLACEHOLDER);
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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tEVAL_SUM_PLACEHOLDER  = 0.120;  // CLK rise -> SUM (evaluate)
		specparam tEVAL_COUT_PLACEHOLDER = 0.110;  // CLK rise -> COUT (evaluate)
		specparam tPRE_PLACEHOLDER       = 0.070;  // CLK fall -> SUM/COUT low (precharge)
		specparam tIN_SUM_PLACEHOLDER    = 0.100;  // A/B/CIN -> SUM
		specparam tIN_COUT_PLACEHOLDER   = 0.090;  // A/B/CIN -> COUT

		(posedge CLK => (SUM  : A ^ B ^ CIN)) = (tEVAL_SUM_PLACEHOLDER,  tEVAL_SUM_PLACEHOLDER);
		(posedge CLK => (COUT : A & B | A & CIN | B & CIN)) = (tEVAL_COUT_PLACEHOLDER, tEVAL_COUT_PLACEHOLDER);
		(negedge CLK => (SUM  : 1'b0)) = (tPRE_PLACEHOLDER, tPRE_PLACEHOLDER);
		(negedge CLK => (COUT : 1'b0)) = (tPRE_PLACEHOLDER, tPRE_PLACEHOLDER);

		(A   => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(B   => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(CIN => SUM)  = (tIN_SUM_PLACEHOLDER,  tIN_SUM_PLACEHOLDER);
		(A   => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);
		(B   => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);
		(CIN => COUT) = (tIN_COUT_PLACEHOLDER, tIN_COUT_PLACEHOLDER);

		$setuphold (posedge CLK, posedge A,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge A,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, posedge B,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge B,   tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, posedge CIN, tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
		$setuphold (posedge CLK, negedge CIN, tSETUP_PLACEHOLDER, tHOLD_PLACEHOLDER, notifier);
	endspecify

endmodule
`endcelldefine
