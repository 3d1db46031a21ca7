// Four inv_4 in a chain, the first three each driving 40 inv_4 besides the next (about 0.44 pF of inv_4's
// max_capacitance of 0.563 pF), the receivers' outputs left open.

module heavy_fanout (c, w);
  input c;
  output w;
  wire c1;
  wire r_c1_0;
  wire r_c1_1;
  wire r_c1_2;
  wire r_c1_3;
  wire r_c1_4;
  wire r_c1_5;
  wire r_c1_6;
  wire r_c1_7;
  wire r_c1_8;
  wire r_c1_9;
  wire r_c1_10;
  wire r_c1_11;
  wire r_c1_12;
  wire r_c1_13;
  wire r_c1_14;
  wire r_c1_15;
  wire r_c1_16;
  wire r_c1_17;
  wire r_c1_18;
  wire r_c1_19;
  wire r_c1_20;
  wire r_c1_21;
  wire r_c1_22;
  wire r_c1_23;
  wire r_c1_24;
  wire r_c1_25;
  wire r_c1_26;
  wire r_c1_27;
  wire r_c1_28;
  wire r_c1_29;
  wire r_c1_30;
  wire r_c1_31;
  wire r_c1_32;
  wire r_c1_33;
  wire r_c1_34;
  wire r_c1_35;
  wire r_c1_36;
  wire r_c1_37;
  wire r_c1_38;
  wire r_c1_39;
  wire c2;
  wire r_c2_0;
  wire r_c2_1;
  wire r_c2_2;
  wire r_c2_3;
  wire r_c2_4;
  wire r_c2_5;
  wire r_c2_6;
  wire r_c2_7;
  wire r_c2_8;
  wire r_c2_9;
  wire r_c2_10;
  wire r_c2_11;
  wire r_c2_12;
  wire r_c2_13;
  wire r_c2_14;
  wire r_c2_15;
  wire r_c2_16;
  wire r_c2_17;
  wire r_c2_18;
  wire r_c2_19;
  wire r_c2_20;
  wire r_c2_21;
  wire r_c2_22;
  wire r_c2_23;
  wire r_c2_24;
  wire r_c2_25;
  wire r_c2_26;
  wire r_c2_27;
  wire r_c2_28;
  wire r_c2_29;
  wire r_c2_30;
  wire r_c2_31;
  wire r_c2_32;
  wire r_c2_33;
  wire r_c2_34;
  wire r_c2_35;
  wire r_c2_36;
  wire r_c2_37;
  wire r_c2_38;
  wire r_c2_39;
  wire c3;
  wire r_c3_0;
  wire r_c3_1;
  wire r_c3_2;
  wire r_c3_3;
  wire r_c3_4;
  wire r_c3_5;
  wire r_c3_6;
  wire r_c3_7;
  wire r_c3_8;
  wire r_c3_9;
  wire r_c3_10;
  wire r_c3_11;
  wire r_c3_12;
  wire r_c3_13;
  wire r_c3_14;
  wire r_c3_15;
  wire r_c3_16;
  wire r_c3_17;
  wire r_c3_18;
  wire r_c3_19;
  wire r_c3_20;
  wire r_c3_21;
  wire r_c3_22;
  wire r_c3_23;
  wire r_c3_24;
  wire r_c3_25;
  wire r_c3_26;
  wire r_c3_27;
  wire r_c3_28;
  wire r_c3_29;
  wire r_c3_30;
  wire r_c3_31;
  wire r_c3_32;
  wire r_c3_33;
  wire r_c3_34;
  wire r_c3_35;
  wire r_c3_36;
  wire r_c3_37;
  wire r_c3_38;
  wire r_c3_39;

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
  sky130_fd_sc_hd__inv_4 r_c1_8 (
    .A(c1),
    .Y(r_c1_8)
  );
  sky130_fd_sc_hd__inv_4 r_c1_9 (
    .A(c1),
    .Y(r_c1_9)
  );
  sky130_fd_sc_hd__inv_4 r_c1_10 (
    .A(c1),
    .Y(r_c1_10)
  );
  sky130_fd_sc_hd__inv_4 r_c1_11 (
    .A(c1),
    .Y(r_c1_11)
  );
  sky130_fd_sc_hd__inv_4 r_c1_12 (
    .A(c1),
    .Y(r_c1_12)
  );
  sky130_fd_sc_hd__inv_4 r_c1_13 (
    .A(c1),
    .Y(r_c1_13)
  );
  sky130_fd_sc_hd__inv_4 r_c1_14 (
    .A(c1),
    .Y(r_c1_14)
  );
  sky130_fd_sc_hd__inv_4 r_c1_15 (
    .A(c1),
    .Y(r_c1_15)
  );
  sky130_fd_sc_hd__inv_4 r_c1_16 (
    .A(c1),
    .Y(r_c1_16)
  );
  sky130_fd_sc_hd__inv_4 r_c1_17 (
    .A(c1),
    .Y(r_c1_17)
  );
  sky130_fd_sc_hd__inv_4 r_c1_18 (
    .A(c1),
    .Y(r_c1_18)
  );
  sky130_fd_sc_hd__inv_4 r_c1_19 (
    .A(c1),
    .Y(r_c1_19)
  );
  sky130_fd_sc_hd__inv_4 r_c1_20 (
    .A(c1),
    .Y(r_c1_20)
  );
  sky130_fd_sc_hd__inv_4 r_c1_21 (
    .A(c1),
    .Y(r_c1_21)
  );
  sky130_fd_sc_hd__inv_4 r_c1_22 (
    .A(c1),
    .Y(r_c1_22)
  );
  sky130_fd_sc_hd__inv_4 r_c1_23 (
    .A(c1),
    .Y(r_c1_23)
  );
  sky130_fd_sc_hd__inv_4 r_c1_24 (
    .A(c1),
    .Y(r_c1_24)
  );
  sky130_fd_sc_hd__inv_4 r_c1_25 (
    .A(c1),
    .Y(r_c1_25)
  );
  sky130_fd_sc_hd__inv_4 r_c1_26 (
    .A(c1),
    .Y(r_c1_26)
  );
  sky130_fd_sc_hd__inv_4 r_c1_27 (
    .A(c1),
    .Y(r_c1_27)
  );
  sky130_fd_sc_hd__inv_4 r_c1_28 (
    .A(c1),
    .Y(r_c1_28)
  );
  sky130_fd_sc_hd__inv_4 r_c1_29 (
    .A(c1),
    .Y(r_c1_29)
  );
  sky130_fd_sc_hd__inv_4 r_c1_30 (
    .A(c1),
    .Y(r_c1_30)
  );
  sky130_fd_sc_hd__inv_4 r_c1_31 (
    .A(c1),
    .Y(r_c1_31)
  );
  sky130_fd_sc_hd__inv_4 r_c1_32 (
    .A(c1),
    .Y(r_c1_32)
  );
  sky130_fd_sc_hd__inv_4 r_c1_33 (
    .A(c1),
    .Y(r_c1_33)
  );
  sky130_fd_sc_hd__inv_4 r_c1_34 (
    .A(c1),
    .Y(r_c1_34)
  );
  sky130_fd_sc_hd__inv_4 r_c1_35 (
    .A(c1),
    .Y(r_c1_35)
  );
  sky130_fd_sc_hd__inv_4 r_c1_36 (
    .A(c1),
    .Y(r_c1_36)
  );
  sky130_fd_sc_hd__inv_4 r_c1_37 (
    .A(c1),
    .Y(r_c1_37)
  );
  sky130_fd_sc_hd__inv_4 r_c1_38 (
    .A(c1),
    .Y(r_c1_38)
  );
  sky130_fd_sc_hd__inv_4 r_c1_39 (
    .A(c1),
    .Y(r_c1_39)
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
  sky130_fd_sc_hd__inv_4 r_c2_8 (
    .A(c2),
    .Y(r_c2_8)
  );
  sky130_fd_sc_hd__inv_4 r_c2_9 (
    .A(c2),
    .Y(r_c2_9)
  );
  sky130_fd_sc_hd__inv_4 r_c2_10 (
    .A(c2),
    .Y(r_c2_10)
  );
  sky130_fd_sc_hd__inv_4 r_c2_11 (
    .A(c2),
    .Y(r_c2_11)
  );
  sky130_fd_sc_hd__inv_4 r_c2_12 (
    .A(c2),
    .Y(r_c2_12)
  );
  sky130_fd_sc_hd__inv_4 r_c2_13 (
    .A(c2),
    .Y(r_c2_13)
  );
  sky130_fd_sc_hd__inv_4 r_c2_14 (
    .A(c2),
    .Y(r_c2_14)
  );
  sky130_fd_sc_hd__inv_4 r_c2_15 (
    .A(c2),
    .Y(r_c2_15)
  );
  sky130_fd_sc_hd__inv_4 r_c2_16 (
    .A(c2),
    .Y(r_c2_16)
  );
  sky130_fd_sc_hd__inv_4 r_c2_17 (
    .A(c2),
    .Y(r_c2_17)
  );
  sky130_fd_sc_hd__inv_4 r_c2_18 (
    .A(c2),
    .Y(r_c2_18)
  );
  sky130_fd_sc_hd__inv_4 r_c2_19 (
    .A(c2),
    .Y(r_c2_19)
  );
  sky130_fd_sc_hd__inv_4 r_c2_20 (
    .A(c2),
    .Y(r_c2_20)
  );
  sky130_fd_sc_hd__inv_4 r_c2_21 (
    .A(c2),
    .Y(r_c2_21)
  );
  sky130_fd_sc_hd__inv_4 r_c2_22 (
    .A(c2),
    .Y(r_c2_22)
  );
  sky130_fd_sc_hd__inv_4 r_c2_23 (
    .A(c2),
    .Y(r_c2_23)
  );
  sky130_fd_sc_hd__inv_4 r_c2_24 (
    .A(c2),
    .Y(r_c2_24)
  );
  sky130_fd_sc_hd__inv_4 r_c2_25 (
    .A(c2),
    .Y(r_c2_25)
  );
  sky130_fd_sc_hd__inv_4 r_c2_26 (
    .A(c2),
    .Y(r_c2_26)
  );
  sky130_fd_sc_hd__inv_4 r_c2_27 (
    .A(c2),
    .Y(r_c2_27)
  );
  sky130_fd_sc_hd__inv_4 r_c2_28 (
    .A(c2),
    .Y(r_c2_28)
  );
  sky130_fd_sc_hd__inv_4 r_c2_29 (
    .A(c2),
    .Y(r_c2_29)
  );
  sky130_fd_sc_hd__inv_4 r_c2_30 (
    .A(c2),
    .Y(r_c2_30)
  );
  sky130_fd_sc_hd__inv_4 r_c2_31 (
    .A(c2),
    .Y(r_c2_31)
  );
  sky130_fd_sc_hd__inv_4 r_c2_32 (
    .A(c2),
    .Y(r_c2_32)
  );
  sky130_fd_sc_hd__inv_4 r_c2_33 (
    .A(c2),
    .Y(r_c2_33)
  );
  sky130_fd_sc_hd__inv_4 r_c2_34 (
    .A(c2),
    .Y(r_c2_34)
  );
  sky130_fd_sc_hd__inv_4 r_c2_35 (
    .A(c2),
    .Y(r_c2_35)
  );
  sky130_fd_sc_hd__inv_4 r_c2_36 (
    .A(c2),
    .Y(r_c2_36)
  );
  sky130_fd_sc_hd__inv_4 r_c2_37 (
    .A(c2),
    .Y(r_c2_37)
  );
  sky130_fd_sc_hd__inv_4 r_c2_38 (
    .A(c2),
    .Y(r_c2_38)
  );
  sky130_fd_sc_hd__inv_4 r_c2_39 (
    .A(c2),
    .Y(r_c2_39)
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
  sky130_fd_sc_hd__inv_4 r_c3_8 (
    .A(c3),
    .Y(r_c3_8)
  );
  sky130_fd_sc_hd__inv_4 r_c3_9 (
    .A(c3),
    .Y(r_c3_9)
  );
  sky130_fd_sc_hd__inv_4 r_c3_10 (
    .A(c3),
    .Y(r_c3_10)
  );
  sky130_fd_sc_hd__inv_4 r_c3_11 (
    .A(c3),
    .Y(r_c3_11)
  );
  sky130_fd_sc_hd__inv_4 r_c3_12 (
    .A(c3),
    .Y(r_c3_12)
  );
  sky130_fd_sc_hd__inv_4 r_c3_13 (
    .A(c3),
    .Y(r_c3_13)
  );
  sky130_fd_sc_hd__inv_4 r_c3_14 (
    .A(c3),
    .Y(r_c3_14)
  );
  sky130_fd_sc_hd__inv_4 r_c3_15 (
    .A(c3),
    .Y(r_c3_15)
  );
  sky130_fd_sc_hd__inv_4 r_c3_16 (
    .A(c3),
    .Y(r_c3_16)
  );
  sky130_fd_sc_hd__inv_4 r_c3_17 (
    .A(c3),
    .Y(r_c3_17)
  );
  sky130_fd_sc_hd__inv_4 r_c3_18 (
    .A(c3),
    .Y(r_c3_18)
  );
  sky130_fd_sc_hd__inv_4 r_c3_19 (
    .A(c3),
    .Y(r_c3_19)
  );
  sky130_fd_sc_hd__inv_4 r_c3_20 (
    .A(c3),
    .Y(r_c3_20)
  );
  sky130_fd_sc_hd__inv_4 r_c3_21 (
    .A(c3),
    .Y(r_c3_21)
  );
  sky130_fd_sc_hd__inv_4 r_c3_22 (
    .A(c3),
    .Y(r_c3_22)
  );
  sky130_fd_sc_hd__inv_4 r_c3_23 (
    .A(c3),
    .Y(r_c3_23)
  );
  sky130_fd_sc_hd__inv_4 r_c3_24 (
    .A(c3),
    .Y(r_c3_24)
  );
  sky130_fd_sc_hd__inv_4 r_c3_25 (
    .A(c3),
    .Y(r_c3_25)
  );
  sky130_fd_sc_hd__inv_4 r_c3_26 (
    .A(c3),
    .Y(r_c3_26)
  );
  sky130_fd_sc_hd__inv_4 r_c3_27 (
    .A(c3),
    .Y(r_c3_27)
  );
  sky130_fd_sc_hd__inv_4 r_c3_28 (
    .A(c3),
    .Y(r_c3_28)
  );
  sky130_fd_sc_hd__inv_4 r_c3_29 (
    .A(c3),
    .Y(r_c3_29)
  );
  sky130_fd_sc_hd__inv_4 r_c3_30 (
    .A(c3),
    .Y(r_c3_30)
  );
  sky130_fd_sc_hd__inv_4 r_c3_31 (
    .A(c3),
    .Y(r_c3_31)
  );
  sky130_fd_sc_hd__inv_4 r_c3_32 (
    .A(c3),
    .Y(r_c3_32)
  );
  sky130_fd_sc_hd__inv_4 r_c3_33 (
    .A(c3),
    .Y(r_c3_33)
  );
  sky130_fd_sc_hd__inv_4 r_c3_34 (
    .A(c3),
    .Y(r_c3_34)
  );
  sky130_fd_sc_hd__inv_4 r_c3_35 (
    .A(c3),
    .Y(r_c3_35)
  );
  sky130_fd_sc_hd__inv_4 r_c3_36 (
    .A(c3),
    .Y(r_c3_36)
  );
  sky130_fd_sc_hd__inv_4 r_c3_37 (
    .A(c3),
    .Y(r_c3_37)
  );
  sky130_fd_sc_hd__inv_4 r_c3_38 (
    .A(c3),
    .Y(r_c3_38)
  );
  sky130_fd_sc_hd__inv_4 r_c3_39 (
    .A(c3),
    .Y(r_c3_39)
  );
  sky130_fd_sc_hd__inv_4 u_c4 (
    .A(c3),
    .Y(w)
  );
endmodule
