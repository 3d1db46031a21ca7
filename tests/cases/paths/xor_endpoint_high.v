// inv_4, then nor3_1 entered by A, its output the endpoint y and nine xor2_1 B pins with A high, each xor2_1
// output a port on xor2_1's max_capacitance; the pins stay under nor3_1's max_capacitance of 52.2 fF

module xor_endpoint_high (a, y, z0, z1, z2, z3, z4, z5, z6, z7, z8);
  input a;
  output y;
  output z0;
  output z1;
  output z2;
  output z3;
  output z4;
  output z5;
  output z6;
  output z7;
  output z8;
  wire a0;

  sky130_fd_sc_hd__inv_4 u_a0 (
    .A(a),
    .Y(a0)
  );
  sky130_fd_sc_hd__nor3_1 u_a1 (
    .A(a0),
    .B(1'b0),
    .C(1'b0),
    .Y(y)
  );
  sky130_fd_sc_hd__xor2_1 x0 (
    .A(1'b1),
    .B(y),
    .X(z0)
  );
  sky130_fd_sc_hd__xor2_1 x1 (
    .A(1'b1),
    .B(y),
    .X(z1)
  );
  sky130_fd_sc_hd__xor2_1 x2 (
    .A(1'b1),
    .B(y),
    .X(z2)
  );
  sky130_fd_sc_hd__xor2_1 x3 (
    .A(1'b1),
    .B(y),
    .X(z3)
  );
  sky130_fd_sc_hd__xor2_1 x4 (
    .A(1'b1),
    .B(y),
    .X(z4)
  );
  sky130_fd_sc_hd__xor2_1 x5 (
    .A(1'b1),
    .B(y),
    .X(z5)
  );
  sky130_fd_sc_hd__xor2_1 x6 (
    .A(1'b1),
    .B(y),
    .X(z6)
  );
  sky130_fd_sc_hd__xor2_1 x7 (
    .A(1'b1),
    .B(y),
    .X(z7)
  );
  sky130_fd_sc_hd__xor2_1 x8 (
    .A(1'b1),
    .B(y),
    .X(z8)
  );
endmodule
