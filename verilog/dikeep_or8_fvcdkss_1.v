`timescale 1ns/1ps
// written by dikeep.verilog from dikeep_hv_tt_3v30_25c.lib
module dikeep_or8_fvcdkss_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, OUT);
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
  reg IQ;
  always @* if (CLK) IQ = A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7;
  assign OUT = IQ;
  specify
    (CLK => OUT) = (0.4276, 0.4118);
    (A0 => OUT) = (0.4139);
    (A1 => OUT) = (0.4139);
    (A2 => OUT) = (0.4139);
    (A3 => OUT) = (0.4139);
    (A4 => OUT) = (0.4139);
    (A5 => OUT) = (0.4139);
    (A6 => OUT) = (0.4139);
    (A7 => OUT) = (0.4139);
    $setuphold(negedge CLK, posedge A0, 0.3301, -0.1577);
    $setup(negedge A0, posedge CLK, -0.1752);
    $setuphold(negedge CLK, posedge A1, 0.3301, -0.1586);
    $setup(negedge A1, posedge CLK, -0.1738);
    $setuphold(negedge CLK, posedge A2, 0.3301, -0.1586);
    $setup(negedge A2, posedge CLK, -0.1733);
    $setuphold(negedge CLK, posedge A3, 0.3301, -0.1572);
    $setup(negedge A3, posedge CLK, -0.1752);
    $setuphold(negedge CLK, posedge A4, 0.3301, -0.1572);
    $setup(negedge A4, posedge CLK, -0.1752);
    $setuphold(negedge CLK, posedge A5, 0.3301, -0.1577);
    $setup(negedge A5, posedge CLK, -0.1752);
    $setuphold(negedge CLK, posedge A6, 0.3301, -0.1577);
    $setup(negedge A6, posedge CLK, -0.1752);
    $setuphold(negedge CLK, posedge A7, 0.3301, -0.1601);
    $setup(negedge A7, posedge CLK, -0.1713);
  endspecify
endmodule
