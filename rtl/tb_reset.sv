// Reset testbench: every output known and at its reset value, with clocks present or missing.

`timescale 1ps/1ps

module tb_reset;

  logic        ph0 = 1'b0, stb = 1'b0, div = 1'b0, up = 1'b0, dn = 1'b0;
  logic        en = 1'b1, stby = 1'b0, int25 = 1'b0, man = 1'b0;
  logic [11:0] frac = 12'd1365;
  logic [3:0]  man_band = 4'd5, man_trim = 4'd9;
  logic [37:0] outputs;
  bit          reference_on = 1'b1, oscillator_on = 1'b1;

  int passed = 0;
  int failed = 0;
  integer seed = 7;

  sikor_logic dut (
    .div        (div),
    .ph0        (ph0),
    .stb        (stb),
    .up         (up),
    .dn         (dn),
    .en         (en),
    .stby       (stby),
    .frac       (frac),
    .int25      (int25),
    .man        (man),
    .man_band   (man_band),
    .man_trim   (man_trim),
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

  // CLOCKS
  // The divider runs about 3 % off the reference, so its edges sweep every phase of ph0,
  // and up and dn follow a plain PFD without its reset delay.
  always begin
    #5000;
    if (reference_on) ph0 = ~ph0;
  end

  always @(posedge ph0) begin
    #3250 stb = 1'b1;
    #1000 stb = 1'b0;
  end

  always begin
    #5150;
    if (oscillator_on && outputs[18] === 1'b1) div = ~div;
    else div = 1'b0;
  end

  always @(posedge ph0) if (outputs[21] === 1'b0) #290 up = 1'b1;
  always @(posedge div) if (outputs[21] === 1'b0) #290 dn = 1'b1;
  always @(posedge up or posedge dn) if (up && dn) #330 {up, dn} = 2'b00;
  always @(posedge outputs[21]) {up, dn} = 2'b00;

  // HELPERS
  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s (at %0.3f us)", what, $realtime / 1.0e6);
    end
  endtask

  function automatic logic [37:0] reset_values();
    return {4'(8 + int25), 4'b1000, 4'b1000, 1'b0, 3'b000, 1'b1, 2'b11, 1'b0, 1'b0, 1'b0, 16'h8800};
  endfunction

  // Unknown outputs are counted on every output change and every clock edge.
  int unknown = 0;
  bit watching = 1'b0;

  always @(outputs or posedge ph0 or posedge div or posedge stb) begin
    #1;
    if (watching && $isunknown(outputs)) unknown++;
  end

  task automatic run_known(input string name, input int count);
    unknown = 0;
    watching = 1'b1;
    #(count * 10_000);
    watching = 1'b0;
    check(unknown == 0, $sformatf("%s: %0d unknown samples in %0d periods", name, unknown, count));
  endtask

  task automatic reset_pulse(input string name);
    en = 1'b0;
    #1;
    check(outputs === reset_values(), $sformatf("%s: reset values %b", name, outputs));
    #($unsigned($random(seed)) % 30_000 + 1_000);
    check(outputs === reset_values(), $sformatf("%s: reset values held", name));
    en = 1'b1;
    #1;
    check(!$isunknown(outputs), $sformatf("%s: outputs known as en rises", name));
  endtask

  // SEQUENCE
  initial begin
    // power on: en falls from its first value before any clock
    #1 en = 1'b0;
    #1;
    check(outputs === reset_values(), $sformatf("power on: reset values %b", outputs));
    #20_000 en = 1'b1;
    run_known("first start", 3000);

    // resets at random points of the search
    for (int i = 0; i < 6; i++) begin
      #($unsigned($random(seed)) % 2_000_000);
      frac = $random(seed);
      int25 = $random(seed);
      reset_pulse($sformatf("reset %0d", i));
      run_known($sformatf("after reset %0d", i), 500);
    end

    // standby while running, and a reset inside it
    stby = 1'b1;
    run_known("standby", 200);
    reset_pulse("reset in standby");
    run_known("standby after reset", 200);
    stby = 1'b0;
    run_known("standby exit", 500);

    // manual mode
    man = 1'b1;
    reset_pulse("manual");
    run_known("manual", 2000);
    reset_pulse("manual again");
    man = 1'b0;
    reset_pulse("back to automatic");
    run_known("automatic", 500);

    // reference missing from enable, then the oscillator missing
    reference_on = 1'b0;
    reset_pulse("no reference");
    run_known("no reference", 500);
    check(outputs[2] === 1'b1 && outputs[3] === 1'b1, "no reference: ref_lost and search_fail set");
    reference_on = 1'b1;
    oscillator_on = 1'b0;
    reset_pulse("no oscillator");
    run_known("no oscillator", 3000);
    oscillator_on = 1'b1;
    reset_pulse("both clocks back");
    run_known("both clocks back", 500);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
