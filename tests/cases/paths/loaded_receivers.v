// Path a of loaded_nets (inv_4, then four nor3_1 entered by A, B, C and A, the first three each driving three
// inv_4), with every receiver's output a port, so that the constraints' output load loads it.

module loaded_receivers (a, y, r_a1_0, r_a1_1, r_a1_2, r_a2_0, r_a2_1, r_a2_2, r_a3_0, r_a3_1, r_a3_2);
  input a;
  output y;
  output r_a1_0;
  output r_a1_1;
  output r_a1_2;
  output r_a2_0;
  output r_a2_1;
  output r_a2_2;
  output r_a3_0;
  output r_a3_1;
  output r_a3_2;
  wire a0;
  wire a1;
  wire a2;
  wire a3;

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
endmodule
