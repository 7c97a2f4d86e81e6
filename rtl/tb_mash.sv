// Self-checking testbench of the modulator, the channel clamp and the manual codes.

`timescale 1ps/1ps

module tb_mash;

  localparam int PERIOD = 10_000;     // 100 MHz divider clock
  localparam int WINDOW = 4096;

  logic        div = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b1;
  logic [11:0] frac = '0;
  logic        int25 = 1'b0;
  logic        man = 1'b0;
  logic [3:0]  man_band = '0;
  logic [3:0]  man_trim = '0;
  logic [3:0]  p, band, icp_trim;
  logic        off_en, range_err;

  logic [13:0] outputs;

  int passed = 0;
  int failed = 0;

  sikor_ratio dut (
    .div       (div),
    .rst_n     (rst_n),
    .run       (run),
    .frac      (frac),
    .int25     (int25),
    .man       (man),
    .man_band  (man_band),
    .man_trim  (man_trim),
    .p         (p),
    .band      (band),
    .icp_trim  (icp_trim),
    .off_en    (off_en),
    .range_err (range_err)
  );

  // Icarus 13 reports a concatenation inside $isunknown as unknown, so the
  // outputs are gathered on a vector first.
  assign outputs = {p, band, icp_trim, off_en, range_err};

  always #(PERIOD / 2) div = ~div;

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  function automatic bit outputs_known();
    return !$isunknown(outputs);
  endfunction

  task automatic reset_dut(input string name);
    @(negedge div);
    rst_n = 1'b0;
    #1;
    check(outputs_known(), {name, ": outputs known in reset"});
    repeat (2) @(negedge div);
    rst_n = 1'b1;
    #1;
    check(outputs_known(), {name, ": outputs known after reset"});
  endtask

  // RATIO OVER TWO WINDOWS
  // The modulus set by each rising edge is sampled on the falling edge after it.
  // For odd words the second and third accumulators need 8192 cycles to return to
  // their start, so only the sum over two windows is exact. Each window alone may be
  // one count off, and the running sum stays within 2 counts of the ideal.
  task automatic measure(input logic [11:0] word, input logic word_int25,
                         input logic [11:0] expected, input bit freeze);
    string      name;
    longint     base, sum, first, error;
    int         bad_range, bad_known, bad_running, bad_freeze;
    logic [3:0] held;

    name = $sformatf("int25 %0d frac %0d", word_int25, word);
    frac = word;
    int25 = word_int25;
    reset_dut(name);
    base = 24 + word_int25;
    sum = 0;
    first = 0;
    bad_range = 0;
    bad_known = 0;
    bad_running = 0;
    bad_freeze = 0;

    for (int cycle = 1; cycle <= 2 * WINDOW; cycle++) begin
      @(negedge div);
      if ($isunknown(p)) bad_known++;
      if (16 + p < 21 || 16 + p > 29) bad_range++;
      sum += 16 + p;
      error = WINDOW * (sum - cycle * base) - cycle * expected;
      if (error <= -2 * WINDOW || error >= 2 * WINDOW) bad_running++;
      if (cycle == WINDOW) first = sum;

      if (freeze && cycle == 1000) begin
        run = 1'b0;
        held = p;
        repeat (16) begin
          @(negedge div);
          if (p !== held) bad_freeze++;
        end
        run = 1'b1;
      end
    end

    check(bad_known == 0, {name, ": modulus known every cycle"});
    check(bad_range == 0, {name, ": ratio within 21 to 29 every cycle"});
    check(bad_running == 0, {name, ": running sum within 2 counts"});
    check(sum == 2 * (WINDOW * base + expected),
          $sformatf("%s: sum over %0d cycles is %0d", name, 2 * WINDOW, sum));
    error = first - (WINDOW * base + expected);
    check(error >= -1 && error <= 1,
          $sformatf("%s: first window off by %0d", name, error));
    if (expected % 2 == 0)
      check(error == 0, $sformatf("%s: even word exact over one window", name));
    check(range_err == (word_int25 && word > 819), {name, ": range_err"});
    if (freeze)
      check(bad_freeze == 0, {name, ": modulator held while frozen"});
  endtask

  // MANUAL CODES
  task automatic manual_codes();
    man = 1'b1;
    man_band = 4'b0110;
    man_trim = 4'b1011;
    reset_dut("manual");
    check(band == 4'b0110 && icp_trim == 4'b1011 && off_en === 1'b1,
          "manual: codes from pins and offset on");
    man = 1'b0;
    #1;
    check(band == 4'b1000 && icp_trim == 4'b1000 && off_en === 1'b0,
          "manual off: defaults and offset off");
  endtask

  // SEQUENCE
  initial begin
    measure(12'd0,    1'b0, 12'd0,    1'b0);
    measure(12'd1,    1'b0, 12'd1,    1'b0);
    measure(12'd1365, 1'b0, 12'd1365, 1'b1);
    measure(12'd2048, 1'b0, 12'd2048, 1'b0);
    measure(12'd4095, 1'b0, 12'd4095, 1'b0);
    measure(12'd819,  1'b1, 12'd819,  1'b0);
    measure(12'd820,  1'b1, 12'd819,  1'b0);
    measure(12'd4095, 1'b1, 12'd819,  1'b0);
    manual_codes();

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
