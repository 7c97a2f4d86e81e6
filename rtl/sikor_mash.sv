// Third-order MASH 1-1-1 modulator that sets the divider modulus.

`timescale 1ps/1ps

module sikor_mash (
  input  logic              clk,      // retimed divider clock
  input  logic              rst_n,
  input  logic              en,       // low freezes every state bit
  input  logic [11:0]       frac,
  output logic signed [3:0] y         // -3 to +4
);

  // ACCUMULATORS
  logic [11:0] acc1, acc2, acc3;
  logic [12:0] sum1, sum2, sum3;

  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[11:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[11:0]};

  // ERROR CANCELLATION
  logic              carry2_d, carry3_d, carry3_dd;
  logic signed [3:0] first, second, third, y_next;

  assign first  = {3'b000, sum1[12]};
  assign second = $signed({3'b000, sum2[12]}) - $signed({3'b000, carry2_d});
  assign third  = $signed({3'b000, sum3[12]}) - $signed({2'b00, carry3_d, 1'b0})
                + $signed({3'b000, carry3_dd});
  assign y_next = first + second + third;

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      y         <= '0;
    end else if (en) begin
      acc1      <= sum1[11:0];
      acc2      <= sum2[11:0];
      acc3      <= sum3[11:0];
      carry2_d  <= sum2[12];
      carry3_d  <= sum3[12];
      carry3_dd <= carry3_d;
      y         <= y_next;
    end
  end

endmodule
