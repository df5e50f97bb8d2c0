// Generated from exlatch_typ_1p20V_25C.lib by exlatch/characterize/verilog.py.
`timescale 1ns/1ps
`celldefine
module exl_dicelat_1 (Q, D, GATE);
  output Q;
  input D;
  input GATE;

  // STATE
  reg notifier;
  wire delayed_D, delayed_GATE;
  reg IQ, IQN, int_next;
  wire int_enable = delayed_GATE;
  wire int_data = delayed_D;

  always @(int_enable or int_data) begin
    int_next = IQ;
    if (int_enable === 1'b1)
      int_next = int_data;
    else if (int_enable !== 1'b0 && int_next !== int_data)
      int_next = 1'bx;
    IQ = int_next;
    IQN = ~int_next;
  end

  // A failed timing check toggles the notifier, and the state is lost.
  always @(notifier) begin
    IQ = 1'bx;
    IQN = 1'bx;
  end

  // FUNCTION
  assign Q = IQ;

  // TIMING
  specify
    (D => Q) = (0.268421, 0.411624);
    (posedge GATE => (Q : D)) = (0.300187, 0.30848);
    $setuphold (negedge GATE, posedge D, 0.0919189, -0.0673828, notifier,,, delayed_GATE, delayed_D);
    $setuphold (negedge GATE, negedge D, 0.270142, -0.227539, notifier,,, delayed_GATE, delayed_D);
    $width (posedge GATE, 0.15918, 0, notifier);
  endspecify
endmodule
`endcelldefine
