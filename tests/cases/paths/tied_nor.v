// One nor3_1 with C tied to B, as the mapping's NOR2 view leaves it, for the timed path through the tied pins

module tied_nor (a, b, y);
  input a;
  input b;
  output y;

  sky130_fd_sc_hd__nor3_1 u1 (
    .A(a),
    .B(b),
    .C(b),
    .Y(y)
  );
endmodule
