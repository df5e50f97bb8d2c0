// Testbench of the generated case_latch model: transparency, hold and a setup violation.
`timescale 1ns/1ps
module verilog_case_tb;
  parameter real SETUP_RISE = 0.0;   // setup of a rising D before GATE falls, from the model
  parameter real SETUP_FALL = 0.0;

  reg D = 1'b0;
  reg GATE = 1'b0;
  wire Q;
  integer errors = 0;
  real last_rise = -1.0e3;
  real last_fall = -1.0e3;

  case_latch dut (.Q(Q), .D(D), .GATE(GATE));

  // SETUP MONITOR
  // Icarus Verilog does not run $setuphold, so the testbench toggles the model's notifier the way
  // the check would on a setup violation.
  always @(posedge D) last_rise = $realtime;
  always @(negedge D) last_fall = $realtime;
  always @(negedge GATE)
    if ($realtime - last_rise < SETUP_RISE || $realtime - last_fall < SETUP_FALL) begin
      $display("violation at %0.3f", $realtime);
      dut.notifier = (dut.notifier === 1'b0) ? 1'b1 : 1'b0;
    end

  task check(input expected, input [8*24-1:0] step);
    if (Q === expected)
      $display("ok %0s", step);
    else begin
      $display("FAIL %0s: Q is %b at %0.3f, expected %b", step, Q, $realtime, expected);
      errors = errors + 1;
    end
  endtask

  initial begin
    // TRANSPARENT
    #1 GATE = 1'b1;
    #1 check(1'b0, "open");
    D = 1'b1;
    #0.2 check(1'b0, "before D to Q delay");
    #0.1 check(1'b1, "transparent rise");
    #0.7 D = 1'b0;
    #1 check(1'b0, "transparent fall");

    // HOLDING
    D = 1'b1;
    #1 GATE = 1'b0;
    #1 D = 1'b0;
    #1 check(1'b1, "hold against fall");
    D = 1'b1;
    #0.5 D = 1'b0;
    #1 check(1'b1, "hold against pulse");

    // SETUP VIOLATION
    GATE = 1'b1;
    #1 check(1'b0, "reopened");
    D = 1'b1;
    #1 D = 1'b0;
    #0.02 GATE = 1'b0;
    #1 check(1'bx, "setup violation");
    D = 1'b1;
    #1 check(1'bx, "lost while closed");
    GATE = 1'b1;
    #1 check(1'b1, "recovered");

    $display("DONE errors=%0d", errors);
    $finish;
  end
endmodule
