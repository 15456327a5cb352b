// mirror26.v -- functional + timing model of the even bit of an inverting mirror-adder carry
// chain (cells/mirror26): mirror28 without its COUT inverter.
//
// Ports A B CIN SUM COUT_N. Power pins VDD/VSS are omitted, as in the kit's models.
//   SUM    = A ^ B ^ CIN
//   COUT_N = NOT majority(A, B, CIN)   (the carry mirror's node; it drives a mirror32's CIN_N)
// A stack bit, not a library cell: no Liberty; the delays below are PLACEHOLDERS.
`timescale 1ns/1ps
`celldefine
module mirror26 (A, B, CIN, SUM, COUT_N);

	input A, B, CIN;
	output SUM, COUT_N;

	wire int_ab, int_ac, int_bc;

	xor (SUM, A, B, CIN);
	and (int_ab, A, B);
	and (int_ac, A, CIN);
	and (int_bc, B, CIN);
	nor (COUT_N, int_ab, int_ac, int_bc);

	specify
		specparam tSUM_PLACEHOLDER   = 0.100;
		specparam tCOUT_PLACEHOLDER  = 0.080;
		(A   => SUM)    = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(B   => SUM)    = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(CIN => SUM)    = (tSUM_PLACEHOLDER,  tSUM_PLACEHOLDER);
		(A   => COUT_N) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(B   => COUT_N) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
		(CIN => COUT_N) = (tCOUT_PLACEHOLDER, tCOUT_PLACEHOLDER);
	endspecify

endmodule
`endcelldefine
