// comp42.v -- functional + timing model of the 4:2 compressor slice (two mirror28 full adders).
//
// Ports X1 X2 X3 X4 CIN SUM CARRY COUT, in the order of cells/CIRCUITS.md. Power pins VDD/VSS are
// omitted, as in the kit's functional models (sg13g2_stdcell.v).
//   FA1: s1 = X1 ^ X2 ^ X3,  COUT  = majority(X1, X2, X3)      (COUT does not depend on CIN)
//   FA2: SUM = s1 ^ X4 ^ CIN, CARRY = majority(s1, X4, CIN)
// so that X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT).
//
// Timing: every delay in the specify block is a PLACEHOLDER (the specparams named
// *_PLACEHOLDER), replaced by the Liberty characterisation in the library's Verilog.
// Compile with `iverilog -gspecify` for the path delays to take effect.
`timescale 1ns/1ps
`celldefine
module comp42 (X1, X2, X3, X4, CIN, SUM, CARRY, COUT);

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
		// PLACEHOLDER delays (rise, fall) in ns -- not characterised.
		specparam tSUM_PLACEHOLDER   = 0.200;
		specparam tCARRY_PLACEHOLDER = 0.150;
		specparam tCOUT_PLACEHOLDER  = 0.080;

		(X1  => SUM)   = (tSUM_PLACEHOLDER,   tSUM_PLACEHOLDER);
		(X2  => SUM)   = (tSUM_PLACEHOLDER,   tSUM_PLACEHOLDER);
		(X3  => SUM)   = (tSUM_PLACEHOLDER,   tSUM_PLACEHOLDER);
		(X4  => SUM)   = (tSUM_PLACEHOLDER,   tSUM_PLACEHOLDER);
		(CIN => SUM)   = (tSUM_PLACEHOLDER,   tSUM_PLACEHOLDER);
		(X1  => CARRY) = (tCARRY_PLACEHOLDER, tCARRY_PLACEHOLDER);
		(X2  => CARRY) = (tCARRY_PLACEHOLDER, tCARRY_PLACEHOLDER);
		(X3  => CARRY) = (tCARRY_PLACEHOLDER, tCARRY_PLACEHOLDER);
		(X4  => CARRY) = (tCARRY_PLACEHOLDER, tCARRY_PLACEHOLDER);
		(CIN => CARRY) = (tCARRY_PLACEHOLDER, tCARRY_PLACEHOLDER);
		(X1  => COUT)  = (tCOUT_PLACEHOLDER,  tCOUT_PLACEHOLDER);
		(X2  => COUT)  = (tCOUT_PLACEHOLDER,  tCOUT_PLACEHOLDER);
		(X3  => COUT)  = (tCOUT_PLACEHOLDER,  tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine
