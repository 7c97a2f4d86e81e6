// Modulus logic with one input and one output vector for ngspice d_cosim.

`timescale 1ps/1ps

// Vector bits (d_cosim lists the most significant bit first)
//
//   pins_in   bit     signal            pins_out  bit     signal
//   -------   -----   -------------     --------  -----   -----------
//             24      div                         14:11   p[3:0]
//             23      ph0                         10:7    band[3:0]
//             22      en (low resets)             6:3     icp_trim[3:0]
//             21:10   frac[11:0]                  2       off_en
//             9       int25                       1       range_err
//             8       man                         0       hold_pfd
//             7:4     man_band[3:0]
//             3:0     man_trim[3:0]

module sikor_cosim (
  input  logic [24:0] pins_in,
  output logic [14:0] pins_out
);

  logic offset_allowed;
  logic hold_pfd;

  sikor_ratio ratio (
    .div       (pins_in[24]),
    .rst_n     (pins_in[22]),
    .run       (1'b1),
    .frac      (pins_in[21:10]),
    .int25     (pins_in[9]),
    .man       (pins_in[8]),
    .man_band  (pins_in[7:4]),
    .man_trim  (pins_in[3:0]),
    .p         (pins_out[14:11]),
    .band      (pins_out[10:7]),
    .icp_trim  (pins_out[6:3]),
    .off_en    (offset_allowed),
    .range_err (pins_out[1])
  );

  sikor_hold hold (
    .ph0      (pins_in[23]),
    .rst_n    (pins_in[22]),
    .hold_pfd (hold_pfd)
  );

  // OFFSET AND HOLD
  // The offset sink stays off while the PFD is held, so the filter keeps its preset.
  assign pins_out[2] = offset_allowed && !hold_pfd;
  assign pins_out[0] = hold_pfd;

endmodule
