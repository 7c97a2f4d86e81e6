// Pump-current code from the three calibration counts.

`timescale 1ps/1ps

module sikor_trim #(
  parameter int WINDOW       = 8192,          // periods in each calibration count
  parameter int KVCO_MHZ     = 100,           // gain that code 8 suits
  parameter int RATIO_X10    = 243,           // at this ratio, in tenths
  parameter int STEP_MV      = 150,           // vlo and vhi either side of vmid
  parameter int COMPARE_MHZ  = 100,
  parameter int CODE_OFFSET  = 12,            // Icp = 20 uA x (12 + code)
  parameter int CODE_NOMINAL = 8,
  parameter int WIDTH        = 15
) (
  input  logic [WIDTH-1:0] count_lo,
  input  logic [WIDTH-1:0] count_mid,
  input  logic [WIDTH-1:0] count_hi,
  output logic [3:0]       code
);

  // PARABOLA
  // With C(u) = Cmid + A u + B u^2 through the counts at u = -1, 0 and +1 (one preset
  // step), the slope where C meets W obeys (A + 2 B u)^2 = A^2 + 4 B (W - Cmid), so the
  // gain is found without solving for u. The figure below is four times that square,
  // in counts per preset step.
  // Every term is clamped to +-255 counts, over twice the largest that an oscillator 30 %
  // above the nominal gain gives, and a clamped slope still reads as code 0.
  function automatic logic signed [8:0] saturate(input logic signed [WIDTH+1:0] value);
    if (value > 255)  return 9'sd255;
    if (value < -255) return -9'sd255;
    return value[8:0];
  endfunction

  logic signed [WIDTH+1:0] slope_raw, bend_raw, residue_raw;
  logic signed [8:0]       slope, bend, residue;
  logic signed [20:0]      gain_squared;

  assign slope_raw    = $signed({2'b00, count_hi}) - $signed({2'b00, count_lo});
  assign bend_raw     = $signed({2'b00, count_hi}) + $signed({2'b00, count_lo})
                      - ($signed({2'b00, count_mid}) <<< 1);
  assign residue_raw  = $signed((WIDTH + 2)'(WINDOW)) - $signed({2'b00, count_mid});
  assign slope        = slope_raw > 0 ? saturate(slope_raw) : 9'sd0;
  assign bend         = saturate(bend_raw);
  assign residue      = saturate(residue_raw);
  assign gain_squared = slope * slope + 8 * bend * residue;

  // CODE TABLE
  // Thresholds sit where the products Icp x gain of two neighbouring codes lie equally
  // far from the nominal one. The nominal gain in counts per step is
  // KVCO x STEP x WINDOW / (RATIO x COMPARE), 50.57 for the defaults.
  function automatic longint threshold(input int k);
    longint gain_milli, numerator, denominator;
    gain_milli  = (longint'(10) * KVCO_MHZ * STEP_MV * WINDOW + RATIO_X10 * COMPARE_MHZ / 2)
                / (longint'(RATIO_X10) * COMPARE_MHZ);
    numerator   = longint'(16) * (CODE_OFFSET + CODE_NOMINAL) * (CODE_OFFSET + CODE_NOMINAL)
                * gain_milli * gain_milli;
    denominator = longint'(1_000_000) * (2 * CODE_OFFSET + 2 * k + 1) * (2 * CODE_OFFSET + 2 * k + 1);
    return (numerator + denominator / 2) / denominator;
  endfunction

  function automatic logic [15*21-1:0] table_of_thresholds();
    for (int k = 0; k < 15; k++) table_of_thresholds[21*k +: 21] = 21'(threshold(k));
  endfunction

  localparam logic [15*21-1:0] THRESHOLDS = table_of_thresholds();

  logic [14:0] below;

  for (genvar k = 0; k < 15; k++) begin : compare
    assign below[k] = gain_squared < $signed(THRESHOLDS[21*k +: 21]);
  end

  assign code = 4'(below[0]) + 4'(below[1]) + 4'(below[2]) + 4'(below[3]) + 4'(below[4])
              + 4'(below[5]) + 4'(below[6]) + 4'(below[7]) + 4'(below[8]) + 4'(below[9])
              + 4'(below[10]) + 4'(below[11]) + 4'(below[12]) + 4'(below[13]) + 4'(below[14]);

endmodule
