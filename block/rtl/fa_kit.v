// fa_kit.v -- the kit-only twins' full adders: the six Mezadd cell names as behavioural
// logic (SUM = A^B^CIN, COUT = majority), synthesized to sg13g2_stdcell cells by the flow,
// for an RTL file that names a cell (add8's domino; the rest of the RTL is plain + and *).
// The domino's CLK is accepted and unused: the twin's adder is static.
module mirror28_x1_even (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x1_odd  (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x2_even (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x2_odd  (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module domino27_x1_even (input A, B, CIN, CLK, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module domino27_x1_odd  (input A, B, CIN, CLK, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
