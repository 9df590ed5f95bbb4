module kit_or8 (input A0, A1, A2, A3, A4, A5, A6, A7, output X);
  wire group0, group1;

  sg13g2_or4_1 or_0 (.A(A0), .B(A1), .C(A2), .D(A3), .X(group0));
  sg13g2_or4_1 or_1 (.A(A4), .B(A5), .C(A6), .D(A7), .X(group1));
  sg13g2_or2_1 or_all (.A(group0), .B(group1), .X(X));
endmodule
