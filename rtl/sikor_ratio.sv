// Divider modulus from the channel word, with the manual codes.

`timescale 1ps/1ps

module sikor_ratio (
  input  logic        div,
  input  logic        rst_n,
  input  logic        run,            // modulator freeze when low
  input  logic [11:0] frac,
  input  logic        int25,
  input  logic        man,
  input  logic [3:0]  man_band,
  input  logic [3:0]  man_trim,
  output logic [3:0]  p,              // divide by 16 + p
  output logic [3:0]  band,
  output logic [3:0]  icp_trim,
  output logic        off_en,
  output logic        range_err
);

  localparam logic [11:0] FRAC_TOP = 12'd819;   // 25 + 819/4096 is the top channel
  localparam logic [3:0]  CODE_MID = 4'b1000;

  // CHANNEL CLAMP
  logic [11:0] frac_used;

  assign range_err = int25 && (frac > FRAC_TOP);
  assign frac_used = range_err ? FRAC_TOP : frac;

  // MODULATOR
  logic signed [3:0] y;

  sikor_mash mash (
    .clk   (div),
    .rst_n (rst_n),
    .en    (run),
    .frac  (frac_used),
    .y     (y)
  );

  // MODULUS
  assign p = 4'd8 + {3'b000, int25} + $unsigned(y);

  // MANUAL CODES
  // No sequencer drives these yet, so the manual pins set band, trim and the offset
  // when man is high, and the enable defaults (band and trim 1000, offset off) hold otherwise.
  assign band     = man ? man_band : CODE_MID;
  assign icp_trim = man ? man_trim : CODE_MID;
  assign off_en   = man;

endmodule
