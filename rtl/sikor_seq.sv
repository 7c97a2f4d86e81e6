// Start-up sequencer and register block: band search, calibration, lock supervision, standby.

`timescale 1ps/1ps

module sikor_seq #(
  parameter int         SHORT_WINDOW  = 512,
  parameter int         LONG_WINDOW   = 8192,
  parameter int         SEARCH_SETTLE = 10,      // 100 ns before each search count
  parameter int         BIAS_SETTLE   = 50,      // the bias cell needs up to 380 ns from enable
  parameter int         CAL_SETTLE    = 200,     // preset settling before each calibration count
  parameter int         OFFSET_SETTLE = 500,     // 5 us after off_en, a stand-in for the model's figure
  parameter int         RELOCK_WINDOW = 2000,    // 20 us for lock to return
  parameter int         PROBATION     = 10000,   // 100 us that a relock must hold
  parameter int         EXIT_FREEZE   = 32,      // modulator frozen after the oscillator restarts
  parameter int         STOP_DELAY    = 4,       // between the steps of standby entry
  parameter int         HOLD_PERIODS  = 8,       // manual mode, counted from enable
  parameter logic [1:0] PHASE_SELECT  = 2'b11,   // ph270
  parameter int         WIDTH         = 15,
  parameter int         KVCO_MHZ      = 100,
  parameter int         RATIO_X10     = 243,
  parameter int         STEP_MV       = 150
) (
  input  logic             ph0,
  input  logic             rst_n,
  input  logic             stby,
  input  logic [11:0]      frac,
  input  logic             int25,
  input  logic             man,
  input  logic             en,

  // counter and lock detector
  input  logic             window_done,
  input  logic [WIDTH-1:0] window_count,
  input  logic             acquired,
  input  logic             lost,
  input  logic             ref_lost_seen,
  output logic             count_start,
  output logic             count_long,
  output logic             count_repeat,
  output logic             detect_run,
  output logic             detect_clear,
  output logic             detect_offset,

  // register block
  output logic             manual,
  output logic             captured,
  output logic [11:0]      word_frac,
  output logic             word_int25,
  output logic [3:0]       band,
  output logic [3:0]       trim,
  output logic [1:0]       phsel,

  // controls
  output logic [2:0]       preset,               // {hi, mid, lo}
  output logic             hold_request,
  output logic             offset_request,
  output logic             output_request,
  output logic             run,
  output logic             osc_stop,
  output logic             lock,

  // status
  output logic [2:0]       state,
  output logic             lol,
  output logic             search_fail,
  output logic             locked_once
);

  localparam logic [3:0] CODE_MID   = 4'b1000;
  localparam logic [2:0] PRESET_LO  = 3'b001;
  localparam logic [2:0] PRESET_MID = 3'b010;
  localparam logic [2:0] PRESET_HI  = 3'b100;
  localparam int         TIMER_WIDTH = $clog2(PROBATION + RELOCK_WINDOW + OFFSET_SETTLE + CAL_SETTLE + BIAS_SETTLE + 1);

  typedef enum logic [4:0] {
    START, SEARCH_WAIT, SEARCH_COUNT, SEARCH_FAILED,
    CAL_WAIT, CAL_COUNT, CAL_TRIM,
    ACQUIRE, OFFSET_WAIT, RECHECK, LOCKED, RELOCK, RELOCK_HOLD,
    STOP_OUTPUT, STOP_LOOP, STOPPED, EXIT_WAIT, EXIT_RELOCK,
    MANUAL_HOLD, MANUAL
  } step_t;

  step_t                  step;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             pass;
  logic                   attempts;            // one failed relock so far
  logic                   codes_valid, research, manual_held;
  logic                   lost_seen_d;
  logic [1:0]             stby_sync;
  logic [11:0]            frac_held;
  logic                   int25_held;

  // search and calibration results
  logic [3:0]             trial_band;
  logic [WIDTH-1:0]       trial_count;
  logic                   trial_kept;
  logic [WIDTH-1:0]       count_lo, count_mid, count_hi;
  logic [3:0]             trim_code;

  // REGISTER BLOCK OUTPUTS
  // Until the first ph0 edge after enable has captured the pins, the word and the mode
  // come straight from them, so the modulator runs from the first divider edge.
  assign manual     = captured ? manual_held : (man && en);
  assign word_frac  = captured ? frac_held : frac;
  assign word_int25 = captured ? int25_held : int25;
  assign phsel      = PHASE_SELECT;

  // CALIBRATION ARITHMETIC
  sikor_trim #(
    .WINDOW    (LONG_WINDOW),
    .KVCO_MHZ  (KVCO_MHZ),
    .RATIO_X10 (RATIO_X10),
    .STEP_MV   (STEP_MV),
    .WIDTH     (WIDTH)
  ) calibration (
    .count_lo  (count_lo),
    .count_mid (count_mid),
    .count_hi  (count_hi),
    .code      (trim_code)
  );

  // SEARCH HELPERS
  function automatic logic [WIDTH-1:0] distance(input logic [WIDTH-1:0] count);
    return count > WIDTH'(SHORT_WINDOW) ? count - WIDTH'(SHORT_WINDOW) : WIDTH'(SHORT_WINDOW) - count;
  endfunction

  logic window_fresh, above, standby_step, pass_fails;

  // A done pulse on the edge that opens a window belongs to the window before it.
  assign window_fresh = window_done && !count_start;
  assign above        = window_count > WIDTH'(SHORT_WINDOW);
  assign standby_step = step == STOP_OUTPUT || step == STOP_LOOP || step == STOPPED || step == EXIT_WAIT;
  assign pass_fails   = trial_kept ? (window_count < WIDTH'(SHORT_WINDOW) && band == 4'hF)
                                   : (above && band == 4'h0);

  // SEQUENCE
  task automatic begin_search();
    band           <= CODE_MID;
    preset         <= PRESET_MID;
    hold_request   <= 1'b1;
    offset_request <= 1'b0;
    output_request <= 1'b0;
    lock           <= 1'b0;
    detect_run     <= 1'b0;
    attempts       <= 1'b0;
    codes_valid    <= 1'b0;
    research       <= 1'b0;
    count_repeat   <= 1'b0;
    pass           <= '0;
    timer          <= '0;
    step           <= SEARCH_WAIT;
  endtask

  task automatic begin_detect(input logic offset_rules);
    detect_run    <= 1'b1;
    detect_clear  <= 1'b1;
    detect_offset <= offset_rules;
    count_start   <= 1'b1;
    count_long    <= 1'b0;
    count_repeat  <= 1'b1;
    timer         <= '0;
  endtask

  // Two failed attempts in a row start a full search, so a railed loop that keeps
  // regaining lock between cycle slips cannot hold the flag.
  task automatic fail_attempt(input step_t retry, input logic offset_rules);
    if (attempts) begin
      begin_search();
    end else begin
      attempts <= 1'b1;
      begin_detect(offset_rules);
      step     <= retry;
    end
  endtask

  task automatic release_manual();
    hold_request   <= 1'b0;
    offset_request <= 1'b1;
    output_request <= 1'b1;
    codes_valid    <= 1'b1;
    begin_detect(1'b1);
    step           <= MANUAL;
  endtask

  always_ff @(posedge ph0 or negedge rst_n) begin
    if (!rst_n) begin
      step           <= START;
      timer          <= '0;
      pass           <= '0;
      attempts       <= 1'b0;
      codes_valid    <= 1'b0;
      research       <= 1'b0;
      manual_held    <= 1'b0;
      captured       <= 1'b0;
      frac_held      <= '0;
      int25_held     <= 1'b0;
      lost_seen_d    <= 1'b0;
      stby_sync      <= '0;
      band           <= CODE_MID;
      trim           <= CODE_MID;
      trial_band     <= '0;
      trial_count    <= '0;
      trial_kept     <= 1'b0;
      count_lo       <= '0;
      count_mid      <= '0;
      count_hi       <= '0;
      preset         <= PRESET_MID;
      hold_request   <= 1'b1;
      offset_request <= 1'b0;
      output_request <= 1'b0;
      run            <= 1'b1;
      osc_stop       <= 1'b0;
      lock           <= 1'b0;
      count_start    <= 1'b0;
      count_long     <= 1'b0;
      count_repeat   <= 1'b0;
      detect_run     <= 1'b0;
      detect_clear   <= 1'b0;
      detect_offset  <= 1'b0;
      lol            <= 1'b0;
      search_fail    <= 1'b0;
      locked_once    <= 1'b0;
    end else begin
      count_start  <= 1'b0;
      detect_clear <= 1'b0;
      timer        <= timer + 1'b1;
      lost_seen_d  <= ref_lost_seen;
      stby_sync    <= {stby_sync[0], stby};

      // WORD AND MODE AT ENABLE
      if (!captured) begin
        captured    <= 1'b1;
        manual_held <= man;
        frac_held   <= frac;
        int25_held  <= int25;
      end

      // REFERENCE LOST
      // The watchdog has already cleared lock and held the PFD, and the sequencer
      // acts once ph0 is back.
      if (ref_lost_seen && !lost_seen_d && !standby_step) begin
        lol <= 1'b1;
        if (step == MANUAL) begin
          lock <= 1'b0;
          begin_detect(1'b1);
        end else if (step == START) begin
          search_fail <= 1'b1;                  // the bias wait runs on
        end else if (step == MANUAL_HOLD) begin
          // the hold simply runs on
        end else if (!codes_valid) begin
          if (!locked_once) search_fail <= 1'b1;
          begin_search();
        end else if (step == ACQUIRE) begin
          fail_attempt(ACQUIRE, 1'b0);
        end else if (step == OFFSET_WAIT || step == RECHECK) begin
          fail_attempt(RECHECK, 1'b1);
        end else if (step == LOCKED) begin
          lock <= 1'b0;
          begin_detect(1'b1);
          step <= RELOCK;
        end else begin
          fail_attempt(RELOCK, 1'b1);
        end

      // STANDBY ENTRY
      // Lock and clk_out drop first, then the loop is frozen and the oscillator stops.
      // A request during the bias wait is taken when the wait ends, so the search at
      // the exit also comes after it.
      end else if (stby_sync[1] && !standby_step && step != START) begin
        lock           <= 1'b0;
        output_request <= 1'b0;
        timer          <= '0;
        step           <= STOP_OUTPUT;

      end else begin
        case (step)

          // ENABLE
          // The bias cell is switched by en alone, so only this first search waits for it.
          START: begin
            if (manual) begin
              preset <= '0;
              step   <= MANUAL_HOLD;
            end else if (timer >= TIMER_WIDTH'(BIAS_SETTLE - 1)) begin
              timer <= '0;
              step  <= SEARCH_WAIT;
            end
          end

          // BAND SEARCH
          SEARCH_WAIT: begin
            if (timer >= TIMER_WIDTH'(SEARCH_SETTLE - 1)) begin
              count_start  <= 1'b1;
              count_long   <= 1'b0;
              count_repeat <= 1'b0;
              step         <= SEARCH_COUNT;
            end
          end

          SEARCH_COUNT: begin
            if (window_fresh) begin
              timer <= '0;
              step  <= SEARCH_WAIT;
              case (pass)
                3'd0, 3'd1, 3'd2: begin
                  band[3 - pass] <= !above;
                  band[2 - pass] <= 1'b1;
                  pass           <= pass + 1'b1;
                end
                3'd3: begin
                  trial_band  <= band;
                  trial_count <= window_count;
                  trial_kept  <= !above;
                  pass        <= 3'd4;
                  if (!above && band == 4'hF) begin
                    // No band lies above the top one, so its own count decides.
                    if (window_count < WIDTH'(SHORT_WINDOW)) begin
                      search_fail <= 1'b1;
                      step        <= SEARCH_FAILED;
                    end else begin
                      search_fail <= 1'b0;
                      preset      <= PRESET_LO;
                      pass        <= '0;
                      step        <= CAL_WAIT;
                    end
                  end else begin
                    band <= above ? band - 1'b1 : band + 1'b1;
                  end
                end
                default: begin
                  // Fifth count, on the other band next to the crossing.
                  if (pass_fails) begin
                    search_fail <= 1'b1;
                    step        <= SEARCH_FAILED;
                  end else begin
                    if (distance(window_count) >= distance(trial_count)) band <= trial_band;
                    search_fail <= 1'b0;
                    preset      <= PRESET_LO;
                    pass        <= '0;
                    step        <= CAL_WAIT;
                  end
                end
              endcase
            end
          end

          SEARCH_FAILED: ;

          // CALIBRATION
          // vlo, vhi, then vmid, so that the loop starts from vmid.
          CAL_WAIT: begin
            if (timer >= TIMER_WIDTH'(CAL_SETTLE - 1)) begin
              count_start  <= 1'b1;
              count_long   <= 1'b1;
              count_repeat <= 1'b0;
              step         <= CAL_COUNT;
            end
          end

          CAL_COUNT: begin
            if (window_fresh) begin
              timer <= '0;
              pass  <= pass + 1'b1;
              step  <= CAL_WAIT;
              case (pass)
                3'd0: begin
                  count_lo <= window_count;
                  preset   <= PRESET_HI;
                end
                3'd1: begin
                  count_hi <= window_count;
                  preset   <= PRESET_MID;
                end
                default: begin
                  count_mid <= window_count;
                  step      <= CAL_TRIM;
                end
              endcase
            end
          end

          CAL_TRIM: begin
            trim         <= trim_code;
            codes_valid  <= 1'b1;
            preset       <= '0;
            hold_request <= 1'b0;
            begin_detect(1'b0);
            step         <= ACQUIRE;
          end

          // LOCK
          ACQUIRE: begin
            if (acquired) begin
              offset_request <= 1'b1;
              detect_run     <= 1'b0;
              timer          <= '0;
              step           <= OFFSET_WAIT;
            end else if (timer >= TIMER_WIDTH'(RELOCK_WINDOW - 1)) begin
              fail_attempt(ACQUIRE, 1'b0);
            end
          end

          OFFSET_WAIT: begin
            if (timer >= TIMER_WIDTH'(OFFSET_SETTLE - 1)) begin
              begin_detect(1'b1);
              step <= RECHECK;
            end
          end

          RECHECK: begin
            if (acquired) begin
              lock           <= 1'b1;
              output_request <= 1'b1;
              locked_once    <= 1'b1;
              attempts       <= 1'b0;
              step           <= LOCKED;
            end else if (timer >= TIMER_WIDTH'(RELOCK_WINDOW - 1)) begin
              fail_attempt(RECHECK, 1'b1);
            end
          end

          LOCKED: begin
            if (lost) begin
              lol  <= 1'b1;
              lock <= 1'b0;
              begin_detect(1'b1);
              step <= RELOCK;
            end
          end

          // RELOCK
          // Lock must return within RELOCK_WINDOW and then hold for PROBATION, with the
          // lock output low throughout.
          RELOCK: begin
            if (acquired) begin
              timer <= '0;
              step  <= RELOCK_HOLD;
            end else if (timer >= TIMER_WIDTH'(RELOCK_WINDOW - 1)) begin
              fail_attempt(RELOCK, 1'b1);
            end
          end

          RELOCK_HOLD: begin
            if (lost) begin
              fail_attempt(RELOCK, 1'b1);
            end else if (timer >= TIMER_WIDTH'(PROBATION - 1)) begin
              lock     <= 1'b1;
              attempts <= 1'b0;
              step     <= LOCKED;
            end
          end

          // STANDBY
          STOP_OUTPUT: begin
            if (timer >= TIMER_WIDTH'(STOP_DELAY - 1)) begin
              run            <= 1'b0;
              detect_run     <= 1'b0;
              hold_request   <= 1'b1;
              offset_request <= 1'b0;
              preset         <= '0;
              timer          <= '0;
              step           <= STOP_LOOP;
            end
          end

          STOP_LOOP: begin
            if (timer >= TIMER_WIDTH'(STOP_DELAY - 1)) begin
              osc_stop <= 1'b1;
              step     <= STOPPED;
            end
          end

          STOPPED: begin
            if (!stby_sync[1]) begin
              osc_stop   <= 1'b0;
              frac_held  <= frac;
              int25_held <= int25;
              research   <= research || !codes_valid || frac != frac_held || int25 != int25_held;
              timer      <= '0;
              step       <= EXIT_WAIT;
            end
          end

          // Runt divider cycles while the oscillator starts must not reach the
          // modulator, so it stays frozen for EXIT_FREEZE periods.
          EXIT_WAIT: begin
            if (stby_sync[1]) begin
              osc_stop <= 1'b1;
              step     <= STOPPED;
            end else if (timer >= TIMER_WIDTH'(EXIT_FREEZE - 1)) begin
              run <= 1'b1;
              if (manual_held) begin
                release_manual();
              end else if (research) begin
                begin_search();
              end else begin
                hold_request   <= 1'b0;
                offset_request <= 1'b1;
                begin_detect(1'b1);
                step           <= EXIT_RELOCK;
              end
            end
          end

          EXIT_RELOCK: begin
            if (acquired) begin
              lock           <= 1'b1;
              output_request <= 1'b1;
              step           <= LOCKED;
            end else if (timer >= TIMER_WIDTH'(RELOCK_WINDOW - 1)) begin
              lol <= 1'b1;
              fail_attempt(RELOCK, 1'b1);
            end
          end

          // MANUAL MODE
          // Two of the HOLD_PERIODS ph0 edges pass in the reset synchronizer, so the hold
          // drops on the falling edge after the eighth rising edge from enable.
          MANUAL_HOLD: begin
            if (timer >= TIMER_WIDTH'(HOLD_PERIODS - 3)) release_manual();
          end

          MANUAL: begin
            if (!lock && acquired) begin
              lock <= 1'b1;
            end else if (lock && lost) begin
              lol  <= 1'b1;
              lock <= 1'b0;
              begin_detect(1'b1);
            end
          end

          default: step <= START;
        endcase
      end
    end
  end

  // STATE CODE
  always_comb begin
    case (step)
      START, MANUAL_HOLD:                         state = 3'd0;
      SEARCH_WAIT, SEARCH_COUNT, SEARCH_FAILED:   state = 3'd1;
      CAL_WAIT, CAL_COUNT, CAL_TRIM:              state = 3'd2;
      ACQUIRE:                                    state = 3'd3;
      MANUAL:                                     state = lock ? 3'd5 : 3'd3;
      OFFSET_WAIT, RECHECK:                       state = 3'd4;
      LOCKED:                                     state = 3'd5;
      RELOCK, RELOCK_HOLD, EXIT_RELOCK:           state = 3'd6;
      default:                                    state = 3'd7;
    endcase
  end

endmodule
