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
module mirror28 (A, B, CIN, SUM, COUT);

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
