// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_tielo (L_LO);
  output L_LO;

  // FUNCTION
  assign L_LO = 1'b0;

  // TIMING
  specify
  endspecify
endmodule
`endcelldefine
