// Bench that finishes with two failed checks.

`timescale 1ps/1ps

module tb_two_failed;
  initial begin
    $display("FAIL first");
    $display("FAIL second");
    $display("5 passed, 2 failed");
    $finish;
  end
endmodule
