`timescale 1ns/1ps
module verilog_row_tb;
  reg a = 1'b0;
  wire y, x, high, low;
  integer errors = 0;

  exl_inv_1 inverter (.Y(y), .A(a));
  exl_buf_1 buffer (.X(x), .A(a));
  exl_tiehi tie_high (.L_HI(high));
  exl_tielo tie_low (.L_LO(low));

  task check(input value, input wanted, input [8*16-1:0] name);
    if (value !== wanted) begin
      $display("error %0s is %b at %0t", name, value, $time);
      errors = errors + 1;
    end else
      $display("ok %0s", name);
  endtask

  initial begin
    #20 check(y, 1'b1, "inverter low");
    check(x, 1'b0, "buffer low");
    check(high, 1'b1, "tie high");
    check(low, 1'b0, "tie low");
    a = 1'b1;
    #20 check(y, 1'b0, "inverter high");
    check(x, 1'b1, "buffer high");
    $display("DONE errors=%0d", errors);
    $finish;
  end
endmodule
