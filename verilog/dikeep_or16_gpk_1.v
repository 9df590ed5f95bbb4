`timescale 1ns/1ps
// written by dikeep.verilog from dikeep_hv_tt_3v30_25c.lib
module dikeep_or16_gpk_1 (CLK, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, OUT);
  input CLK;
  input A0;
  input A1;
  input A2;
  input A3;
  input A4;
  input A5;
  input A6;
  input A7;
  input A8;
  input A9;
  input A10;
  input A11;
  input A12;
  input A13;
  input A14;
  input A15;
  output OUT;
  assign OUT = CLK & (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15);
  specify
    (CLK => OUT) = (0.642, 1.071);
    (A0 => OUT) = (0.5948);
    (A1 => OUT) = (0.5948);
    (A2 => OUT) = (0.5948);
    (A3 => OUT) = (0.5948);
    (A4 => OUT) = (0.5948);
    (A5 => OUT) = (0.5948);
    (A6 => OUT) = (0.5948);
    (A7 => OUT) = (0.5948);
    (A8 => OUT) = (0.5948);
    (A9 => OUT) = (0.5948);
    (A10 => OUT) = (0.5948);
    (A11 => OUT) = (0.5948);
    (A12 => OUT) = (0.5948);
    (A13 => OUT) = (0.5948);
    (A14 => OUT) = (0.5948);
    (A15 => OUT) = (0.5948);
    $setup(negedge A0, posedge CLK, -0.4077);
    $setup(negedge A1, posedge CLK, -0.4077);
    $setup(negedge A2, posedge CLK, -0.4077);
    $setup(negedge A3, posedge CLK, -0.4077);
    $setup(negedge A4, posedge CLK, -0.4077);
    $setup(negedge A5, posedge CLK, -0.4077);
    $setup(negedge A6, posedge CLK, -0.4077);
    $setup(negedge A7, posedge CLK, -0.4077);
    $setup(negedge A8, posedge CLK, -0.4077);
    $setup(negedge A9, posedge CLK, -0.4077);
    $setup(negedge A10, posedge CLK, -0.4077);
    $setup(negedge A11, posedge CLK, -0.4077);
    $setup(negedge A12, posedge CLK, -0.4077);
    $setup(negedge A13, posedge CLK, -0.4077);
    $setup(negedge A14, posedge CLK, -0.4077);
    $setup(negedge A15, posedge CLK, -0.4077);
  endspecify
endmodule
