// python -m bridgepads.verilog bp_nonoverlap
// specify delays from bridgepads_typ_1p20V_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module bp_nonoverlap (p, n, pg, ng, vddio, vss);
  input p;
  input n;
  output pg;
  output ng;
  inout vddio;
  inout vss;

  assign pg = p;
  assign ng = n;

  specify
    // input transition 0.25 ns, load 20 fF
    (p => pg) = (0.226, 0.306);
    // input transition 0.25 ns, load 20 fF
    (n => ng) = (0.182, 0.328);
  endspecify
endmodule
`endcelldefine
