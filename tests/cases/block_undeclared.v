// Small block for the netlist writer tests.
module block_small (CK, DATA, OUT, \flag$n );
  input CK;
  input [2:1] DATA;  // bus counted upwards
  output [1:0] OUT;
  output \flag$n ;

  wire one;
  wire [1:0] held;
  /* the latches
     hold DATA */
  cell_lat latch_a (.D(DATA[1]), .GATE(CK), .Q(held[0]), .QN());
  cell_lat \latch_b[0] (.GATE(CK), .D(DATA[2]), .Q(held[1]), .QN());
  cell_inv out_0 (.A(hold[0]), .Y(OUT[0]));
  cell_inv out_1 (.Y(OUT[1]), .A(held[1]));
  cell_tie tie (.L_HI(one));
  cell_inv flag (.A(one), .Y(\flag$n ));
endmodule
