// Divider edges counted over whole comparison periods.

`timescale 1ps/1ps

module sikor_count #(
  parameter int SHORT_WINDOW = 512,
  parameter int LONG_WINDOW  = 8192,
  parameter int WIDTH        = 15
) (
  input  logic             div,
  input  logic             div_rst_n,
  input  logic             ph0,
  input  logic             rst_n,
  input  logic             start,          // opens a window on this edge
  input  logic             long_window,
  input  logic             repeat_window,  // the next window opens where this one closes
  output logic             done,
  output logic [WIDTH-1:0] count
);

  localparam int LEFT_WIDTH = $clog2(LONG_WINDOW);

  // DIVIDER SIDE
  logic [WIDTH-1:0] edges, edges_next, gray;

  assign edges_next = edges + 1'b1;

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      edges <= '0;
      gray  <= '0;
    end else begin
      edges <= edges_next;
      gray  <= edges_next ^ (edges_next >> 1);
    end
  end

  // GRAY CODE SYNCHRONIZER
  // Only one bit of the Gray count moves at a divider edge, so a sample taken during
  // that edge is either the old or the new count.
  logic [WIDTH-1:0] gray_meta, gray_sync, now;

  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign now[i] = ^gray_sync[WIDTH-1:i];
  end

  // WINDOW
  logic [WIDTH-1:0]      base;
  logic [LEFT_WIDTH-1:0] left;
  logic                  busy, long_held;

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
      base      <= '0;
      left      <= '0;
      busy      <= 1'b0;
      long_held <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
      done      <= 1'b0;

      if (start) begin
        base      <= now;
        left      <= LEFT_WIDTH'((long_window ? LONG_WINDOW : SHORT_WINDOW) - 1);
        busy      <= 1'b1;
        long_held <= long_window;
      end else if (busy) begin
        if (left == '0) begin
          done  <= 1'b1;
          count <= now - base;
          if (repeat_window) begin
            base <= now;
            left <= LEFT_WIDTH'((long_held ? LONG_WINDOW : SHORT_WINDOW) - 1);
          end else begin
            busy <= 1'b0;
          end
        end else begin
          left <= left - 1'b1;
        end
      end
    end
  end

endmodule
