// PFD hold after enable, released half a reference period ahead of a compared edge.

`timescale 1ps/1ps

module sikor_hold #(
  parameter int SETTLE = 8                   // ph0 periods for the oscillator to start
) (
  input  logic ph0,
  input  logic rst_n,
  output logic hold_pfd
);

  logic [3:0] count;
  logic       ready;

  // SETTLING COUNT
  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 4'd1;
      ready <= (count == 4'(SETTLE - 1));
    end
  end

  // RELEASE
  // The hold drops on the falling edge of ph0. Released on a rising edge, the PFD would
  // miss that reference edge but catch the divider edge about 1.25 ns later, and start
  // with a dn pulse of most of a period.
  always_ff @(negedge ph0 or negedge rst_n) begin
    if (!rst_n) hold_pfd <= 1'b1;
    else        hold_pfd <= !ready;
  end

endmodule
