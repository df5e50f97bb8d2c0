// Testbench of the generated case_dff model: capture on the rising clock and clear.
`timescale 1ns/1ps
module verilog_ff_tb;
  reg D = 1'b0;
  reg CLK = 1'b0;
  reg RESET_B = 1'b1;
  wire Q, Q_N;
  integer errors = 0;

  case_dff dut (.Q(Q), .Q_N(Q_N), .CLK(CLK), .D(D), .RESET_B(RESET_B));

  task check(input expected, input [8*24-1:0] step);
    if (Q === expected && Q_N === ~expected)
      $display("ok %0s", step);
    else begin
      $display("FAIL %0s: Q, Q_N are %b%b at %0.3f, expected Q %b", step, Q, Q_N, $realtime, expected);
      errors = errors + 1;
    end
  endtask

  initial begin
    #1 CLK = 1'b1;
    #1 check(1'b0, "first edge");
    CLK = 1'b0;
    D = 1'b1;
    #1 check(1'b0, "no falling capture");
    CLK = 1'b1;
    #1 check(1'b1, "rising capture");
    D = 1'b0;
    #1 check(1'b1, "hold while high");
    RESET_B = 1'b0;
    #1 check(1'b0, "clear");
    D = 1'b1;
    CLK = 1'b0;
    #1 CLK = 1'b1;
    #1 check(1'b0, "clear over clock");
    RESET_B = 1'b1;
    #1 check(1'b0, "clear released");
    CLK = 1'b0;
    #1 CLK = 1'b1;
    #1 check(1'b1, "capture after clear");

    // LOST CLOCK
    CLK = 1'b0;
    D = 1'b0;
    #1 CLK = 1'bx;
    #1 CLK = 1'b1;
    #1 check(1'bx, "rise from a lost clock");
    CLK = 1'b0;
    #1 CLK = 1'b1;
    #1 check(1'b0, "clean rise");

    $display("DONE errors=%0d", errors);
    $finish;
  end
endmodule
