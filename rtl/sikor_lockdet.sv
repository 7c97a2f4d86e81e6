// Lock detector on the PFD outputs and the divider count.

`timescale 1ps/1ps

module sikor_lockdet #(
  parameter int CLEAN  = 64,                 // clean comparisons in a row for lock
  parameter int SPAN   = 16,                 // comparisons in the loss window
  parameter int ERRORS = 4                   // errors in the loss window for a loss
) (
  input  logic ph0,
  input  logic rst_n,
  input  logic stb,                          // about 3.2 to 3.7 ns after the reference edge
  input  logic up,
  input  logic dn,
  input  logic hold_pfd,
  input  logic run,                          // low freezes and clears the detector
  input  logic clear,
  input  logic offset_rules,
  input  logic window_done,
  input  logic window_ok,
  output logic acquired,
  output logic lost
);

  // EARLY DIVIDER EDGE
  // With the offset on, a legal divider edge comes at least 0.42 ns after the reference
  // edge, so dn must be low when up rises. A strobe at 3.2 ns or later cannot see this
  // dn pulse, because it has ended by then.
  logic dn_early;

  always_ff @(posedge up or posedge hold_pfd) begin
    if (hold_pfd) dn_early <= 1'b0;
    else          dn_early <= dn;
  end

  // STROBE SAMPLES
  // Taken on stb and read on the next ph0 edge, about 6 ns later.
  logic up_late, dn_late, dn_early_seen;

  always_ff @(posedge stb or negedge rst_n) begin
    if (!rst_n) begin
      up_late       <= 1'b0;
      dn_late       <= 1'b0;
      dn_early_seen <= 1'b0;
    end else begin
      up_late       <= up;
      dn_late       <= dn;
      dn_early_seen <= dn_early;
    end
  end

  // HISTORY
  localparam int CLEAN_WIDTH = $clog2(CLEAN + 1);

  localparam int ERROR_WIDTH = $clog2(SPAN + 1);

  logic [CLEAN_WIDTH-1:0] clean;
  logic [SPAN-1:0]        history;
  logic [ERROR_WIDTH-1:0] errors;            // ones in history
  logic                   warm, count_good, error;

  assign error = up_late || dn_late || (offset_rules && dn_early_seen);

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      warm       <= 1'b0;
      clean      <= '0;
      history    <= '0;
      errors     <= '0;
      count_good <= 1'b0;
    end else if (!run || clear) begin
      warm       <= 1'b0;
      clean      <= '0;
      history    <= '0;
      errors     <= '0;
      count_good <= 1'b0;
    end else begin
      // The first sample after a start belongs to a period that may have been held.
      warm <= 1'b1;
      if (warm) begin
        clean   <= error ? '0 : (clean == CLEAN_WIDTH'(CLEAN) ? clean : clean + 1'b1);
        history <= {history[SPAN-2:0], error};
        errors  <= errors + ERROR_WIDTH'(error) - ERROR_WIDTH'(history[SPAN-1]);
      end
      if (window_done) count_good <= window_ok;
    end
  end

  // VERDICTS
  assign acquired = run && !clear && clean == CLEAN_WIDTH'(CLEAN) && count_good;
  assign lost     = run && !clear && (errors >= ERROR_WIDTH'(ERRORS) || (window_done && !window_ok));

endmodule
