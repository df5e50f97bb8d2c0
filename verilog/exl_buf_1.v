// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_buf_1 (X, A);
  output X;
  input A;

  // FUNCTION
  assign X = A;

  // TIMING
  specify
    (A => X) = (0.102888, 0.105892);
  endspecify
endmodule
`endcelldefine
