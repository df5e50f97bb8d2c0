// Hit register of eight DICE latches and a status latch.
module exl_hitreg (GATE, HIT, VALID, Q, VALID_N, ID);
  input GATE;
  input [7:0] HIT;
  input VALID;      // event valid, held with the hits
  output [7:0] Q;
  output VALID_N;   // held VALID, inverted
  output [1:0] ID;  // block type, 2'b10

  wire gate_clock;
  wire [7:0] hit_held;
  wire valid_held;

  // CLOCK
  exl_buf_1 gate_buffer (.A(GATE), .X(gate_clock));

  // HOLD LATCHES
  // The QNU flip-flops will sit between HIT and these latches.
  exl_dicelat_1 hold_latch_0 (.D(HIT[0]), .GATE(gate_clock), .Q(hit_held[0]));
  exl_dicelat_1 hold_latch_1 (.D(HIT[1]), .GATE(gate_clock), .Q(hit_held[1]));
  exl_dicelat_1 hold_latch_2 (.D(HIT[2]), .GATE(gate_clock), .Q(hit_held[2]));
  exl_dicelat_1 hold_latch_3 (.D(HIT[3]), .GATE(gate_clock), .Q(hit_held[3]));
  exl_dicelat_1 hold_latch_4 (.D(HIT[4]), .GATE(gate_clock), .Q(hit_held[4]));
  exl_dicelat_1 hold_latch_5 (.D(HIT[5]), .GATE(gate_clock), .Q(hit_held[5]));
  exl_dicelat_1 hold_latch_6 (.D(HIT[6]), .GATE(gate_clock), .Q(hit_held[6]));
  exl_dicelat_1 hold_latch_7 (.D(HIT[7]), .GATE(gate_clock), .Q(hit_held[7]));

  // OUTPUTS
  exl_buf_1 q_buffer_0 (.A(hit_held[0]), .X(Q[0]));
  exl_buf_1 q_buffer_1 (.A(hit_held[1]), .X(Q[1]));
  exl_buf_1 q_buffer_2 (.A(hit_held[2]), .X(Q[2]));
  exl_buf_1 q_buffer_3 (.A(hit_held[3]), .X(Q[3]));
  exl_buf_1 q_buffer_4 (.A(hit_held[4]), .X(Q[4]));
  exl_buf_1 q_buffer_5 (.A(hit_held[5]), .X(Q[5]));
  exl_buf_1 q_buffer_6 (.A(hit_held[6]), .X(Q[6]));
  exl_buf_1 q_buffer_7 (.A(hit_held[7]), .X(Q[7]));

  // STATUS
  exl_dicelat_1 status_latch (.D(VALID), .GATE(gate_clock), .Q(valid_held));
  exl_inv_1 status_inverter (.A(valid_held), .Y(VALID_N));

  // BLOCK ID
  exl_tiehi id_tie_1 (.L_HI(ID[1]));
  exl_tielo id_tie_0 (.L_LO(ID[0]));
endmodule
