// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_inv_1 (Y, A);
  output Y;
  input A;

  // FUNCTION
  assign Y = ~A;

  // TIMING
  specify
    (A => Y) = (0.0651246, 0.0615214);
  endspecify
endmodule
`endcelldefine
