`timescale 1ns/1ps
// written by dikeep.verilog from dikeep_hv_tt_3v30_25c.lib
module dikeep_inv_4 (A, Y);
  input A;
  output Y;
  assign Y = ~A;
  specify
    (A => Y) = (0.0617, 0.0639);
  endspecify
endmodule
