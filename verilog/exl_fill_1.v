// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_fill_1 ();

  // TIMING
  specify
  endspecify
endmodule
`endcelldefine
