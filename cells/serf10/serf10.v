// serf10.v -- functional + timing model of the 10-transistor static energy recovery full adder.
//
// Ports A B CIN SUM COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are omitted,
// as in the kit's functional models (sg13g2_stdcell.v): this model has no power-aware mode.
// The function follows the circuit's decomposition:
//   X    = XNOR(A, B)
//   SUM  = XNOR(X, CIN)   = A ^ B ^ CIN
//   COUT = X ? A : CIN    = majority(A, B, CIN)
// (Weak/degraded levels of the pass-transistor circuit are not modelled.)
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), to be replaced by the Liberty characterisation of a later issue.
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module serf10 (A, B, CIN, SUM, COUT);

	input A, B, CIN;
	output SUM, COUT;

	// Function
	wire int_x;

	xnor (int_x, A, B);
	xnor (SUM, int_x, CIN);
	// 2:1 select; when X is unknown and A == CIN the result is still known
	assign COUT = int_x ? A : CIN;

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
