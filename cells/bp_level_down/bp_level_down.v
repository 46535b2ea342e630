// python -m bridgepads.verilog bp_level_down
// specify delays from bridgepads_typ_1p20V_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module bp_level_down (a, y, vddio, vdd, vss);
  input a;
  output y;
  inout vddio;
  inout vdd;
  inout vss;

  assign y = a;

  specify
    // input transition 0.25 ns, load 8 fF
    (a => y) = (0.075, 0.493);
  endspecify
endmodule
`endcelldefine
