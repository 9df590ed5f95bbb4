`timescale 1ns/1ps
// written by dikeep.verilog from dikeep_hv_tt_3v30_25c.lib
module dikeep_or8_fvcdk_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, OUT);
  input CLK;
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  output OUT;
  assign OUT = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);
  specify
    (CLK => OUT) = (0.4333, 0.7236);
    (A0 => OUT) = (0.402);
    (A1 => OUT) = (0.402);
    (A2 => OUT) = (0.402);
    (A3 => OUT) = (0.402);
    (A4 => OUT) = (0.402);
    (A5 => OUT) = (0.402);
    (A6 => OUT) = (0.402);
    (A7 => OUT) = (0.402);
    $setup(negedge A0, posedge CLK, -0.2729);
    $setup(negedge A1, posedge CLK, -0.2729);
    $setup(negedge A2, posedge CLK, -0.2729);
    $setup(negedge A3, posedge CLK, -0.2729);
    $setup(negedge A4, posedge CLK, -0.2729);
    $setup(negedge A5, posedge CLK, -0.2729);
    $setup(negedge A6, posedge CLK, -0.2729);
    $setup(negedge A7, posedge CLK, -0.2729);
  endspecify
endmodule
