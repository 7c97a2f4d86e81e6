// SIKOR logic with one input and one output vector for ngspice d_cosim.

`timescale 1ps/1ps

// Vector bits (d_cosim lists the most significant bit first)
//
//   pins_in   bit     signal            pins_out  bit     signal
//   -------   -----   -------------     --------  -----   -----------
//             28      div                         37:34   p[3:0]
//             27      ph0                         33:30   band[3:0]
//             26      stb                         29:26   icp_trim[3:0]
//             25      up                          25      off_en
//             24      dn                          24      preset_lo
//             23      en (low resets)             23      preset_mid
//             22      stby                        22      preset_hi
//             21:10   frac[11:0]                  21      hold_pfd
//             9       int25                       20:19   phsel[1:0] (PS1, PS0)
//             8       man                         18      osc_en
//             7:4     man_band[3:0]               17      out_en
//             3:0     man_trim[3:0]               16      lock
//                                                 15:0    status[15:0]

// The output vector is declared as two ports, bits 37:32 and 31:0, which d_cosim lays
// end to end in the same order. The Icarus shim of ngspice keeps 32 bits a port, and a
// wider port hangs the simulation on its first output change.

module sikor_cosim (
  input  logic [28:0]  pins_in,
  output logic [37:32] pins_out_top,
  output logic [31:0]  pins_out
);

  logic [37:0] outputs;

  assign {pins_out_top, pins_out} = outputs;

  sikor_logic logic_core (
    .div        (pins_in[28]),
    .ph0        (pins_in[27]),
    .stb        (pins_in[26]),
    .up         (pins_in[25]),
    .dn         (pins_in[24]),
    .en         (pins_in[23]),
    .stby       (pins_in[22]),
    .frac       (pins_in[21:10]),
    .int25      (pins_in[9]),
    .man        (pins_in[8]),
    .man_band   (pins_in[7:4]),
    .man_trim   (pins_in[3:0]),
    .p          (outputs[37:34]),
    .band       (outputs[33:30]),
    .icp_trim   (outputs[29:26]),
    .off_en     (outputs[25]),
    .preset_lo  (outputs[24]),
    .preset_mid (outputs[23]),
    .preset_hi  (outputs[22]),
    .hold_pfd   (outputs[21]),
    .phsel      (outputs[20:19]),
    .osc_en     (outputs[18]),
    .out_en     (outputs[17]),
    .lock       (outputs[16]),
    .status     (outputs[15:0])
  );

endmodule
