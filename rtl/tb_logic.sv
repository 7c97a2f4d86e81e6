// Self-checking testbench of the sequencer in a behavioural loop of oscillator, divider, PFD and filter.

`timescale 1ps/1ps

// Waits for a condition at most limit_us, so that a broken design cannot stall the run.
`define BOUNDED_WAIT(condition, limit_us, reached) \
  fork \
    wait (condition); \
    #((limit_us) * 1.0e6); \
  join_any \
  disable fork; \
  reached = (condition);

module tb_logic;

  // Every count, window and timer of the design runs at its product default here.

  // LOOP CONSTANTS
  localparam real COMPARE_PS = 10_000.0;        // 100 MHz comparison clock
  localparam real PH0_START  = 3_000.0;
  localparam real VMID       = 0.60;
  localparam real PRESET_STEP = 0.15;
  localparam real R1 = 5.0e3, C1 = 126.0e-12, C2 = 5.0e-12;
  localparam real R3C3 = 8.0e3 * 2.2e-12 + 2.7e3 * 2.7e-12;  // third pole with the control port
  localparam real RAIL_LOW = 0.05, RAIL_HIGH = 1.15;          // pump output
  localparam real TUNE_LOW = 0.10, TUNE_HIGH = 1.10;          // varactor
  localparam real GAIN_NOMINAL = 100.0e6;                     // Hz/V at vmid
  localparam real TRIM_TARGET = 400.0e-6 * 100.0e6 / 24.3;    // Icp x gain / N of code 8
  localparam int  SHORT_WINDOW = 512;
  localparam real BIAS_WAIT_PS = 500_000.0;   // bias cell settled by 380 ns after en
  localparam int  WATCHDOG = 8;

  // SIGNALS
  logic        ph0 = 1'b0, ph90 = 1'b0, ph180 = 1'b0, ph270 = 1'b0;
  logic        stb = 1'b0, up = 1'b0, dn = 1'b0, div = 1'b0;
  logic        en = 1'b1, stby = 1'b0, int25 = 1'b0, man = 1'b0;
  logic [11:0] frac = '0;
  logic [3:0]  man_band = '0, man_trim = '0;
  logic [3:0]  p, band, icp_trim;
  logic        off_en, preset_lo, preset_mid, preset_hi, hold_pfd, osc_en, out_en, lock;
  logic [1:0]  phsel;
  logic [15:0] status;
  logic        gate;
  logic [37:0] outputs;

  // Icarus 13 reports a concatenation inside $isunknown as unknown, so the outputs are
  // gathered on a vector first.
  assign outputs = {p, band, icp_trim, off_en, preset_lo, preset_mid, preset_hi, hold_pfd, phsel,
                    osc_en, out_en, lock, status};

  wire [2:0] state       = status[7:5];
  wire       lol         = status[4];
  wire       search_fail = status[3];
  wire       ref_lost    = status[2];
  wire       range_err   = status[1];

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
    .p          (p),
    .band       (band),
    .icp_trim   (icp_trim),
    .off_en     (off_en),
    .preset_lo  (preset_lo),
    .preset_mid (preset_mid),
    .preset_hi  (preset_hi),
    .hold_pfd   (hold_pfd),
    .phsel      (phsel),
    .osc_en     (osc_en),
    .out_en     (out_en),
    .lock       (lock),
    .status     (status)
  );

  // PLANT SETTINGS
  bit  reference_on = 1'b1;
  real pfd_latency = 290.0, pfd_reset = 330.0, strobe_delay = 3420.0;   // ps
  real band_hz [16];
  // Gain 100 MHz/V at vmid and at 0.3 V, falling to 70 MHz/V at 0.9 V.
  real shift_hz = 0.0, gain_scale = 1.0, bend_linear = -0.5, bend_quadratic = -1.67;
  int  open_mode = 0;             // 0 closed, 1 fixed frequency
  real open_hz = 0.0;
  bit  realign = 1'b0;
  real realign_ps = 0.0;
  real start_delay_ps = 20_000.0;

  integer seed = 20240611;

  function automatic real uniform(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 1_000_000) / 1.0e6;
  endfunction

  // Band centres at vmid, with steps growing linearly from the lowest band to the highest.
  task automatic band_table(input real lowest, input real highest);
    real step_low, step_high, frequency;
    step_low  = 2.0 * (highest - lowest) / 15.0 / 2.3;
    step_high = 1.3 * step_low;
    frequency = lowest;
    for (int b = 0; b < 16; b++) begin
      band_hz[b] = frequency;
      frequency += step_low + (step_high - step_low) * b / 14.0;
    end
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  function automatic real osc_hz(input int code, input real vctrl);
    real x;
    x = clip(vctrl, TUNE_LOW, TUNE_HIGH) - VMID;
    return band_hz[code] + shift_hz
         + GAIN_NOMINAL * gain_scale * (x + bend_linear * x * x / 2.0 + bend_quadratic * x * x * x / 3.0);
  endfunction

  function automatic real local_gain(input real vctrl);
    real x;
    x = clip(vctrl, TUNE_LOW, TUNE_HIGH) - VMID;
    return GAIN_NOMINAL * gain_scale * (1.0 + bend_linear * x + bend_quadratic * x * x);
  endfunction

  // Control voltage at which a band meets a frequency, by bisection; -1 when it cannot.
  function automatic real crossing(input int code, input real target);
    real low, high, middle;
    low = TUNE_LOW;
    high = TUNE_HIGH;
    if (osc_hz(code, low) > target || osc_hz(code, high) < target) return -1.0;
    for (int i = 0; i < 50; i++) begin
      middle = 0.5 * (low + high);
      if (osc_hz(code, middle) < target) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // REFERENCE, PHASES AND STROBE
  // The quadrature phases come from the same loop as ph0, a quarter period apart. With
  // the reference gone every phase stays where it was.
  initial begin
    #(PH0_START);
    forever begin
      if (reference_on) begin
        ph0 = 1'b1;
        #(COMPARE_PS / 4) ph90 = 1'b1;
        #(COMPARE_PS / 4) ph0 = 1'b0;
        ph180 = 1'b1;
        #(COMPARE_PS / 4) ph90 = 1'b0;
        ph270 = 1'b1;
        #(COMPARE_PS / 4) ph180 = 1'b0;
        ph270 <= #(COMPARE_PS / 4) 1'b0;
      end else begin
        #(COMPARE_PS);
      end
    end
  end

  always_comb begin
    case (phsel)
      2'b00:   gate = ph0;
      2'b01:   gate = ph90;
      2'b10:   gate = ph180;
      default: gate = ph270;
    endcase
  end

  always @(posedge ph0) begin
    #(strobe_delay) stb = 1'b1;
    #1000 stb = 1'b0;
  end

  // PFD
  // Edge-triggered, held in reset by hold_pfd, with latency and a reset pulse from the
  // pump bench's first cut (0.29 to 0.40 ns and 0.33 to 0.47 ns).
  always @(posedge ph0) begin
    if (!hold_pfd) begin
      #(pfd_latency);
      if (!hold_pfd) up = 1'b1;
    end
  end

  always @(posedge div) begin
    if (!hold_pfd) begin
      #(pfd_latency);
      if (!hold_pfd) dn = 1'b1;
    end
  end

  always @(posedge up or posedge dn) begin
    if (up && dn) begin
      #(pfd_reset);
      up = 1'b0;
      dn = 1'b0;
    end
  end

  always @(posedge hold_pfd) begin
    up = 1'b0;
    dn = 1'b0;
  end

  // PUMP AND FILTER
  // R1 C1 with C2 is integrated exactly between events at a constant pump current, and
  // the third pole with the oscillator's control port follows as one RC.
  real v1 = 0.0, v2 = 0.0, vctrl = 0.0, last_ps = 0.0, pump = 0.0;
  real preset_volts = -1.0;

  function automatic real pump_current();
    real icp;
    icp = 20.0e-6 * (12 + icp_trim);
    return icp * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0)) - ((off_en && gate) ? 0.25 * icp : 0.0);
  endfunction

  task automatic advance();
    real dt, tau2, difference, settled, charge;
    dt = ($realtime - last_ps) * 1.0e-12;
    if (dt > 0.0) begin
      if (preset_volts >= 0.0) begin
        v2 = preset_volts;
        v1 = preset_volts + (v1 - preset_volts) * $exp(-dt / (R1 * C1));
      end else begin
        tau2 = R1 * C1 * C2 / (C1 + C2);
        difference = v2 - v1;
        settled = pump * tau2 / C2;
        difference = settled + (difference - settled) * $exp(-dt / tau2);
        charge = C1 * v1 + C2 * v2 + pump * dt;
        v1 = (charge - C2 * difference) / (C1 + C2);
        v2 = v1 + difference;
      end
      v1 = clip(v1, RAIL_LOW, RAIL_HIGH);
      v2 = clip(v2, RAIL_LOW, RAIL_HIGH);
      vctrl = v2 + (vctrl - v2) * $exp(-dt / R3C3);
    end
    last_ps = $realtime;
  endtask

  // The filter is brought up to date only when the pump current or the preset changes.
  always @(up or dn or gate or off_en or icp_trim or preset_lo or preset_mid or preset_hi) begin
    real next_pump, next_preset;
    next_pump = pump_current();
    next_preset = preset_lo ? VMID - PRESET_STEP : preset_mid ? VMID : preset_hi ? VMID + PRESET_STEP : -1.0;
    if (next_pump != pump || next_preset != preset_volts) begin
      advance();
      pump = next_pump;
      preset_volts = next_preset;
    end
  end

  task automatic set_filter(input real volts);
    advance();
    v1 = volts;
    v2 = volts;
    vctrl = volts;
  endtask

  // OSCILLATOR AND DIVIDER
  // One divider cycle lasts 16 + p oscillator periods at the frequency that band and
  // vctrl give at its start. Edge times are kept in real picoseconds so that rounding
  // never accumulates. The oscillator gives two runt cycles when it starts and stops.
  real next_edge_ps;
  int  ratio;
  int  runts = 0;

  function automatic real nearest_ph0(input real time_ps);
    return PH0_START + COMPARE_PS * $floor((time_ps - PH0_START) / COMPARE_PS + 0.5);
  endfunction

  task automatic runt_pulses();
    repeat (2) begin
      #(uniform(100.0, 900.0)) div = 1'b1;
      #(uniform(40.0, 150.0)) div = 1'b0;
      runts++;
    end
  endtask

  initial begin
    forever begin
      div = 1'b0;
      wait (osc_en === 1'b1);
      runt_pulses();
      #(start_delay_ps + uniform(0.0, COMPARE_PS));
      next_edge_ps = $realtime;
      while (osc_en === 1'b1) begin
        div = 1'b1;
        #1;
        ratio = 16 + p;
        advance();
        if (realign) begin
          // The edge moves to the reference edge nearest its own time, so none is lost.
          realign = 1'b0;
          next_edge_ps = nearest_ph0(next_edge_ps + ratio * 1.0e12 / open_hz - realign_ps) + realign_ps;
          if (next_edge_ps < $realtime + 3000.0) next_edge_ps += COMPARE_PS;
        end else if (open_mode == 1) begin
          next_edge_ps += ratio * 1.0e12 / open_hz;
        end else begin
          next_edge_ps += ratio * 1.0e12 / osc_hz(band, vctrl);
        end
        #(0.5 * (next_edge_ps - $realtime)) div = 1'b0;
        #(next_edge_ps - $realtime);
      end
      runt_pulses();
    end
  end

  // CHECKS
  int    passed = 0, failed = 0, case_failed = 0;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      case_failed++;
      $display("FAIL %s: %s (at %0.3f us)", case_name, what, $realtime / 1.0e6);
    end
  endtask

  // INVARIANTS
  // Counted on every ph0 edge and on every output change, judged once a case.
  int  violations = 0;
  int  lock_rises = 0, out_rises = 0, lol_rises = 0;
  bit  seen [8];
  bit  out_before_lock = 1'b0;
  bit  locked_yet = 1'b0;
  string violation = "";

  task automatic invariant(input bit ok, input string what);
    if (!ok) begin
      if (violations == 0) violation = $sformatf("%s at %0.3f us", what, $realtime / 1.0e6);
      violations++;
    end
  endtask

  // The modulus moves every divider cycle, so it is checked on ph0 edges only.
  always @(posedge ph0 or outputs[33:0]) begin
    #1;
    if (en) begin
      invariant(!$isunknown(outputs), "unknown output");
      invariant(int'(preset_lo) + int'(preset_mid) + int'(preset_hi) <= 1, "two presets closed");
      invariant(!(off_en && (preset_lo || preset_mid || preset_hi)), "offset on with a preset closed");
      invariant(!(off_en && hold_pfd), "offset on with the PFD held");
      invariant(!(out_en && !osc_en), "clk_out enabled with the oscillator stopped");
      invariant(!(lock && !osc_en), "lock with the oscillator stopped");
      invariant(!(lock && hold_pfd), "lock with the PFD held");
      invariant(phsel == 2'b11, "gating phase other than ph270");
      invariant(status[0] == off_en, "offset_on in the status");
      invariant(status[15:12] == band && status[11:8] == icp_trim, "status codes");
      seen[state] = 1'b1;
    end
  end

  always @(posedge lock) begin
    lock_rises++;
    locked_yet = 1'b1;
  end
  always @(posedge out_en) begin
    out_rises++;
    if (!man && !locked_yet) out_before_lock = 1'b1;
  end
  always @(posedge lol) lol_rises++;

  // Lowest filter voltages while watched, read after the update at each divider edge.
  bit  droop_watch = 1'b0;
  real lowest_v1 = 0.0, lowest_vctrl = 0.0;

  always @(posedge div) begin
    #2;
    if (droop_watch) begin
      if (v1 < lowest_v1) lowest_v1 = v1;
      if (vctrl < lowest_vctrl) lowest_vctrl = vctrl;
    end
  end

  // First ph0 edge on which the counter opens a window after en rises.
  real enable_ps = 0.0, window_ps = -1.0;

  always @(posedge en) begin
    enable_ps = $realtime;
    window_ps = -1.0;
  end

  always @(posedge ph0) if (en && dut.count_start && window_ps < 0.0) window_ps = $realtime;

  task automatic clear_records();
    violations = 0;
    violation = "";
    lock_rises = 0;
    out_rises = 0;
    lol_rises = 0;
    out_before_lock = 1'b0;
    locked_yet = 1'b0;
    for (int s = 0; s < 8; s++) seen[s] = 1'b0;
  endtask

  // HELPERS
  task automatic periods(input int count);
    #(count * COMPARE_PS);
  endtask

  task automatic wait_state(input int code, input real limit_us, output bit reached);
    real stop_ps;
    stop_ps = $realtime + limit_us * 1.0e6;
    reached = 1'b0;
    while ($realtime < stop_ps && !reached) begin
      #(COMPARE_PS);
      reached = en && state == code;
    end
  endtask

  task automatic wait_lock(input real limit_us, output bit reached);
    real stop_ps;
    stop_ps = $realtime + limit_us * 1.0e6;
    reached = 1'b0;
    while ($realtime < stop_ps && !reached) begin
      #(COMPARE_PS);
      reached = lock === 1'b1;
    end
  endtask

  function automatic real channel_hz();
    real word;
    word = (int25 && frac > 819) ? 819.0 : frac;
    return (24.0 + int25 + word / 4096.0) * 1.0e12 / COMPARE_PS;
  endfunction

  function automatic int nearest_band(input real target);
    int best;
    best = 0;
    for (int b = 1; b < 16; b++)
      if (magnitude(osc_hz(b, VMID) - target) < magnitude(osc_hz(best, VMID) - target)) best = b;
    return best;
  endfunction

  // Divider edges over a number of ph0 periods, counted from a ph0 edge, and the mean
  // delay of a divider edge after its reference edge.
  int  edge_total = 0;
  real delay_sum = 0.0;
  int  delay_count = 0;
  real last_ph0_ps = 0.0;

  task automatic count_edges(input int count, output int edges);
    int start;
    @(posedge ph0);
    start = edge_total;
    repeat (count) @(posedge ph0);
    edges = edge_total - start;
  endtask

  always @(posedge div) edge_total++;
  always @(posedge ph0) last_ph0_ps = $realtime;

  int edges_at_ph0 = 0;
  always @(posedge ph0) edges_at_ph0 = edge_total;
  always @(posedge div) begin
    if (reference_on && $realtime - last_ph0_ps < 5000.0) begin
      delay_sum += $realtime - last_ph0_ps;
      delay_count++;
    end
  end

  // STARTS AND RESETS
  task automatic power_down();
    en = 1'b0;
    stby = 1'b0;
    #50_000;
    advance();
    v1 = 0.0;
    v2 = 0.0;
    vctrl = 0.0;
    open_mode = 0;
    realign = 1'b0;
  endtask

  task automatic begin_case(input string name, input int word, input bit word_int25);
    power_down();
    case_name = name;
    case_failed = 0;
    frac = word[11:0];
    int25 = word_int25;
    man = 1'b0;
    reference_on = 1'b1;
    shift_hz = 0.0;
    gain_scale = 1.0;
    bend_linear = -0.5;
    bend_quadratic = -1.67;
    clear_records();
    #(uniform(0.0, COMPARE_PS));
    en = 1'b1;
  endtask

  // Reset values while en is low, and a fresh start when it rises again.
  bit reset_seen [8];

  task automatic reset_here(input int expected_state);
    bit started;
    check(state == expected_state, $sformatf("reset taken in state %0d, expected %0d", state, expected_state));
    reset_seen[state] = 1'b1;
    en = 1'b0;
    #1;
    check(outputs === {4'(8 + int25), 4'b1000, 4'b1000, 1'b0, 3'b000, 1'b1, 2'b11,
                                             1'b0, 1'b0, 1'b0, 16'h8800},
          $sformatf("reset values in state %0d", expected_state));
    #200_000;
    en = 1'b1;
    wait_state(1, 1.0, started);
    check(started && preset_mid && !preset_lo && !preset_hi && hold_pfd && osc_en,
          $sformatf("search starts after a reset in state %0d", expected_state));
  endtask

  task automatic end_case();
    check(violations == 0, $sformatf("%0d invariant violations, first: %s", violations, violation));
    if (case_failed == 0) $display("case %-40s pass", case_name);
    else                  $display("case %-40s %0d failed", case_name, case_failed);
  endtask

  // COLD START
  // Runs until the sequencer leaves calibration, then checks the band and the trim.
  int  searched_band;
  real trim_error;

  task automatic cold_start(input bit check_codes, input bit first_search, output bit calibrated);
    bit  reached;
    int  best;
    real target, crossing_v, gain, ideal_code;
    target = channel_hz();
    wait_state(3, 400.0, reached);
    calibrated = reached;
    check(reached, "search and calibration end within 400 us");
    if (!reached) return;
    searched_band = band;
    best = nearest_band(target);
    crossing_v = crossing(band, target);
    gain = crossing_v > 0.0 ? local_gain(crossing_v) : 0.0;
    ideal_code = TRIM_TARGET / (gain / (target * COMPARE_PS * 1.0e-12)) / 20.0e-6 - 12.0;
    trim_error = 20.0e-6 * (12 + icp_trim) * gain / (target * COMPARE_PS * 1.0e-12) / TRIM_TARGET - 1.0;
    if (check_codes) begin
      check(magnitude(osc_hz(band, VMID) - target) <= magnitude(osc_hz(best, VMID) - target) + 2.0 * target / SHORT_WINDOW,
            $sformatf("band %0d, nearest %0d", band, best));
      check(crossing_v >= 0.30 && crossing_v <= 0.90,
            $sformatf("band %0d meets the channel at %0.3f V", band, crossing_v));
      if (ideal_code > -0.5 && ideal_code < 15.5)
        check(magnitude(trim_error) <= 0.08,
              $sformatf("trim %0d gives %0.1f %% of the bandwidth target (ideal code %0.2f)",
                        icp_trim, 100.0 * trim_error, ideal_code));
      else
        check(icp_trim == (ideal_code < 0.0 ? 0 : 15),
              $sformatf("trim %0d at the end of its range (ideal code %0.2f)", icp_trim, ideal_code));
      check(!search_fail, "no search_fail after calibration");
      if (first_search) check(!lol, "no lol after a first calibration");
    end
  endtask

  // Lock after calibration, with the offset on and clk_out open.
  task automatic expect_lock(input real limit_us);
    bit reached;
    wait_lock(limit_us, reached);
    check(reached, $sformatf("lock within %0.0f us", limit_us));
    // clk_out opens on the falling ph0 edge after lock
    periods(1);
    check(state == 5 && off_en && out_en && !hold_pfd, "locked state with offset on and clk_out open");
    check(!out_before_lock, "clk_out stays off until the first lock");
  endtask

  // A held lock: the flag stays, the divider counts W, the pulse sits at its operating point.
  task automatic hold_lock(input int count);
    int edges, rises;
    rises = lock_rises;
    delay_sum = 0.0;
    delay_count = 0;
    count_edges(count, edges);
    check(lock && lock_rises == rises, $sformatf("lock held for %0d periods", count));
    check(edges >= count - 1 && edges <= count + 1, $sformatf("%0d divider edges in %0d periods", edges, count));
    check(!search_fail && !ref_lost && !lol, "search_fail, ref_lost and lol stay low in lock");
    check(delay_count > count / 2 && magnitude(delay_sum / delay_count - 1250.0) < 150.0,
          $sformatf("mean divider delay %0.0f ps against 1250", delay_count ? delay_sum / delay_count : 0.0));
  endtask

  // Oscillator placed so that the channel sits a fraction of a step above a band's centre.
  task automatic place(input int code, input real fraction);
    real step;
    step = band_hz[code + 1] - band_hz[code];
    shift_hz = 0.0;
    shift_hz = channel_hz() - (band_hz[code] + fraction * step);
  endtask

  // CASES
  task automatic case_band(input string name, input int word, input int code, input real fraction,
                           input real scale, input int reset_state);
    bit calibrated;
    begin_case(name, word, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    gain_scale = scale;
    place(code, fraction);
    cold_start(1'b1, 1'b1, calibrated);
    if (calibrated) begin
      expect_lock(40.0);
      hold_lock(1000);
      $display("  band %0d (placed %0d + %0.2f), gain x%0.2f, trim %0d, bandwidth %+0.1f %%",
               band, code, fraction, scale, icp_trim, 100.0 * trim_error);
    end
    if (reset_state >= 0) reset_here(reset_state);
    end_case();
  endtask

  // Parabola against secant on a curved tuning, for the record.
  task automatic case_curved(input string name, input int code, input real volts, input real linear,
                             input real quadratic);
    bit  calibrated;
    real target, secant, gain_here;
    begin_case(name, 1365, 1'b0);
    band_table(2.1358e9, 2.5617e9);
    gain_scale = 0.95;
    bend_linear = linear;
    bend_quadratic = quadratic;
    shift_hz = 0.0;
    shift_hz = channel_hz() - osc_hz(code, volts);
    cold_start(1'b1, 1'b1, calibrated);
    if (calibrated) begin
      target = channel_hz();
      gain_here = local_gain(crossing(band, target));
      secant = (osc_hz(band, VMID + PRESET_STEP) - osc_hz(band, VMID - PRESET_STEP)) / (2.0 * PRESET_STEP);
      $display("  crossing %0.3f V, local gain %0.1f MHz/V, secant %0.1f MHz/V (%+0.1f %%), trim %0d, bandwidth %+0.1f %%",
               crossing(band, target), gain_here / 1.0e6, secant / 1.0e6, 100.0 * (secant / gain_here - 1.0),
               icp_trim, 100.0 * trim_error);
      expect_lock(40.0);
      hold_lock(500);
    end
    end_case();
  endtask

  task automatic case_no_reference();
    bit reached;
    begin_case("reference never arrives", 1365, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(7, 0.5);
    reference_on = 1'b0;
    #10_000_000;
    check(search_fail && ref_lost && lol, "search_fail, ref_lost and lol set");
    check(!lock && !out_en && hold_pfd && !off_en && osc_en, "no lock, clk_out off, PFD held, oscillator on");
    reset_seen[state] = 1'b1;
    check(state == 0, "sequencer waits at enable");
    reference_on = 1'b1;
    #2_000_000;
    check(!ref_lost, "ref_lost clears when the reference arrives");
    wait_state(3, 400.0, reached);
    check(reached && !search_fail, "a late reference gets a search that clears search_fail");
    expect_lock(40.0);
    end_case();
  endtask

  task automatic case_reference_lost();
    bit  calibrated, reached;
    int  kept, cycles;
    real locked_v;
    begin_case("reference lost after lock", 1365, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(7, 0.3);
    cold_start(1'b1, 1'b1, calibrated);
    if (!calibrated) begin
      end_case();
      return;
    end
    expect_lock(40.0);
    hold_lock(1000);
    kept = band;
    clear_records();
    advance();
    locked_v = v1;
    lowest_v1 = v1;
    lowest_vctrl = vctrl;
    droop_watch = 1'b1;
    reference_on = 1'b0;
    `BOUNDED_WAIT(ref_lost === 1'b1, 1.0, reached)
    cycles = edge_total - edges_at_ph0;
    #1_000_000;
    droop_watch = 1'b0;
    check(!lock && ref_lost && lol && hold_pfd && !off_en, "lost reference: lock low, ref_lost and lol set, pump off");
    check(!search_fail && out_en, "no search_fail after a lock, clk_out kept");
    check(reached && cycles <= WATCHDOG + 4,
          $sformatf("ref_lost within %0d divider cycles of the last reference edge, took %0d", WATCHDOG + 4, cycles));
    check(lowest_v1 > RAIL_LOW + 0.15, $sformatf("C1 stays clear of the pump's lower rail, fell to %0.3f V", lowest_v1));
    $display("  %0d divider cycles to ref_lost, C1 fell from %0.3f to %0.3f V, vctrl lowest %0.3f V, %0.3f V at 1 us",
             cycles, locked_v, lowest_v1, lowest_vctrl, vctrl);
    #19_000_000;
    reference_on = 1'b1;
    #2_000_000;
    check(!ref_lost && state == 6, "reference back: ref_lost clears and the loop relocks");
    wait_lock(130.0, reached);
    check(reached, "lock returns within 130 us");
    check(!seen[1] && !seen[2] && band == kept, "relock keeps the band without a search");
    reset_here(5);
    end_case();
  endtask

  task automatic case_unreachable(input string name, input real shift);
    bit reached;
    begin_case(name, 2048, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    shift_hz = shift;
    wait_state(3, 60.0, reached);
    check(!reached && search_fail && state == 1, "search fails and is flagged");
    check(!lock && !out_en && hold_pfd && preset_mid, "no lock, PFD held at the vmid preset");
    if (name == "band out of reach, high") reset_here(1);
    end_case();
  endtask

  // Loop opened when calibration ends, the oscillator on a fixed frequency.
  task automatic case_open(input string name, input int word, input real error, input real offset_ps,
                           input real run_us, input int reset_state);
    bit calibrated;
    begin_case(name, word, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(7, 0.5);

    // The loop opens during the last calibration count, while the PFD is still held,
    // so that the PFD starts from the reference edge after its release.
    wait_state(2, 60.0, calibrated);
    `BOUNDED_WAIT(preset_hi === 1'b1, 100.0, calibrated)
    `BOUNDED_WAIT(preset_mid === 1'b1, 100.0, calibrated)
    check(calibrated, "calibration reaches its vmid count");
    open_hz = channel_hz() * (1.0 + error);
    open_mode = 1;
    realign_ps = offset_ps;
    realign = error == 0.0;
    cold_start(1'b0, 1'b1, calibrated);
    if (calibrated) begin
      clear_records();
      #(run_us * 1.0e6);
      check(lock_rises == 0 && !out_en, "no lock and no clk_out");
      if (error != 0.0) check(seen[1], "two failed attempts start a new search");
      $display("  states seen %0d%0d%0d%0d%0d%0d%0d%0d (0 to 7)", seen[0], seen[1], seen[2], seen[3],
               seen[4], seen[5], seen[6], seen[7]);
    end
    if (reset_state >= 0) reset_here(reset_state);
    end_case();
  endtask

  // Divider edges moved with the loop opened after lock, on an integer channel.
  real realign_table [3] = '{500.0, 2000.0, 1250.0};

  task automatic case_early_edge();
    bit calibrated;
    begin_case("divider edge early after offset enable", 0, 1'b1);
    band_table(2.2385e9, 2.6784e9);
    place(10, 0.2);
    cold_start(1'b1, 1'b1, calibrated);
    if (!calibrated) begin
      end_case();
      return;
    end
    expect_lock(40.0);
    open_hz = channel_hz();
    open_mode = 1;
    for (int i = 0; i < 3; i++) begin
      realign_ps = realign_table[i];
      realign = 1'b1;
      periods(1000);
      check(lock && lol_rises == 0, $sformatf("lock holds with the divider %0.0f ps after the reference", realign_ps));
    end
    realign_ps = -500.0;
    realign = 1'b1;
    periods(100);
    check(!lock && lol, "a divider edge 0.5 ns early loses lock within 100 periods");
    end_case();
  endtask

  // Standby with the codes and the modulator state kept, or a new word that needs a search.
  task automatic case_standby(input string name, input int second_word, input int reset_state);
    bit   calibrated, reached;
    int   kept_band, kept_trim, runts_before;
    logic [37:0] frozen;
    real  held_v;
    begin_case(name, 1365, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(8, 0.2);
    cold_start(1'b1, 1'b1, calibrated);
    if (!calibrated) begin
      end_case();
      return;
    end
    expect_lock(40.0);
    hold_lock(1000);
    kept_band = band;
    kept_trim = icp_trim;
    clear_records();
    locked_yet = 1'b0;

    // entry
    stby = 1'b1;
    `BOUNDED_WAIT(osc_en === 1'b0, 1.0, reached)
    check(reached, "oscillator stops within 1 us of stby");
    frozen = {dut.ratio.mash.acc1, dut.ratio.mash.acc2, dut.ratio.mash.acc3,
              dut.ratio.mash.carry2_d, dut.ratio.mash.carry3_d};
    check(!lock && !out_en && hold_pfd && !off_en, "lock, clk_out, PFD and offset stopped before the oscillator");
    runts_before = runts;
    advance();
    held_v = (C1 * v1 + C2 * v2) / (C1 + C2);
    #100_000_000;
    advance();
    held_v = (C1 * v1 + C2 * v2) / (C1 + C2) - held_v;
    check(magnitude(held_v) < 1.0e-4, $sformatf("filter charge held in standby (moved %0.3f mV)", 1.0e3 * held_v));
    check(state == 7 && !lol, "standby state without lol");
    if (reset_state == 7) begin
      reset_here(7);
      end_case();
      return;
    end

    // exit
    frac = second_word[11:0];
    stby = 1'b0;
    `BOUNDED_WAIT(osc_en === 1'b1, 1.0, reached)
    check(reached, "oscillator restarts within 1 us of the exit");
    periods(30);
    check(runts >= runts_before + 4, "runt divider cycles were given at stop and start");
    check(frozen == {dut.ratio.mash.acc1, dut.ratio.mash.acc2, dut.ratio.mash.acc3,
                     dut.ratio.mash.carry2_d, dut.ratio.mash.carry3_d},
          "modulator state kept through standby and the runts");
    if (second_word == 1365) begin
      wait_lock(20.0, reached);
      check(reached && band == kept_band && icp_trim == kept_trim, "relock within 20 us on the kept codes");
      check(!seen[1] && !seen[2], "no search after a normal exit");
      check(lol_rises == 0 && !lol, "a normal exit never sets lol");
      check(out_rises == 1 && out_before_lock == 1'b0, "clk_out opens only on the new lock");
      hold_lock(1000);
    end else begin
      wait_state(1, 2.0, reached);
      check(reached, "a word changed in standby starts a full search");
      cold_start(1'b1, 1'b1, calibrated);
      if (calibrated) begin
        expect_lock(40.0);
        check(band != kept_band, $sformatf("new band %0d for the new channel", band));
        check(lol_rises == 0 && !lol, "no lol after a search at standby exit");
      end
    end
    end_case();
  endtask

  task automatic case_range();
    bit   calibrated;
    longint sum;
    begin_case("word out of range", 4000, 1'b1);
    band_table(2.2385e9, 2.6784e9);
    place(11, 0.4);
    #1_000_000;
    check(range_err, "range_err set");
    cold_start(1'b1, 1'b1, calibrated);
    if (calibrated) begin
      expect_lock(40.0);
      sum = 0;
      @(posedge div);
      for (int i = 0; i < 8192; i++) begin
        @(negedge div);
        sum += 16 + p;
      end
      check(sum == 8192 * 25 + 2 * 819, $sformatf("ratio sum %0d over 8192 cycles, clamped word gives %0d",
                                                 sum, 8192 * 25 + 2 * 819));
      check(range_err, "range_err still set in lock");
    end
    end_case();
  endtask

  // After lock the tuning drifts so far that the loop rails short of the channel.
  task automatic case_railed(input string name, input real short_hz, input int reset_state);
    bit  calibrated, reached;
    int  kept;
    real search_seen_us;
    begin_case(name, 1365, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(6, 0.4);
    cold_start(1'b1, 1'b1, calibrated);
    if (!calibrated) begin
      end_case();
      return;
    end
    expect_lock(40.0);
    hold_lock(500);
    kept = band;
    clear_records();
    locked_yet = 1'b0;
    shift_hz += channel_hz() - short_hz - osc_hz(band, TUNE_HIGH);
    wait_state(1, 400.0, reached);
    search_seen_us = $realtime / 1.0e6;
    check(reached, "two failed relocks start a full search");
    check(lol && lol_rises == 1 && seen[6], "lol set and relock tried");
    check(lock_rises == 0, "lock stays low while relocks fail");
    cold_start(1'b1, 1'b0, calibrated);
    if (calibrated) begin
      expect_lock(40.0);
      check(band > kept, $sformatf("new search moves up from band %0d to %0d", kept, band));
    end
    if (reset_state >= 0) begin
      clear_records();
      shift_hz += channel_hz() - short_hz - osc_hz(band, TUNE_HIGH);
      wait_state(6, 20.0, reached);
      reset_here(6);
    end
    end_case();
  endtask

  task automatic case_manual();
    real enable_ps, release_ps;
    int  rises;
    bit  reached;
    power_down();
    case_name = "manual mode";
    case_failed = 0;
    clear_records();
    band_table(2.2385e9, 2.6784e9);
    shift_hz = 0.0;
    gain_scale = 1.0;
    bend_linear = -0.5;
    bend_quadratic = -1.67;
    frac = 12'd1365;
    int25 = 1'b0;
    man = 1'b1;
    man_band = 4'd7;
    man_trim = 4'd11;
    set_filter(crossing(7, channel_hz()));
    @(negedge ph0);
    #1_000;
    en = 1'b1;
    enable_ps = $realtime;
    #1;
    check(band == 4'd7 && icp_trim == 4'd11, "band and trim from the pins at enable");
    rises = 0;
    while (hold_pfd && rises < 20) begin
      @(posedge ph0 or negedge hold_pfd);
      if (ph0 && hold_pfd) rises++;
    end
    release_ps = $realtime;
    check(rises == 8 && !ph0, $sformatf("hold released on a falling ph0 edge after %0d rising edges", rises));
    #1;
    check(off_en && out_en, "offset and clk_out on from the release");
    wait_lock(20.0, reached);
    check(reached && state == 5, "lock flag in manual mode");
    periods(1000);
    check(!seen[1] && !seen[2] && !preset_lo && !preset_mid && !preset_hi, "no search, no calibration, no preset");
    check(lol_rises == 0 && band == 4'd7 && icp_trim == 4'd11, "codes from the pins, no lol");
    stby = 1'b1;
    `BOUNDED_WAIT(osc_en === 1'b0, 1.0, reached)
    check(reached && !out_en && !off_en && hold_pfd, "manual standby stops clk_out and the pump");
    periods(200);
    stby = 1'b0;
    `BOUNDED_WAIT(hold_pfd === 1'b0, 1.0, reached)
    check(reached, "manual exit releases the PFD within 1 us");
    #1;
    check(off_en && out_en, "manual exit opens clk_out with the release");
    wait_lock(20.0, reached);
    check(reached && lol_rises == 0, "manual relock after standby, no lol");
    man = 1'b0;
    reset_here(5);
    end_case();
  endtask

  // The first search count must wait for the bias cell after enable.
  task automatic case_bias_wait();
    bit reached;
    window_ps = -1.0;
    begin_case("bias wait at enable", 1365, 1'b0);
    band_table(2.2385e9, 2.6784e9);
    place(7, 0.5);
    `BOUNDED_WAIT(window_ps >= 0.0, 2.0, reached)
    check(reached && window_ps - enable_ps >= BIAS_WAIT_PS,
          $sformatf("first search window %0.0f ns after en, %0.0f ns needed", (window_ps - enable_ps) / 1.0e3,
                    BIAS_WAIT_PS / 1.0e3));
    check(state == 1 && preset_mid && hold_pfd, "search at the vmid preset with the PFD held");
    $display("  first search window opens %0.0f ns after en", (window_ps - enable_ps) / 1.0e3);
    end_case();
  endtask

  // The whole sequence takes about 8 ms and every wait is bounded, so this limit only
  // stops a bench that is broken itself.
  initial begin
    #30_000_000_000;
    $display("bench time limit reached");
    $fatal(1);
  end

  // SEQUENCE
  // +first=N and +last=M run cases N to M alone, for debugging; the random draws then
  // differ from the whole run.
  int first_case, last_case;

  function automatic bit selected(input int number);
    return number >= first_case && number <= last_case;
  endfunction

  initial begin
    bit reached;
    // A falling en resets every register, including those never clocked yet.
    #1 en = 1'b0;
    for (int s = 0; s < 8; s++) reset_seen[s] = 1'b0;

    if (!$value$plusargs("first=%d", first_case)) first_case = 1;
    if (!$value$plusargs("last=%d", last_case)) last_case = 28;

    // target on a band and between bands, random gain and start phase
    if (selected(1)) case_band("on a band, tt PFD",          1365, 7, 0.0,  uniform(0.7, 1.3), 5);
    if (selected(2)) case_band("on a band, gain -30 %",      3000, 8, 0.0,  0.7, -1);
    pfd_latency = 400.0;
    pfd_reset = 470.0;
    if (selected(3)) case_band("between bands, slow PFD",    500,  6, 0.5,  uniform(0.7, 1.3), -1);
    strobe_delay = 3670.0;
    if (selected(4)) case_band("between bands, strobe 3.67 ns", 2600, 9, 0.45, 1.3, -1);
    pfd_latency = 290.0;
    pfd_reset = 330.0;
    strobe_delay = 3420.0;
    if (selected(5)) case_band("near a band edge",           4095, 9, 0.6,  uniform(0.7, 1.3), -1);

    // curved tuning, crossing above and below vmid
    if (selected(6)) case_curved("curved tuning, crossing +0.12 V", 8, 0.72, -0.9, -2.0);
    if (selected(7)) case_curved("curved tuning, crossing -0.12 V", 8, 0.48, -0.9, -2.0);
    if (selected(25)) case_curved("S-shaped tuning, crossing +0.10 V", 8, 0.70, 0.0, -3.33);

    // bias wait, missing and lost reference
    if (selected(26)) case_bias_wait();
    if (selected(8)) case_no_reference();
    if (selected(9)) case_reference_lost();

    // bands that cannot reach the channel
    if (selected(10)) case_unreachable("band out of reach, high", -300.0e6);
    if (selected(11)) case_unreachable("band out of reach, low",   300.0e6);

    // open loops that must never lock
    if (selected(12)) case_open("open loop 0.4 % fast",      1365,  0.004,  1250.0, 50.0, -1);
    if (selected(13)) case_open("open loop 0.4 % slow",      1365, -0.004,  1250.0, 50.0, -1);
    if (selected(14)) case_open("standing error 3 ns late",  0,     0.0,    3000.0, 30.0, 3);
    if (selected(15)) case_open("standing error 3 ns early", 0,     0.0,   -3000.0, 45.0, 4);
    if (selected(16)) case_early_edge();

    // The strobe follows the PFD only through refdiv2's own delay, so a standing late
    // error is tried with the slow and the fast PFD at their own strobe times.
    pfd_latency = 400.0;
    pfd_reset = 470.0;
    strobe_delay = 3670.0;
    if (selected(27)) case_open("standing error 3 ns late, slow PFD", 0, 0.0, 3000.0, 30.0, -1);
    pfd_latency = 205.0;
    pfd_reset = 240.0;
    strobe_delay = 3220.0;
    if (selected(28)) case_open("standing error 3 ns late, fast PFD", 0, 0.0, 3000.0, 30.0, -1);
    pfd_latency = 290.0;
    pfd_reset = 330.0;
    strobe_delay = 3420.0;

    // standby, channel change, range
    if (selected(17)) case_standby("standby cycle", 1365, -1);
    if (selected(18)) case_standby("standby reset", 1365, 7);
    if (selected(19)) case_standby("channel change in standby", 1365 + 1638, -1);
    if (selected(20)) case_range();

    // railed loops
    if (selected(21)) case_railed("railed 1.5 MHz short, relocking", 1.5e6, -1);
    if (selected(22)) case_railed("railed 0.4 % short", 0.004 * 2.43e9, 6);

    if (selected(23)) case_manual();

    // early reset
    if (selected(24)) begin
      begin_case("reset at enable", 1365, 1'b0);
      #5_000;
      reset_here(0);
      wait_state(2, 40.0, reached);
      reset_here(2);
      end_case();
    end

    if (first_case == 1 && last_case == 28) begin
      case_name = "reset coverage";
      case_failed = 0;
      for (int s = 0; s < 8; s++) check(reset_seen[s], $sformatf("a reset was taken in state %0d", s));
      end_case();
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
