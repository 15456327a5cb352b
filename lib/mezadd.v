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
		specparam tA_SUM_rise = 0.409241;
		specparam tA_SUM_fall = 0.393555;
		specparam tA_COUT_rise = 0.336719;
		specparam tA_COUT_fall = 0.346685;
		specparam tB_SUM_rise = 0.409394;
		specparam tB_SUM_fall = 0.38962;
		specparam tB_COUT_rise = 0.337319;
		specparam tB_COUT_fall = 0.342188;
		specparam tCIN_SUM_rise = 0.399935;
		specparam tCIN_SUM_fall = 0.370659;
		specparam tCIN_COUT_rise = 0.32222;
		specparam tCIN_COUT_fall = 0.338226;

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
		specparam tA_SUM_rise = 0.409241;
		specparam tA_SUM_fall = 0.393555;
		specparam tA_COUT_rise = 0.336719;
		specparam tA_COUT_fall = 0.346685;
		specparam tB_SUM_rise = 0.409394;
		specparam tB_SUM_fall = 0.38962;
		specparam tB_COUT_rise = 0.337319;
		specparam tB_COUT_fall = 0.342188;
		specparam tCIN_SUM_rise = 0.399935;
		specparam tCIN_SUM_fall = 0.370659;
		specparam tCIN_COUT_rise = 0.32222;
		specparam tCIN_COUT_fall = 0.338226;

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
		specparam tA_SUM_rise = 0.346752;
		specparam tA_SUM_fall = 0.369822;
		specparam tA_COUT_rise = 0.238698;
		specparam tA_COUT_fall = 0.240931;
		specparam tB_SUM_rise = 0.340679;
		specparam tB_SUM_fall = 0.364283;
		specparam tB_COUT_rise = 0.235397;
		specparam tB_COUT_fall = 0.234302;
		specparam tCIN_SUM_rise = 0.339085;
		specparam tCIN_SUM_fall = 0.354588;
		specparam tCIN_COUT_rise = 0.229618;
		specparam tCIN_COUT_fall = 0.237715;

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
		specparam tA_SUM_rise = 0.346752;
		specparam tA_SUM_fall = 0.369822;
		specparam tA_COUT_rise = 0.238698;
		specparam tA_COUT_fall = 0.240931;
		specparam tB_SUM_rise = 0.340679;
		specparam tB_SUM_fall = 0.364283;
		specparam tB_COUT_rise = 0.235397;
		specparam tB_COUT_fall = 0.234302;
		specparam tCIN_SUM_rise = 0.339085;
		specparam tCIN_SUM_fall = 0.354588;
		specparam tCIN_COUT_rise = 0.229618;
		specparam tCIN_COUT_fall = 0.237715;

		(A => SUM) = (tA_SUM_rise, tA_SUM_fall);
		(A => COUT) = (tA_COUT_rise, tA_COUT_fall);
		(B => SUM) = (tB_SUM_rise, tB_SUM_fall);
		(B => COUT) = (tB_COUT_rise, tB_COUT_fall);
		(CIN => SUM) = (tCIN_SUM_rise, tCIN_SUM_fall);
		(CIN => COUT) = (tCIN_COUT_rise, tCIN_COUT_fall);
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
		specparam tX1_SUM_rise = 0.723089;
		specparam tX1_SUM_fall = 0.720401;
		specparam tX1_CARRY_rise = 0.658073;
		specparam tX1_CARRY_fall = 0.692278;
		specparam tX1_COUT_rise = 0.336383;
		specparam tX1_COUT_fall = 0.346656;
		specparam tX2_SUM_rise = 0.719217;
		specparam tX2_SUM_fall = 0.720216;
		specparam tX2_CARRY_rise = 0.657891;
		specparam tX2_CARRY_fall = 0.688411;
		specparam tX2_COUT_rise = 0.336986;
		specparam tX2_COUT_fall = 0.341888;
		specparam tX3_SUM_rise = 0.699477;
		specparam tX3_SUM_fall = 0.709067;
		specparam tX3_CARRY_rise = 0.646732;
		specparam tX3_CARRY_fall = 0.66866;
		specparam tX3_COUT_rise = 0.320848;
		specparam tX3_COUT_fall = 0.337213;
		specparam tX4_SUM_rise = 0.376279;
		specparam tX4_SUM_fall = 0.396325;
		specparam tX4_CARRY_rise = 0.337314;
		specparam tX4_CARRY_fall = 0.342122;
		specparam tCIN_SUM_rise = 0.36483;
		specparam tCIN_SUM_fall = 0.376741;
		specparam tCIN_CARRY_rise = 0.322387;
		specparam tCIN_CARRY_fall = 0.33745;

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
		specparam tX1_SUM_rise = 0.723089;
		specparam tX1_SUM_fall = 0.720401;
		specparam tX1_CARRY_rise = 0.658073;
		specparam tX1_CARRY_fall = 0.692278;
		specparam tX1_COUT_rise = 0.336383;
		specparam tX1_COUT_fall = 0.346656;
		specparam tX2_SUM_rise = 0.719217;
		specparam tX2_SUM_fall = 0.720216;
		specparam tX2_CARRY_rise = 0.657891;
		specparam tX2_CARRY_fall = 0.688411;
		specparam tX2_COUT_rise = 0.336986;
		specparam tX2_COUT_fall = 0.341888;
		specparam tX3_SUM_rise = 0.699477;
		specparam tX3_SUM_fall = 0.709067;
		specparam tX3_CARRY_rise = 0.646732;
		specparam tX3_CARRY_fall = 0.66866;
		specparam tX3_COUT_rise = 0.320848;
		specparam tX3_COUT_fall = 0.337213;
		specparam tX4_SUM_rise = 0.376279;
		specparam tX4_SUM_fall = 0.396325;
		specparam tX4_CARRY_rise = 0.337314;
		specparam tX4_CARRY_fall = 0.342122;
		specparam tCIN_SUM_rise = 0.36483;
		specparam tCIN_SUM_fall = 0.376741;
		specparam tCIN_CARRY_rise = 0.322387;
		specparam tCIN_CARRY_fall = 0.33745;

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
