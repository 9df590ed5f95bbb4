// read-out flag block: hit lines launched while CLK is low, two domino levels a phase
module dikeep_readout (CLK, HIT, ANY, ANY_N, WIDE, FLAG, ALIVE);
  input CLK;
  input [43:0] HIT;
  output ANY;
  output ANY_N;
  output WIDE;
  output [3:0] FLAG;
  output ALIVE;

  wire f8_buf, g16_buf, any8, any8_copy, any16, wide_n;
  wire low;

  // first level, one gate a topology and fan-in, flags captured as evaluation ends
  dikeep_or8_gpk_1 u_g8 (.CLK(CLK), .A0(HIT[0]), .A1(HIT[1]), .A2(HIT[2]), .A3(HIT[3]),
    .A4(HIT[4]), .A5(HIT[5]), .A6(HIT[6]), .A7(HIT[7]), .OUT(FLAG[0]));
  dikeep_or8_fvcdk_1 u_f8 (.CLK(CLK), .A0(HIT[8]), .A1(HIT[9]), .A2(HIT[10]), .A3(HIT[11]),
    .A4(HIT[12]), .A5(HIT[13]), .A6(HIT[14]), .A7(HIT[15]), .OUT(FLAG[1]));
  dikeep_or16_gpk_1 u_g16 (.CLK(CLK), .A0(HIT[16]), .A1(HIT[17]), .A2(HIT[18]), .A3(HIT[19]),
    .A4(HIT[20]), .A5(HIT[21]), .A6(HIT[22]), .A7(HIT[23]), .A8(HIT[24]), .A9(HIT[25]),
    .A10(HIT[26]), .A11(HIT[27]), .A12(HIT[28]), .A13(HIT[29]), .A14(HIT[30]), .A15(HIT[31]), .OUT(FLAG[2]));
  dikeep_or16_fvcdk_1 u_f16 (.CLK(CLK), .A0(HIT[32]), .A1(HIT[33]), .A2(HIT[34]), .A3(HIT[35]),
    .A4(HIT[36]), .A5(HIT[37]), .A6(HIT[38]), .A7(HIT[39]), .A8(HIT[40]), .A9(HIT[41]),
    .A10(HIT[42]), .A11(HIT[43]), .A12(low), .A13(low), .A14(low), .A15(low), .OUT(FLAG[3]));

  // second and last level, positive-unate on the first
  dikeep_buf_1 u_bf8 (.A(FLAG[1]), .Y(f8_buf));
  dikeep_buf_2 u_bg16 (.A(FLAG[2]), .Y(g16_buf));
  dikeep_or8_fvcdkss_1 u_s8 (.CLK(CLK), .A0(FLAG[0]), .A1(f8_buf), .A2(g16_buf), .A3(FLAG[3]),
    .A4(low), .A5(low), .A6(low), .A7(low), .OUT(any8));
  dikeep_or16_fvcdkss_1 u_s16 (.CLK(CLK), .A0(FLAG[0]), .A1(FLAG[2]), .A2(HIT[8]), .A3(HIT[32]),
    .A4(low), .A5(low), .A6(low), .A7(low), .A8(low), .A9(low),
    .A10(low), .A11(low), .A12(low), .A13(low), .A14(low), .A15(low), .OUT(any16));

  // static outputs of the held flags
  dikeep_buf_4 u_any (.A(any8), .Y(ANY));
  dikeep_buf_1 u_any_copy (.A(any8), .Y(any8_copy));
  dikeep_inv_4 u_any_n (.A(any8_copy), .Y(ANY_N));
  dikeep_inv_2 u_wide_n (.A(any16), .Y(wide_n));
  dikeep_inv_1 u_wide (.A(wide_n), .Y(WIDE));

  // constants
  dikeep_tielo_1 u_low (.LO(low));
  dikeep_tiehi_1 u_high (.HI(ALIVE));
endmodule
