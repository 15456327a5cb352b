// mirror32.v -- functional + timing model of the odd bit of an inverting mirror-adder carry
// chain (cells/mirror32): A and B inverted in the cell, the carry in inverted.
//
// Ports A B CIN_N SUM COUT. Power pins VDD/VSS are omitted, as in the kit's models.
//   SUM  = A ^ B ^ NOT CIN_N
//   COUT = majority(A, B, NOT CIN_N)   (the carry mirror's node, no inverter)
// A stack bit, not a library cell: no Liberty; the delays below are PLACEHOLDERS.
`timescale 1ns/1ps
`celldefine
module mirror32 (A, B, CIN_N, SUM, COUT);

	input A, B, CIN_N;
	output SUM, COUT;

	wire cin, int_ab, int_ac, int_bc;

	not (cin, CIN_N);
	xor (SUM, A, B, cin);
	and (int_ab, A, B);
	and (int_ac, A, cin);
	and (int_bc, B, cin);
	or  (COUT, int_ab, int_ac, int_bc);

	specify
		specparam tSUM_PLACEHOLDER  = 0.100;
		specparam tCOUT_PLACEHOLDER = 0.080;
		(A     => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B     => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN_N => SUM)  = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A     => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B     => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN_N => COUT) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine
