// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_tiehi (L_HI);
  output L_HI;

  // FUNCTION
  assign L_HI = 1'b1;

  // TIMING
  specify
  endspecify
endmodule
`endcelldefine
