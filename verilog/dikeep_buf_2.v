`timescale 1ns/1ps
// written by dikeep.verilog from dikeep_hv_tt_3v30_25c.lib
module dikeep_buf_2 (A, Y);
  input A;
  output Y;
  assign Y = A;
  specify
    (A => Y) = (0.1855, 0.1884);
  endspecify
endmodule
