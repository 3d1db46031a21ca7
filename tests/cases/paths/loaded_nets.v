// Paths through nets loaded by real receivers towards the drivers' max_capacitance, hand-mapped onto the five
// cells. From a: inv_4, then four nor3_1 entered by A, B, C and A with their other inputs on 0, the first three
// each also driving three inv_4, so their outputs carry about 29 fF and edges of about 1 ns. From b: inv_4,
// a21oi_2 by A2 (A1 = 1, B1 = 0) driving five inv_4, mux2i_1 by A0 (A1 = 0, S = 0) driving three inv_4, xor2_1
// by A (B = 0) driving three inv_4, then inv_4. From c: inv_4 stages each driving eight inv_4 besides the next,
// whose edges stay fast. The receivers' outputs are left open, the lightest load they can have.

module loaded_nets (a, b, c, y, z, w);
  input a;
  input b;
  input c;
  output y;
  output z;
  output w;
  wire a0;
  wire a1;
  wire r_a1_0;
  wire r_a1_1;
  wire r_a1_2;
  wire a2;
  wire r_a2_0;
  wire r_a2_1;
  wire r_a2_2;
  wire a3;
  wire r_a3_0;
  wire r_a3_1;
  wire r_a3_2;
  wire b0;
  wire b1;
  wire r_b1_0;
  wire r_b1_1;
  wire r_b1_2;
  wire r_b1_3;
  wire r_b1_4;
  wire b2;
  wire r_b2_0;
  wire r_b2_1;
  wire r_b2_2;
  wire b3;
  wire r_b3_0;
  wire r_b3_1;
  wire r_b3_2;
  wire c1;
  wire r_c1_0;
  wire r_c1_1;
  wire r_c1_2;
  wire r_c1_3;
  wire r_c1_4;
  wire r_c1_5;
  wire r_c1_6;
  wire r_c1_7;
  wire c2;
  wire r_c2_0;
  wire r_c2_1;
  wire r_c2_2;
  wire r_c2_3;
  wire r_c2_4;
  wire r_c2_5;
  wire r_c2_6;
  wire r_c2_7;
  wire c3;
  wire r_c3_0;
  wire r_c3_1;
  wire r_c3_2;
  wire r_c3_3;
  wire r_c3_4;
  wire r_c3_5;
  wire r_c3_6;
  wire r_c3_7;

  // a: inv_4 into a chain of four nor3_1
  sky130_fd_sc_hd__inv_4 u_a0 (
    .A(a),
    .Y(a0)
  );
  sky130_fd_sc_hd__nor3_1 u_a1 (
    .A(a0),
    .B(1'b0),
    .C(1'b0),
    .Y(a1)
  );
  sky130_fd_sc_hd__inv_4 r_a1_0 (
    .A(a1),
    .Y(r_a1_0)
  );
  sky130_fd_sc_hd__inv_4 r_a1_1 (
    .A(a1),
    .Y(r_a1_1)
  );
  sky130_fd_sc_hd__inv_4 r_a1_2 (
    .A(a1),
    .Y(r_a1_2)
  );
  sky130_fd_sc_hd__nor3_1 u_a2 (
    .A(1'b0),
    .B(a1),
    .C(1'b0),
    .Y(a2)
  );
  sky130_fd_sc_hd__inv_4 r_a2_0 (
    .A(a2),
    .Y(r_a2_0)
  );
  sky130_fd_sc_hd__inv_4 r_a2_1 (
    .A(a2),
    .Y(r_a2_1)
  );
  sky130_fd_sc_hd__inv_4 r_a2_2 (
    .A(a2),
    .Y(r_a2_2)
  );
  sky130_fd_sc_hd__nor3_1 u_a3 (
    .A(1'b0),
    .B(1'b0),
    .C(a2),
    .Y(a3)
  );
  sky130_fd_sc_hd__inv_4 r_a3_0 (
    .A(a3),
    .Y(r_a3_0)
  );
  sky130_fd_sc_hd__inv_4 r_a3_1 (
    .A(a3),
    .Y(r_a3_1)
  );
  sky130_fd_sc_hd__inv_4 r_a3_2 (
    .A(a3),
    .Y(r_a3_2)
  );
  sky130_fd_sc_hd__nor3_1 u_a4 (
    .A(a3),
    .B(1'b0),
    .C(1'b0),
    .Y(y)
  );

  // b: inv_4, a21oi_2, mux2i_1, xor2_1 and inv_4, each inner stage loaded by inv_4
  sky130_fd_sc_hd__inv_4 u_b0 (
    .A(b),
    .Y(b0)
  );
  sky130_fd_sc_hd__a21oi_2 u_b1 (
    .A1(1'b1),
    .A2(b0),
    .B1(1'b0),
    .Y(b1)
  );
  sky130_fd_sc_hd__inv_4 r_b1_0 (
    .A(b1),
    .Y(r_b1_0)
  );
  sky130_fd_sc_hd__inv_4 r_b1_1 (
    .A(b1),
    .Y(r_b1_1)
  );
  sky130_fd_sc_hd__inv_4 r_b1_2 (
    .A(b1),
    .Y(r_b1_2)
  );
  sky130_fd_sc_hd__inv_4 r_b1_3 (
    .A(b1),
    .Y(r_b1_3)
  );
  sky130_fd_sc_hd__inv_4 r_b1_4 (
    .A(b1),
    .Y(r_b1_4)
  );
  sky130_fd_sc_hd__mux2i_1 u_b2 (
    .A0(b1),
    .A1(1'b0),
    .S(1'b0),
    .Y(b2)
  );
  sky130_fd_sc_hd__inv_4 r_b2_0 (
    .A(b2),
    .Y(r_b2_0)
  );
  sky130_fd_sc_hd__inv_4 r_b2_1 (
    .A(b2),
    .Y(r_b2_1)
  );
  sky130_fd_sc_hd__inv_4 r_b2_2 (
    .A(b2),
    .Y(r_b2_2)
  );
  sky130_fd_sc_hd__xor2_1 u_b3 (
    .A(b2),
    .B(1'b0),
    .X(b3)
  );
  sky130_fd_sc_hd__inv_4 r_b3_0 (
    .A(b3),
    .Y(r_b3_0)
  );
  sky130_fd_sc_hd__inv_4 r_b3_1 (
    .A(b3),
    .Y(r_b3_1)
  );
  sky130_fd_sc_hd__inv_4 r_b3_2 (
    .A(b3),
    .Y(r_b3_2)
  );
  sky130_fd_sc_hd__inv_4 u_b4 (
    .A(b3),
    .Y(z)
  );

  // c: four inv_4, the first three each driving eight inv_4 besides the next
  sky130_fd_sc_hd__inv_4 u_c1 (
    .A(c),
    .Y(c1)
  );
  sky130_fd_sc_hd__inv_4 r_c1_0 (
    .A(c1),
    .Y(r_c1_0)
  );
  sky130_fd_sc_hd__inv_4 r_c1_1 (
    .A(c1),
    .Y(r_c1_1)
  );
  sky130_fd_sc_hd__inv_4 r_c1_2 (
    .A(c1),
    .Y(r_c1_2)
  );
  sky130_fd_sc_hd__inv_4 r_c1_3 (
    .A(c1),
    .Y(r_c1_3)
  );
  sky130_fd_sc_hd__inv_4 r_c1_4 (
    .A(c1),
    .Y(r_c1_4)
  );
  sky130_fd_sc_hd__inv_4 r_c1_5 (
    .A(c1),
    .Y(r_c1_5)
  );
  sky130_fd_sc_hd__inv_4 r_c1_6 (
    .A(c1),
    .Y(r_c1_6)
  );
  sky130_fd_sc_hd__inv_4 r_c1_7 (
    .A(c1),
    .Y(r_c1_7)
  );
  sky130_fd_sc_hd__inv_4 u_c2 (
    .A(c1),
    .Y(c2)
  );
  sky130_fd_sc_hd__inv_4 r_c2_0 (
    .A(c2),
    .Y(r_c2_0)
  );
  sky130_fd_sc_hd__inv_4 r_c2_1 (
    .A(c2),
    .Y(r_c2_1)
  );
  sky130_fd_sc_hd__inv_4 r_c2_2 (
    .A(c2),
    .Y(r_c2_2)
  );
  sky130_fd_sc_hd__inv_4 r_c2_3 (
    .A(c2),
    .Y(r_c2_3)
  );
  sky130_fd_sc_hd__inv_4 r_c2_4 (
    .A(c2),
    .Y(r_c2_4)
  );
  sky130_fd_sc_hd__inv_4 r_c2_5 (
    .A(c2),
    .Y(r_c2_5)
  );
  sky130_fd_sc_hd__inv_4 r_c2_6 (
    .A(c2),
    .Y(r_c2_6)
  );
  sky130_fd_sc_hd__inv_4 r_c2_7 (
    .A(c2),
    .Y(r_c2_7)
  );
  sky130_fd_sc_hd__inv_4 u_c3 (
    .A(c2),
    .Y(c3)
  );
  sky130_fd_sc_hd__inv_4 r_c3_0 (
    .A(c3),
    .Y(r_c3_0)
  );
  sky130_fd_sc_hd__inv_4 r_c3_1 (
    .A(c3),
    .Y(r_c3_1)
  );
  sky130_fd_sc_hd__inv_4 r_c3_2 (
    .A(c3),
    .Y(r_c3_2)
  );
  sky130_fd_sc_hd__inv_4 r_c3_3 (
    .A(c3),
    .Y(r_c3_3)
  );
  sky130_fd_sc_hd__inv_4 r_c3_4 (
    .A(c3),
    .Y(r_c3_4)
  );
  sky130_fd_sc_hd__inv_4 r_c3_5 (
    .A(c3),
    .Y(r_c3_5)
  );
  sky130_fd_sc_hd__inv_4 r_c3_6 (
    .A(c3),
    .Y(r_c3_6)
  );
  sky130_fd_sc_hd__inv_4 r_c3_7 (
    .A(c3),
    .Y(r_c3_7)
  );
  sky130_fd_sc_hd__inv_4 u_c4 (
    .A(c3),
    .Y(w)
  );
endmodule
