// Bench that stops on a fatal error before its count of checks.

`timescale 1ps/1ps

module tb_crash;
  initial begin
    $display("FAIL something");
    $fatal(1, "stopped");
    $display("1 passed, 0 failed");
  end
endmodule
