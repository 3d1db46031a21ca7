// Three gates: a to y through u1 and u2 is sensitized by b high, and z is always low, so every path to it is false

module three_gates (a, b, c, y, z);
  input a;
  input b;
  input c;
  output y;
  output z;
  wire n1;

  sky130_fd_sc_hd__inv_4 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__xor2_1 u2 (
    .A(n1),
    .B(b),
    .X(y)
  );

  // z = !(a | !a | c)
  sky130_fd_sc_hd__nor3_1 u3 (
    .A(a),
    .B(n1),
    .C(c),
    .Y(z)
  );
endmodule
