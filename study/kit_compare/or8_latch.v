module kit_or8_latch (input A0, A1, A2, A3, A4, A5, A6, A7, CLK, output OUT);
  wire any;
  kit_or8 tree (.A0(A0), .A1(A1), .A2(A2), .A3(A3), .A4(A4), .A5(A5), .A6(A6), .A7(A7), .X(any));
  sg13g2_dlhq_1 latch (.D(any), .GATE(CLK), .Q(OUT));
endmodule
