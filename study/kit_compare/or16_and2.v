module kit_or16 (input A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, output X);
  wire group0, group1, group2, group3;

  sg13g2_or4_1 or_0 (.A(A0), .B(A1), .C(A2), .D(A3), .X(group0));
  sg13g2_or4_1 or_1 (.A(A4), .B(A5), .C(A6), .D(A7), .X(group1));
  sg13g2_or4_1 or_2 (.A(A8), .B(A9), .C(A10), .D(A11), .X(group2));
  sg13g2_or4_1 or_3 (.A(A12), .B(A13), .C(A14), .D(A15), .X(group3));
  sg13g2_or4_1 or_all (.A(group0), .B(group1), .C(group2), .D(group3), .X(X));
endmodule

module kit_or16_and2 (input A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, CLK, output OUT);
  wire any;
  kit_or16 tree (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .A4(A4), .A5(A5), .A6(A6), .A7(A7), .A8(A8), .A9(A9),
    .A10(A10), .A11(A11), .A12(A12), .A13(A13), .A14(A14), .A15(A15), .X(any));
  sg13g2_and2_1 gate (.A(CLK), .B(any), .X(OUT));
endmodule
