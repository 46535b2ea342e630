// python -m bridgepads.verilog bp_pad_out_standard
// specify delays from bridgepads_typ_1p20V_3p30V_25C.lib
`timescale 1ns/1ps
`celldefine
module bp_pad_out_standard (c2p, c2p_en, pad, vddio, vdd, vss);
  input c2p;
  input c2p_en;
  inout pad;
  inout vddio;
  inout vdd;
  inout vss;

  assign pad = ~c2p_en ? 1'bz : c2p;

  specify
    // input transition 0.25 ns, load 30 pF
    (c2p => pad) = (3.430, 3.032);
    // input transition 0.25 ns, load 30 pF
    (c2p_en => pad) = (2.640, 2.206, 1.770, 2.640, 1.297, 2.206);
  endspecify
endmodule
`endcelldefine
