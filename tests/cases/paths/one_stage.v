// One inv_4, whose path deck must time it as the table deck does

module one_stage (a, y);
  input a;
  output y;

  sky130_fd_sc_hd__inv_4 u1 (
    .A(a),
    .Y(y)
  );
endmodule
