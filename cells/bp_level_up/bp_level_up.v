// python -m bridgepads.verilog bp_level_up
// specify delays from bridgepads_typ_1p20V_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module bp_level_up (a, rst, y, y_n, vddio, vdd, vss);
  input a;
  input rst;
  output y;
  output y_n;
  inout vddio;
  inout vdd;
  inout vss;

  assign y = a & ~rst;
  assign y_n = ~a | rst;

  specify
    // input transition 0.25 ns, load 20 fF
    (a => y) = (0.366, 0.885);
    // input transition 0.25 ns, load 20 fF
    (a => y_n) = (0.426, 0.849);
    // input transition 0.25 ns, load 20 fF
    (rst => y) = (0.656, 0.747);
    // input transition 0.25 ns, load 20 fF
    (rst => y_n) = (0.177, 1.119);
  endspecify
endmodule
`endcelldefine
