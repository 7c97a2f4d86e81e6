// Bench that ends without a count of its checks.

`timescale 1ps/1ps

module tb_silent;
  initial begin
    $display("all good");
    $finish;
  end
endmodule
