// Bench that ran no check at all.

`timescale 1ps/1ps

module tb_nothing;
  initial begin
    $display("0 passed, 0 failed");
    $finish;
  end
endmodule
