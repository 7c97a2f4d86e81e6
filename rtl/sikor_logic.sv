// SIKOR logic: sequencer, lock detector, reference watchdog and modulator.

`timescale 1ps/1ps

module sikor_logic #(
  parameter int SHORT_WINDOW  = 512,
  parameter int LONG_WINDOW   = 8192,
  parameter int SEARCH_SETTLE = 10,
  parameter int CAL_SETTLE    = 200,
  parameter int OFFSET_SETTLE = 500,          // 5 us, a stand-in for the model's figure
  parameter int RELOCK_WINDOW = 2000,
  parameter int PROBATION     = 10000,
  parameter int BIAS_SETTLE   = 50,
  parameter int WATCHDOG      = 8,
  parameter int WATCHDOG_HELD = 64
) (
  input  logic        div,               // retimed divider clock
  input  logic        ph0,
  input  logic        stb,
  input  logic        up,
  input  logic        dn,
  input  logic        en,                // low resets everything
  input  logic        stby,
  input  logic [11:0] frac,
  input  logic        int25,
  input  logic        man,
  input  logic [3:0]  man_band,
  input  logic [3:0]  man_trim,
  output logic [3:0]  p,
  output logic [3:0]  band,
  output logic [3:0]  icp_trim,
  output logic        off_en,
  output logic        preset_lo,
  output logic        preset_mid,
  output logic        preset_hi,
  output logic        hold_pfd,
  output logic [1:0]  phsel,             // {PS1, PS0}
  output logic        osc_en,
  output logic        out_en,
  output logic        lock,
  output logic [15:0] status
);

  localparam int WIDTH = 15;

  // RESET SYNCHRONIZER
  logic [1:0] rst_sync;
  logic       rst_n;

  always_ff @(posedge ph0 or negedge en) begin
    if (!en) rst_sync <= 2'b00;
    else     rst_sync <= {rst_sync[0], 1'b1};
  end

  assign rst_n = rst_sync[1];

  // FREQUENCY COUNTER
  logic             count_start, count_long, count_repeat, window_done;
  logic [WIDTH-1:0] window_count;
  logic             window_ok;

  sikor_count #(
    .SHORT_WINDOW (SHORT_WINDOW),
    .LONG_WINDOW  (LONG_WINDOW),
    .WIDTH        (WIDTH)
  ) counter (
    .div           (div),
    .div_rst_n     (en),
    .ph0           (ph0),
    .rst_n         (rst_n),
    .start         (count_start),
    .long_window   (count_long),
    .repeat_window (count_repeat),
    .done          (window_done),
    .count         (window_count)
  );

  assign window_ok = window_count >= WIDTH'(SHORT_WINDOW - 1) && window_count <= WIDTH'(SHORT_WINDOW + 1);

  // WATCHDOG
  logic ref_lost, ref_lost_seen, hold_held;

  sikor_watchdog #(.LIMIT(WATCHDOG), .HELD_LIMIT(WATCHDOG_HELD)) watchdog (
    .ph0           (ph0),
    .rst_n         (rst_n),
    .div           (div),
    .div_rst_n     (en),
    .pfd_held      (hold_held),
    .ref_lost      (ref_lost),
    .ref_lost_seen (ref_lost_seen)
  );

  // LOCK DETECTOR
  logic detect_run, detect_clear, detect_offset, acquired, lost;

  sikor_lockdet detector (
    .ph0          (ph0),
    .rst_n        (rst_n),
    .stb          (stb),
    .up           (up),
    .dn           (dn),
    .hold_pfd     (hold_pfd),
    .run          (detect_run && !ref_lost_seen),
    .clear        (detect_clear),
    .offset_rules (detect_offset),
    .window_done  (window_done),
    .window_ok    (window_ok),
    .acquired     (acquired),
    .lost         (lost)
  );

  // SEQUENCER
  logic        manual, captured, word_int25, hold_request, offset_request, output_request;
  logic        run, osc_stop, lock_held, lol, search_fail, locked_once;
  logic [11:0] word_frac;
  logic [3:0]  band_held, trim_held;
  logic [2:0]  preset, state;

  sikor_seq #(
    .SHORT_WINDOW  (SHORT_WINDOW),
    .LONG_WINDOW   (LONG_WINDOW),
    .SEARCH_SETTLE (SEARCH_SETTLE),
    .BIAS_SETTLE   (BIAS_SETTLE),
    .CAL_SETTLE    (CAL_SETTLE),
    .OFFSET_SETTLE (OFFSET_SETTLE),
    .RELOCK_WINDOW (RELOCK_WINDOW),
    .PROBATION     (PROBATION),
    .WIDTH         (WIDTH)
  ) sequencer (
    .ph0            (ph0),
    .rst_n          (rst_n),
    .stby           (stby),
    .frac           (frac),
    .int25          (int25),
    .man            (man),
    .en             (en),
    .window_done    (window_done),
    .window_count   (window_count),
    .acquired       (acquired),
    .lost           (lost),
    .ref_lost_seen  (ref_lost_seen),
    .count_start    (count_start),
    .count_long     (count_long),
    .count_repeat   (count_repeat),
    .detect_run     (detect_run),
    .detect_clear   (detect_clear),
    .detect_offset  (detect_offset),
    .manual         (manual),
    .captured       (captured),
    .word_frac      (word_frac),
    .word_int25     (word_int25),
    .band           (band_held),
    .trim           (trim_held),
    .phsel          (phsel),
    .preset         (preset),
    .hold_request   (hold_request),
    .offset_request (offset_request),
    .output_request (output_request),
    .run            (run),
    .osc_stop       (osc_stop),
    .lock           (lock_held),
    .state          (state),
    .lol            (lol),
    .search_fail    (search_fail),
    .locked_once    (locked_once)
  );

  // MODULUS
  logic word_range_err;

  sikor_ratio ratio (
    .div       (div),
    .rst_n     (en),
    .run       (run),
    .frac      (word_frac),
    .int25     (word_int25),
    .p         (p),
    .range_err (word_range_err)
  );

  // FALLING-EDGE OUTPUTS
  // The hold drops on the falling edge of ph0. Released on a rising edge, the PFD would
  // miss that reference edge but catch the divider edge about 1.25 ns later, and start
  // with a dn pulse of most of a period. clk_out opens on the same edge in manual mode.
  logic output_held;

  always_ff @(negedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      hold_held   <= 1'b1;
      output_held <= 1'b0;
    end else begin
      hold_held   <= hold_request;
      output_held <= output_request;
    end
  end

  // OUTPUTS
  // A lost reference holds the PFD, clears lock and stops the offset at once, because
  // the ph0 logic cannot see its own clock missing. The offset also stays off while a
  // preset is closed, and manual mode never closes one because the bench presets the
  // filter itself.
  assign hold_pfd   = hold_held || ref_lost;
  assign preset_lo  = en && !manual && preset[0];
  assign preset_mid = en && !manual && preset[1];
  assign preset_hi  = en && !manual && preset[2];
  assign off_en     = offset_request && !hold_pfd && !preset_lo && !preset_mid && !preset_hi;
  assign osc_en     = en && !osc_stop;
  assign out_en     = output_held;
  assign lock       = lock_held && !ref_lost;
  assign band       = manual ? man_band : band_held;
  assign icp_trim   = manual ? man_trim : trim_held;

  // STATUS
  assign status = {band, icp_trim, state,
                   lol || ref_lost,
                   search_fail || (ref_lost && !locked_once),
                   ref_lost,
                   captured && word_range_err,
                   off_en};

endmodule
