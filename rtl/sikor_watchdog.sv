// Reference watchdog clocked by the divider.

`timescale 1ps/1ps

module sikor_watchdog #(
  parameter int LIMIT = 64                   // divider cycles without a reference toggle
) (
  input  logic ph0,
  input  logic rst_n,
  input  logic div,
  input  logic div_rst_n,
  output logic ref_lost,                     // divider domain
  output logic ref_lost_seen                 // ph0 domain
);

  // REFERENCE TOGGLE
  logic toggle;

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) toggle <= 1'b0;
    else        toggle <= !toggle;
  end

  // ACKNOWLEDGE
  // The ph0 side returns what it has seen, and ref_lost clears only once that
  // arrives, so the sequencer never misses a loss that ended quickly.
  logic lost_meta;

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      lost_meta     <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      lost_meta     <= ref_lost;
      ref_lost_seen <= lost_meta;
    end
  end

  // DIVIDER SIDE
  // The toggle passes a two-flop synchronizer, because a divider edge that follows
  // ph0 by a fixed delay would see ph0 itself at one constant level.
  localparam int IDLE_WIDTH = $clog2(LIMIT + 1);

  logic [2:0]            toggle_sync;
  logic [1:0]            ack_sync;
  logic [IDLE_WIDTH-1:0] idle;
  logic                  toggled;

  assign toggled = toggle_sync[2] != toggle_sync[1];

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_sync <= '0;
      ack_sync    <= '0;
      idle        <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], toggle};
      ack_sync    <= {ack_sync[0], ref_lost_seen};

      if (toggled)                         idle <= '0;
      else if (idle != IDLE_WIDTH'(LIMIT)) idle <= idle + 1'b1;

      if (!toggled && idle == IDLE_WIDTH'(LIMIT - 1)) ref_lost <= 1'b1;
      else if (toggled && ack_sync[1])                ref_lost <= 1'b0;
    end
  end

endmodule
