// Constant-tied views back to library cells

// Each spare pin is tied to the constant that leaves the two-input function, not to another input, because a pin
// tied to a signal loads its driver twice and OpenSTA times the tied pins one at a time.

// tie C low for a two-input NOR
module apex_nor2_from_nor3_1 (input A, input B, output Y);
    sky130_fd_sc_hd__nor3_1 _TECHMAP_REPLACE_ (.A(A), .B(B), .C(1'b0), .Y(Y));
endmodule

// tie A2 high for a two-input NOR
module apex_nor2_from_a21oi_2 (input A1, input B1, output Y);
    sky130_fd_sc_hd__a21oi_2 _TECHMAP_REPLACE_ (.A1(A1), .A2(1'b1), .B1(B1), .Y(Y));
endmodule

// tie A0 low for a two-input NAND
module apex_nand2_from_mux2i_1 (input A1, input S, output Y);
    sky130_fd_sc_hd__mux2i_1 _TECHMAP_REPLACE_ (.A0(1'b0), .A1(A1), .S(S), .Y(Y));
endmodule

// chain two inverters for a buffer
module apex_buf_from_inv_4 (input A, output Y);
    wire inverted;
    sky130_fd_sc_hd__inv_4 first (.A(A), .Y(inverted));
    sky130_fd_sc_hd__inv_4 second (.A(inverted), .Y(Y));
endmodule
