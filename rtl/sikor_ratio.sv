// Divider modulus from the channel word, with the channel clamp and the modulator freeze.

`timescale 1ps/1ps

module sikor_ratio (
  input  logic        div,
  input  logic        rst_n,
  input  logic        run,            // ph0 domain, low freezes the modulator
  input  logic [11:0] frac,
  input  logic        int25,
  output logic [3:0]  p,              // divide by 16 + p
  output logic        range_err
);

  localparam logic [11:0] FRAC_TOP = 12'd819;   // 25 + 819/4096 is the top channel

  // CHANNEL CLAMP
  logic [11:0] frac_used;

  assign range_err = int25 && (frac > FRAC_TOP);
  assign frac_used = range_err ? FRAC_TOP : frac;

  // FREEZE SYNCHRONIZER
  // Reset leaves this domain while the oscillator is still starting, so the modulator
  // runs from the first divider edge after enable.
  logic [1:0] run_sync;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) run_sync <= 2'b11;
    else        run_sync <= {run_sync[0], run};
  end

  // MODULATOR
  logic signed [3:0] y;

  sikor_mash mash (
    .clk   (div),
    .rst_n (rst_n),
    .en    (run_sync[1]),
    .frac  (frac_used),
    .y     (y)
  );

  // MODULUS
  assign p = 4'd8 + {3'b000, int25} + $unsigned(y);

endmodule
