// Reference watchdog clocked by the divider.

`timescale 1ps/1ps

module sikor_watchdog #(
  // Eight cycles hold a lost reference to about 0.1 us of full dn current. A running
  // divider sees the toggle change at least every third cycle.
  parameter int LIMIT      = 8,                // divider cycles without a reference toggle
  parameter int HELD_LIMIT = 64                // the same while the PFD is held
) (
  input  logic ph0,
  input  logic rst_n,
  input  logic div,
  input  logic div_rst_n,
  input  logic pfd_held,                       // ph0 domain
  output logic ref_lost,                       // divider domain
  output logic ref_lost_seen                   // ph0 domain
);

  // REFERENCE TOGGLE
  // The toggle changes on every second ph0 edge, so each level outlasts the slowest
  // divider cycle (29 periods at 2.2 GHz, 13.2 ns). Changing on every edge, it could be
  // missed for many cycles by a divider near 100 MHz whose phase drifts across ph0
  // while the modulator moves its edges to and fro.
  logic toggle, beat;

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) {toggle, beat} <= 2'b00;
    else        {toggle, beat} <= {toggle, beat} + 1'b1;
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
  // The short limit applies from the first toggle seen after the PFD is released. At
  // enable and at a standby exit the oscillator start, its runt cycles and the stale
  // synchronizer can add several idle cycles, and a held PFD cannot move the filter.
  localparam int IDLE_WIDTH = $clog2(HELD_LIMIT + 1);

  logic [2:0]            toggle_sync;
  logic [1:0]            ack_sync, held_sync;
  logic [IDLE_WIDTH-1:0] idle, limit;
  logic                  toggled, closed;

  assign toggled = toggle_sync[2] != toggle_sync[1];
  assign limit   = closed ? IDLE_WIDTH'(LIMIT) : IDLE_WIDTH'(HELD_LIMIT);

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      toggle_sync <= '0;
      ack_sync    <= '0;
      held_sync   <= '1;
      closed      <= 1'b0;
      idle        <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_sync <= {toggle_sync[1:0], toggle};
      ack_sync    <= {ack_sync[0], ref_lost_seen};
      held_sync   <= {held_sync[0], pfd_held};

      if (held_sync[1]) closed <= 1'b0;
      else if (toggled) closed <= 1'b1;

      if (toggled)                              idle <= '0;
      else if (idle != IDLE_WIDTH'(HELD_LIMIT)) idle <= idle + 1'b1;

      if (!toggled && idle >= limit - 1'b1) ref_lost <= 1'b1;
      else if (toggled && ack_sync[1])      ref_lost <= 1'b0;
    end
  end

endmodule
