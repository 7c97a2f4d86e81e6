// Self-checking testbench of the modulator and the channel clamp against a reference model.

`timescale 1ps/1ps

module tb_mash;

  localparam int PERIOD = 10_000;     // 100 MHz divider clock
  localparam int WINDOW = 4096;

  logic        div = 1'b0;
  logic        rst_n = 1'b0;
  logic        run = 1'b1;
  logic [11:0] frac = '0;
  logic        int25 = 1'b0;
  logic [3:0]  p;
  logic        range_err;
  logic [4:0]  outputs;

  int passed = 0;
  int failed = 0;

  sikor_ratio dut (
    .div       (div),
    .rst_n     (rst_n),
    .run       (run),
    .frac      (frac),
    .int25     (int25),
    .p         (p),
    .range_err (range_err)
  );

  // Icarus 13 reports a concatenation inside $isunknown as unknown, so the
  // outputs are gathered on a vector first.
  assign outputs = {p, range_err};

  always #(PERIOD / 2) div = ~div;

  // REFERENCE MODEL
  // Three accumulators with carries c1, c2, c3 and y = c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3,
  // written in integers. The freeze passes the same two-flop delay as in the design.
  int model_acc1, model_acc2, model_acc3;
  int model_c2_last, model_c3_last, model_c3_before;
  int model_y;
  bit model_run_meta, model_run;

  task automatic model_reset();
    model_acc1 = 0;
    model_acc2 = 0;
    model_acc3 = 0;
    model_c2_last = 0;
    model_c3_last = 0;
    model_c3_before = 0;
    model_y = 0;
    model_run_meta = 1;
    model_run = 1;
  endtask

  function automatic int clamped(input int word, input bit word_int25);
    return (word_int25 && word > 819) ? 819 : word;
  endfunction

  always @(posedge div) begin
    int c1, c2, c3, word;
    if (rst_n) begin
      if (model_run) begin
        word = clamped(frac, int25);
        model_acc1 = model_acc1 + word;
        c1 = model_acc1 / 4096;
        model_acc1 = model_acc1 % 4096;
        model_acc2 = model_acc2 + model_acc1;
        c2 = model_acc2 / 4096;
        model_acc2 = model_acc2 % 4096;
        model_acc3 = model_acc3 + model_acc2;
        c3 = model_acc3 / 4096;
        model_acc3 = model_acc3 % 4096;
        model_y = c1 + (c2 - model_c2_last) + (c3 - 2 * model_c3_last + model_c3_before);
        model_c2_last = c2;
        model_c3_before = model_c3_last;
        model_c3_last = c3;
      end
      model_run = model_run_meta;
      model_run_meta = run;
    end
  end

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic reset_dut(input string name);
    @(negedge div);
    rst_n = 1'b0;
    model_reset();
    #1;
    check(!$isunknown(outputs), {name, ": outputs known in reset"});
    repeat (2) @(negedge div);
    rst_n = 1'b1;
    #1;
    check(!$isunknown(outputs), {name, ": outputs known after reset"});
  endtask

  // RATIO OVER TWO WINDOWS
  // The modulus set by each rising edge is sampled on the falling edge after it and
  // compared with the model on every cycle. For odd words the second and third
  // accumulators need 8192 cycles to return to their start, so only the sum over two
  // windows is exact. Each window alone may be one count off, and the running sum
  // stays within 2 counts of the ideal.
  task automatic measure(input logic [11:0] word, input logic word_int25,
                         input logic [11:0] expected, input bit freeze);
    string      name;
    longint     base, sum, first, error;
    int         bad_range, bad_known, bad_running, bad_freeze, bad_model, first_bad;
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
    bad_model = 0;
    first_bad = -1;

    for (int cycle = 1; cycle <= 2 * WINDOW; cycle++) begin
      @(negedge div);
      if ($isunknown(p)) bad_known++;
      if (16 + p < 21 || 16 + p > 29) bad_range++;
      if (int'(p) != 8 + word_int25 + model_y) begin
        bad_model++;
        if (first_bad < 0) first_bad = cycle;
      end
      sum += 16 + p;
      error = WINDOW * (sum - cycle * base) - cycle * expected;
      if (error <= -2 * WINDOW || error >= 2 * WINDOW) bad_running++;
      if (cycle == WINDOW) first = sum;

      // The freeze reaches the modulator two divider edges after run falls.
      if (freeze && cycle == 1000) begin
        run = 1'b0;
        repeat (2) begin
          @(negedge div);
          cycle++;
          sum += 16 + p;
        end
        held = p;
        repeat (16) begin
          @(negedge div);
          if (p !== held) bad_freeze++;
          if (int'(p) != 8 + word_int25 + model_y) bad_model++;
        end
        run = 1'b1;
        repeat (2) begin
          @(negedge div);
          cycle++;
          sum += 16 + p;
        end
        // 16 frozen cycles at the held ratio are left out of the sum
      end
    end

    check(bad_known == 0, {name, ": modulus known every cycle"});
    check(bad_range == 0, {name, ": ratio within 21 to 29 every cycle"});
    check(bad_model == 0, $sformatf("%s: output differs from the reference model in %0d cycles, first at %0d",
                                    name, bad_model, first_bad));
    if (!freeze) begin
      check(bad_running == 0, {name, ": running sum within 2 counts"});
      check(sum == 2 * (WINDOW * base + expected),
            $sformatf("%s: sum over %0d cycles is %0d", name, 2 * WINDOW, sum));
      error = first - (WINDOW * base + expected);
      check(error >= -1 && error <= 1,
            $sformatf("%s: first window off by %0d", name, error));
      if (expected % 2 == 0)
        check(error == 0, $sformatf("%s: even word exact over one window", name));
    end else begin
      check(bad_freeze == 0, {name, ": modulator held while frozen"});
    end
    check(range_err == (word_int25 && word > 819), {name, ": range_err"});
  endtask

  // SEQUENCE
  initial begin
    measure(12'd0,    1'b0, 12'd0,    1'b0);
    measure(12'd1,    1'b0, 12'd1,    1'b0);
    measure(12'd1365, 1'b0, 12'd1365, 1'b0);
    measure(12'd1365, 1'b0, 12'd1365, 1'b1);
    measure(12'd2048, 1'b0, 12'd2048, 1'b0);
    measure(12'd2731, 1'b0, 12'd2731, 1'b0);
    measure(12'd4095, 1'b0, 12'd4095, 1'b0);
    measure(12'd819,  1'b1, 12'd819,  1'b0);
    measure(12'd820,  1'b1, 12'd819,  1'b0);
    measure(12'd4095, 1'b1, 12'd819,  1'b0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
