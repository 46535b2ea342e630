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
    (a => y) = (0.389, 0.799);
    // input transition 0.25 ns, load 20 fF
    (a => y_n) = (0.444, 0.764);
    // input transition 0.25 ns, load 20 fF
    (rst => y) = (0.578, 0.646);
    // input transition 0.25 ns, load 20 fF
    (rst => y_n) = (0.176, 0.932);
  endspecify
endmodule
`endcelldefine
