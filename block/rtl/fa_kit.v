// fa_kit.v -- the kit-only twins' full adders: the Mezadd cell names as behavioural logic
// (SUM = A^B^CIN, COUT = majority; the compressor: two of them), synthesized to sg13g2_stdcell
// cells by the flow, for an RTL file that names a cell (add4x8's compressors; the rest of the
// RTL is plain + and *).
module mirror28_x1_even (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x1_odd  (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x2_even (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module mirror28_x2_odd  (input A, B, CIN, output SUM, COUT); assign SUM = A ^ B ^ CIN; assign COUT = (A & B) | (A & CIN) | (B & CIN); endmodule
module comp42_x1_even (input X1, X2, X3, X4, CIN, output SUM, CARRY, COUT); wire s1 = X1 ^ X2 ^ X3; assign COUT = (X1 & X2) | (X1 & X3) | (X2 & X3); assign SUM = s1 ^ X4 ^ CIN; assign CARRY = (s1 & X4) | (s1 & CIN) | (X4 & CIN); endmodule
module comp42_x1_odd  (input X1, X2, X3, X4, CIN, output SUM, CARRY, COUT); wire s1 = X1 ^ X2 ^ X3; assign COUT = (X1 & X2) | (X1 & X3) | (X2 & X3); assign SUM = s1 ^ X4 ^ CIN; assign CARRY = (s1 & X4) | (s1 & CIN) | (X4 & CIN); endmodule
